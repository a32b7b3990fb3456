one unit source at full scale, output held at the cold and then the hot transducer voltage

.include corner.spi
.include params.spi
.param select=0
.option reltol=1e-6

vdd vdd 0 {vdd}
iref line 0 {iref}

* reference stacks, diode-connected through the active cascode
XR1 xr line vdd vdd sg13_lv_pmos w={wm} l={lm} ng={ngm} m={stacks_reference}
XRA line 0 xr vdd sg13_lv_pmos w={wc} l={lc} ng={ngc} m={stacks_reference}
XRB line vdd xr vdd sg13_lv_pmos w={wc} l={lc} ng={ngc} m={stacks_reference}

* one unit
XM1 x line vdd vdd sg13_lv_pmos w={wm} l={lm} ng={ngm} m={stacks_unit}
XMA out 0 x vdd sg13_lv_pmos w={wc} l={lc} ng={ngc} m={stacks_unit}
XMB other vdd x vdd sg13_lv_pmos w={wc} l={lc} ng={ngc} m={stacks_unit}

* the off cascode sees the other output, which is hot while this one is cold
vout out 0 {vlow + select * (vhigh - vlow)}
vother other 0 {vhigh - select * (vhigh - vlow)}

.control
set num_threads=1
op
let low = i(vout)
set low = "$&low"
echo "low $&low"
echo "x $&v(x)"
echo "line $&v(line)"
alterparam select=1
reset
op
let high = i(vout)
let change = 100 * (high - $low) / $low
echo "high $&high"
echo "change $&change"
quit
.endc
.end
