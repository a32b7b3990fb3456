source lib/bank.tcl
source sizing/sizes.tcl

drc off
load unit_array
prim::mirror_array_draw [prim::bank_unit_array $sizes]
prim::write_cell unit_array
quit -noprompt
