unit source against the sizing prediction
.include corner.spi
.include params.spi
.param select=0
.option reltol=1e-6
vdd vdd 0 {vdd}
iref line 0 {iref}
XR1 xr line vdd vdd sg13_lv_pmos w={wmr} l={lm} ng={nfmr}
XR2 line 0 xr vdd sg13_lv_pmos w={wcr} l={lc} ng={nfcr}
XM1 x line vdd vdd sg13_lv_pmos w={wm} l={lm} ng={nfm}
XMA cold 0 x vdd sg13_lv_pmos w={wc} l={lc} ng={nfc}
XMB hot vdd x vdd sg13_lv_pmos w={wc} l={lc} ng={nfc}
vcold cold 0 {vlow + select * (vhigh - vlow)}
vhot hot 0 {vhigh}
.control
set num_threads=1
op
let low = -i(vcold)
let gate = @n.xm1.nsg13_lv_pmos[igs] + @n.xm1.nsg13_lv_pmos[igd] + @n.xm1.nsg13_lv_pmos[igb]
echo "low $&low"
echo "x $&v(x)"
echo "line $&v(line)"
echo "gate $&gate"
alterparam select=1
reset
op
let high = -i(vcold)
echo "high $&high"
quit
.endc
.end
