source lib/unit_cell.tcl
source sizing/sizes.tcl

drc off
load unit_cell
prim::unit_cell_draw [prim::unit_cell_check [dict get $sizes stack]]

# fixed seed, so every build writes the same geometry
file mkdir build/gds build/mag
random seed 1
gds write build/gds/unit_cell.gds

# save renames the cell after its path, so it comes last
save build/mag/unit_cell.mag
quit -noprompt
