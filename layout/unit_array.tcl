source lib/mirror_array.tcl
source sizing/sizes.tcl

set units [dict get $sizes units]
set counts {}
set nets {}
set internal {}
for {set unit 1} {$unit <= $units} {incr unit} {
    dict set counts u$unit [dict get $sizes stacks_per_unit]
    dict set nets u$unit [list s vdd g line x x$unit ga ga$unit da cold gb gb$unit db hot]
    lappend internal x$unit
}
dict set counts ref [dict get $sizes stacks_reference]
# the reference current leaves by a net of its own that meets the gate line only
# at the port, so that no current flows where the gates tap the line
dict set nets ref {s vdd g line x xr ga vss da drain gb vdd db drain}
lappend internal xr

# 14 rows of 18 stacks hold the 244 stacks with 8 spares at the corners;
# the pitch leaves room for a unit drawn 2 % wider
set parameters [dict create \
    cell [dict get $sizes stack] \
    pattern [prim::common_centroid $counts 14 18 ref] \
    pitch 14.4 \
    nets $nets \
    wide {cold hot} \
    internal $internal \
    joins {drain line}]

drc off
load unit_array
prim::mirror_array_draw $parameters
prim::write_cell unit_array
quit -noprompt
