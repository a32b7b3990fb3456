* sg13_lv_pmos source voltage against finger width at one current density

.lib cornerMOSlv.lib mos_tt
.param finger=10u density=0.5
vb b 0 1.2
vd d 0 0.3
iref 0 s {density * finger}
XA d 0 s b sg13_lv_pmos w={finger} l=2u ng=1

.control
set num_threads=1

foreach width 2 5 10 15 20 30 40 80
  alterparam finger = {$width}u
  reset
  op
  echo "finger $width um, vsg $&v(s) V"
end
quit
.endc
.end
