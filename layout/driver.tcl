source lib/inverter.tcl
source sizing/sizes.tcl

drc off
load driver
prim::inverter_draw [prim::inverter_check [prim::inverter_parameters [dict get $sizes driver]]]
prim::write_cell driver
quit -noprompt
