source lib/inverter.tcl
source sizing/sizes.tcl

# the row height of the drivers, so the logic cells abut in any order
set row [dict get [prim::inverter_extent [prim::inverter_parameters [dict get $sizes driver]]] height]

drc off
load inverter
prim::inverter_draw [prim::inverter_check [dict merge [prim::inverter_parameters [dict get $sizes logic]] \
    [list height $row]]]
prim::write_cell inverter
quit -noprompt
