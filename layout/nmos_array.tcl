source lib/bank.tcl
source sizing/sizes.tcl

drc off
load nmos_array
prim::mirror_array_draw [prim::bank_nmos_array $sizes]
prim::write_cell nmos_array
quit -noprompt
