source lib/unit_cell.tcl
source sizing/sizes.tcl

drc off
load unit_cell
prim::unit_cell_draw [prim::unit_cell_check [dict get $sizes stack]]
prim::write_cell unit_cell
quit -noprompt
