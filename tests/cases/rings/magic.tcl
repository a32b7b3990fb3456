# set folder and variant before sourcing
drc off
switch $variant {
    mirror_array {
        source lib/mirror_array.tcl
        load mirror_array
        prim::mirror_array_draw [prim::mirror_array_defaults]
    }
    guard_ring {
        source lib/guard_ring.tcl
        load guard_ring
        prim::guard_ring_draw {type ntap box {0 0 20 20}}
    }
    guard_ring_ptap {
        source lib/guard_ring.tcl
        load guard_ring_ptap
        prim::guard_ring_draw {type ptap box {0 0 20 20}}
    }
    unit_cell {
        source lib/unit_cell.tcl
        load unit_cell
        prim::unit_cell_draw {}
    }
    default {
        error "unknown variant '$variant'"
    }
}

file mkdir $folder
random seed 1
gds write [file join $folder $variant.gds]
quit -noprompt
