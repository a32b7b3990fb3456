source lib/mirror_array.tcl

drc off
load mirror_array
prim::mirror_array_draw [prim::mirror_array_defaults]
prim::write_cell mirror_array
quit -noprompt
