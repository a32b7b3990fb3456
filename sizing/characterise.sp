* sg13_lv_pmos and sg13_lv_nmos characterisation for the gm/ID tables

.include corner.spi
.param lenp=4u lenn=1u wch=10u wunit=1u lunit=6.5u
.option reltol=1e-5

* pmos with its source at 0, so every bias below is negative
vgp gp 0 0
vdp dp 0 -0.1
vbp bp 0 0
XMP dp gp 0 bp sg13_lv_pmos w={wch} l={lenp} ng=1

vgn gn 0 0
vdn dn 0 0.1
vbn bn 0 0
XMN dn gn 0 bn sg13_lv_nmos w={wch} l={lenn} ng=1

* trim and sink unit, two devices in series
vgu gu 0 0
vdu du 0 0.1
XMU1 mu gu 0 0 sg13_lv_nmos w={wunit} l={lunit} ng=1
XMU2 du gu mu 0 sg13_lv_nmos w={wunit} l={lunit} ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
set numdgt=6
shell rm -f pmos.dat nmos.dat pair.dat

* pmos: mirror, cascode and driver lengths, body bias where a source sits below vdd
foreach length 4 2 1 0.13
  alterparam lenp = {$length}u
  reset
  set bodies = ( 0 )
  if $length = 1
    set bodies = ( 0 0.3 0.6 0.9 )
  end
  if $length = 2
    set bodies = ( 0 0.3 0.6 0.9 )
  end
  foreach body $bodies
    alter vbp dc = $body
    foreach drain 0.01 0.1 0.2 0.3 0.45 0.6 0.8 1.0
      alter vdp dc = -$drain
      save v(gp) @n.xmp.nsg13_lv_pmos[ids] @n.xmp.nsg13_lv_pmos[gm] @n.xmp.nsg13_lv_pmos[gds] @n.xmp.nsg13_lv_pmos[vdss] @n.xmp.nsg13_lv_pmos[vth] @n.xmp.nsg13_lv_pmos[igs] @n.xmp.nsg13_lv_pmos[igd] @n.xmp.nsg13_lv_pmos[igb] @n.xmp.nsg13_lv_pmos[cgg]
      dc vgp 0 -1.325 -0.025
      let l = 0*v(gp) + $length
      let vsb = 0*v(gp) + $body
      let vds = 0*v(gp) + $drain
      let vgs = -v(gp)
      let ids = abs(@n.xmp.nsg13_lv_pmos[ids])
      let gm = abs(@n.xmp.nsg13_lv_pmos[gm])
      let gds = abs(@n.xmp.nsg13_lv_pmos[gds])
      let vdss = abs(@n.xmp.nsg13_lv_pmos[vdss])
      let vth = abs(@n.xmp.nsg13_lv_pmos[vth])
      let ig = abs(@n.xmp.nsg13_lv_pmos[igs] + @n.xmp.nsg13_lv_pmos[igd] + @n.xmp.nsg13_lv_pmos[igb])
      let cgg = abs(@n.xmp.nsg13_lv_pmos[cgg])
      wrdata pmos.dat l vsb vds vgs ids gm gds vdss vth ig cgg
      destroy all
    end
  end
end

* nmos: steering switch and driver lengths
foreach length 1 0.13
  alterparam lenn = {$length}u
  reset
  if $length = 1
    set bodies = ( 0 0.3 0.6 0.9 )
  else
    set bodies = ( 0 )
  end
  foreach body $bodies
    alter vbn dc = -$body
    foreach drain 0.01 0.1 0.2 0.3 0.45 0.6 0.8 1.0
      alter vdn dc = $drain
      save v(gn) @n.xmn.nsg13_lv_nmos[ids] @n.xmn.nsg13_lv_nmos[gm] @n.xmn.nsg13_lv_nmos[gds] @n.xmn.nsg13_lv_nmos[vdss] @n.xmn.nsg13_lv_nmos[vth] @n.xmn.nsg13_lv_nmos[igs] @n.xmn.nsg13_lv_nmos[igd] @n.xmn.nsg13_lv_nmos[igb] @n.xmn.nsg13_lv_nmos[cgg]
      dc vgn 0 1.325 0.025
      let l = 0*v(gn) + $length
      let vsb = 0*v(gn) + $body
      let vds = 0*v(gn) + $drain
      let vgs = v(gn)
      let ids = abs(@n.xmn.nsg13_lv_nmos[ids])
      let gm = abs(@n.xmn.nsg13_lv_nmos[gm])
      let gds = abs(@n.xmn.nsg13_lv_nmos[gds])
      let vdss = abs(@n.xmn.nsg13_lv_nmos[vdss])
      let vth = abs(@n.xmn.nsg13_lv_nmos[vth])
      let ig = abs(@n.xmn.nsg13_lv_nmos[igs] + @n.xmn.nsg13_lv_nmos[igd] + @n.xmn.nsg13_lv_nmos[igb])
      let cgg = abs(@n.xmn.nsg13_lv_nmos[cgg])
      wrdata nmos.dat l vsb vds vgs ids gm gds vdss vth ig cgg
      destroy all
    end
  end
end

* series unit: gm from the gate sweep, gds from a 4 mV drain step, and the
* saturation voltage of the pair is the middle node plus that of the upper device
foreach drain 0.01 0.1 0.2 0.3 0.45 0.6 0.8 1.0
  alter vdu dc = $drain
  save v(gu) v(du) v(mu) i(vdu) @n.xmu1.nsg13_lv_nmos[igs] @n.xmu1.nsg13_lv_nmos[igd] @n.xmu1.nsg13_lv_nmos[igb] @n.xmu2.nsg13_lv_nmos[igs] @n.xmu2.nsg13_lv_nmos[igd] @n.xmu2.nsg13_lv_nmos[igb] @n.xmu2.nsg13_lv_nmos[vdss] @n.xmu1.nsg13_lv_nmos[vth] @n.xmu1.nsg13_lv_nmos[cgg] @n.xmu2.nsg13_lv_nmos[cgg]
  let stop = $drain + 0.004
  dc vgu 0 0.8 0.01 vdu $drain $&stop 0.004
  let last = length(v(gu)) - 1
  let half = length(v(gu)) / 2
  let first = half - 1
  let vgs = v(gu)[0,$&first]
  let l = 0*vgs + 6.5
  let vsb = 0*vgs
  let vds = 0*vgs + $drain
  let ids = abs(i(vdu)[0,$&first])
  let gm = abs(deriv(ids))
  let gds = (abs(i(vdu)[$&half,$&last]) - ids) / (v(du)[$&half] - v(du)[0])
  let vdss = v(mu)[0,$&first] + abs(@n.xmu2.nsg13_lv_nmos[vdss][0,$&first])
  let vth = abs(@n.xmu1.nsg13_lv_nmos[vth][0,$&first])
  let ig = abs(@n.xmu1.nsg13_lv_nmos[igs][0,$&first] + @n.xmu1.nsg13_lv_nmos[igd][0,$&first] + @n.xmu1.nsg13_lv_nmos[igb][0,$&first] + @n.xmu2.nsg13_lv_nmos[igs][0,$&first] + @n.xmu2.nsg13_lv_nmos[igd][0,$&first] + @n.xmu2.nsg13_lv_nmos[igb][0,$&first])
  let cgg = abs(@n.xmu1.nsg13_lv_nmos[cgg][0,$&first]) + abs(@n.xmu2.nsg13_lv_nmos[cgg][0,$&first])
  setscale vgs
  wrdata pair.dat l vsb vds vgs ids gm gds vdss vth ig cgg
  destroy all
end
quit
.endc
.end
