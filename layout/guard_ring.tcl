source lib/guard_ring.tcl

drc off
load guard_ring
prim::guard_ring_draw [prim::guard_ring_check {type ntap box {0 0 20 20}}]
prim::write_cell guard_ring
quit -noprompt
