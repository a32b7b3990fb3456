source lib/guard_ring.tcl

drc off
load guard_ring
prim::guard_ring_draw [prim::guard_ring_check {type ntap box {0 0 20 20}}]

# fixed seed, so every build writes the same geometry
file mkdir build/gds build/mag
random seed 1
gds write build/gds/guard_ring.gds

# save renames the cell after its path, so it comes last
save build/mag/guard_ring.mag
quit -noprompt
