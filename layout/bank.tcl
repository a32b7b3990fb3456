source lib/bank.tcl
source lib/inverter.tcl
source sizing/sizes.tcl

drc off

# arrays
load bank_units
set units [prim::mirror_array_draw [dict merge [prim::bank_unit_array $sizes] {labels 0}]]
load bank_mirror
set mirror [prim::mirror_array_draw [dict merge [prim::bank_nmos_array $sizes] {labels 0}]]

# logic cells without labels of their own, so that no two nets of the bank share a name
load bank_driver
set driver [prim::inverter_draw [prim::inverter_check [dict merge \
    [prim::inverter_parameters [dict get $sizes driver]] {labels 0}]]]
load bank_switch
set switch [prim::trim_switch_draw $sizes 0]

load bank
set placed [prim::bank_place $sizes $units $mirror $driver $switch]
prim::bank_route $placed
prim::write_cell bank
quit -noprompt
