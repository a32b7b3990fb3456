# set folder and variant before sourcing
source lib/guard_ring.tcl

drc off
switch $variant {
    detached_label {
        set cell guard_ring
        load $cell
        prim::guard_ring_draw {type ntap box {0 0 20 20}}
        select top cell
        erase labels
        prim::paint_rect m1 9 9 11 11
        prim::port_label vdd m1 9.5 9.5 10.5 10.5 1
    }
    extra_port {
        set cell guard_ring
        load $cell
        prim::guard_ring_draw {type ntap box {0 0 20 20}}
        prim::port_label vdd_aux m1 9.9 20 10.1 20.5 2
    }
    extra_device {
        set cell guard_ring_ptap
        load $cell
        prim::guard_ring_draw {type ptap box {0 0 20 20}}
        prim::paint_rect ndiff 8 9 12 11
        prim::paint_rect poly 9.8 8.5 10.2 11.5
    }
    default {
        error "unknown variant '$variant'"
    }
}

file mkdir $folder
random seed 1
gds write [file join $folder $cell.gds]
quit -noprompt
