source lib/inverter.tcl
source sizing/sizes.tcl

drc off
load trim_switch
prim::trim_switch_draw $sizes 1
prim::write_cell trim_switch
quit -noprompt
