namespace eval prim {}

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc prim::guard_ring_defaults {} {
    return {type ntap box {0 0 20 20} width 0.5 net {} labels 1}
}

proc prim::guard_ring_check {parameters} {
    set checked [prim::merge_parameters guard_ring [prim::guard_ring_defaults] $parameters]
    dict with checked {}

    if {$type ni {ntap ptap}} {
        error "guard_ring: type must be ntap or ptap, not '$type'"
    }
    if {[llength $box] != 4} {
        error "guard_ring: box must be {llx lly urx ury} in um, not '$box'"
    }
    foreach value [concat $box [list $width]] {
        if {![string is double -strict $value]} {
            error "guard_ring: '$value' is not a number"
        }
        if {abs($value * 200 - round($value * 200)) > 1e-6} {
            error "guard_ring: $value um is off the 5 nm grid"
        }
    }
    lassign $box llx lly urx ury
    if {$urx <= $llx || $ury <= $lly} {
        error "guard_ring: box '$box' is empty"
    }

    # one contact with its diffusion enclosure on each side
    if {$width < 0.30} {
        error "guard_ring: width = $width um is below 0.30 um (Cnt.a with Cnt.c)"
    }

    # the well ring reaches 0.24 um into the hole and needs 0.62 um across it
    if {$type eq "ntap" && min($urx - $llx, $ury - $lly) < 1.10} {
        error "guard_ring: the hole of an ntap ring must be at least 1.10 um wide (NW.e with NW.b)"
    }

    if {$labels ni {0 1}} {
        error "guard_ring: labels must be 0 or 1, not '$labels'"
    }

    if {$net eq ""} {
        dict set checked net [expr {$type eq "ntap" ? "vdd" : "vss"}]
    } elseif {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        error "guard_ring: net '$net' is not a plain label name"
    }
    return $checked
}

proc prim::guard_ring_draw {parameters} {
    set parameters [prim::guard_ring_check $parameters]
    dict with parameters {}
    lassign $box llx lly urx ury

    set contact 0.16
    set contact_space 0.18
    set well_tap 0.24
    if {$type eq "ntap"} {
        set diff nsd
        set diff_contact_type nsc
    } else {
        set diff psd
        set diff_contact_type psc
    }

    set left [expr {$llx - $width}]
    set bottom [expr {$lly - $width}]
    set right [expr {$urx + $width}]
    set top [expr {$ury + $width}]

    # diffusion and metal1 loops
    foreach layer [list $diff m1] {
        prim::paint_rect $layer $left $bottom $right $lly
        prim::paint_rect $layer $left $ury $right $top
        prim::paint_rect $layer $left $lly $llx $ury
        prim::paint_rect $layer $urx $lly $right $ury
    }

    # contact row along the middle of the ring
    set inset [expr {($width - $contact) / 2.0}]
    set row_left [expr {$left + $inset}]
    set row_right [expr {$right - $inset}]
    set row_bottom [expr {$bottom + $inset}]
    set row_top [expr {$top - $inset}]
    prim::paint_rect $diff_contact_type $row_left $row_bottom $row_right [expr {$row_bottom + $contact}]
    prim::paint_rect $diff_contact_type $row_left [expr {$row_top - $contact}] $row_right $row_top

    # the side rows stop one contact space short of the corners, so the cuts
    # that Magic places in each piece never come closer than Cnt.b
    set side_bottom [expr {$row_bottom + $contact + $contact_space}]
    set side_top [expr {$row_top - $contact - $contact_space}]
    if {$side_top - $side_bottom >= $contact} {
        prim::paint_rect $diff_contact_type $row_left $side_bottom [expr {$row_left + $contact}] $side_top
        prim::paint_rect $diff_contact_type [expr {$row_right - $contact}] $side_bottom $row_right $side_top
    }

    if {$type eq "ntap"} {
        set well_left [expr {$llx + $well_tap}]
        set well_bottom [expr {$lly + $well_tap}]
        set well_right [expr {$urx - $well_tap}]
        set well_top [expr {$ury - $well_tap}]
        set outer_left [expr {$left - $well_tap}]
        set outer_bottom [expr {$bottom - $well_tap}]
        set outer_right [expr {$right + $well_tap}]
        set outer_top [expr {$top + $well_tap}]
        prim::paint_rect nwell $outer_left $outer_bottom $outer_right $well_bottom
        prim::paint_rect nwell $outer_left $well_top $outer_right $outer_top
        prim::paint_rect nwell $outer_left $well_bottom $well_left $well_top
        prim::paint_rect nwell $well_right $well_bottom $outer_right $well_top
    }

    if {$labels} {
        set middle [expr {($llx + $urx) / 2.0}]
        prim::port_label $net m1 [expr {$middle - 0.1}] $bottom [expr {$middle + 0.1}] $lly 1
    }

    return [dict create box [list $left $bottom $right $top]]
}
