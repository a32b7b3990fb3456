namespace eval prim {}

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc prim::unit_cell_defaults {} {
    return {type pmos w 10 l 1 lc 0.5 fingers 2 cascode_fingers 2 cascodes 2 labels 1}
}

# rules and pitches in um
proc prim::unit_cell_rules {} {
    return {
        contact 0.16 diff_contact 0.07 poly_contact 0.07
        sd 0.60 sd_metal 0.36 via_height 0.20 via_inset 0.05
        tap 0.60 tap_metal 0.46 tap_gap 0.50
        well_tap 0.24 tap_contact_pitch 5.0
        track 0.50 track_gap 0.30 track_clear 0.40 edge_clear 0.30
        stub 0.30 metal2_space 0.21
        strap_max 1.00 strap_space 0.50 strap_pitch 3.0
        latchup 20.0
    }
}

proc prim::unit_cell_check {parameters} {
    set checked [prim::merge_parameters unit_cell [prim::unit_cell_defaults] $parameters]
    dict with checked {}

    if {$type ni {pmos nmos}} {
        error "unit_cell: type must be pmos or nmos, not '$type'"
    }
    foreach key {w l lc} {
        set value [set $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "unit_cell: $key must be a positive number in um, not '$value'"
        }
        # keep half sizes on the 5 nm grid, so the column stays symmetric
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            error "unit_cell: $key = $value is not a multiple of 0.01 um"
        }
    }
    foreach key {l lc} {
        if {[set $key] < 0.13} {
            error "unit_cell: $key = [set $key] is below the minimum gate length of 0.13 um (Gat.a)"
        }
    }
    foreach key {fingers cascode_fingers} {
        set value [set $key]
        if {![string is integer -strict $value] || $value < 2 || $value % 2} {
            error "unit_cell: $key must be an even integer of at least 2, not '$value'"
        }
    }
    if {$cascodes ni {0 1 2}} {
        error "unit_cell: cascodes must be 0, 1 or 2, not '$cascodes'"
    }
    if {$labels ni {0 1}} {
        error "unit_cell: labels must be 0 or 1, not '$labels'"
    }

    set rules [prim::unit_cell_rules]
    set plan [prim::unit_cell_straps $checked]
    set strap_width [dict get $plan width]
    if {$strap_width < 0.30} {
        error "unit_cell: w = $w um leaves Metal2 straps of $strap_width um, below 0.30 um"
    }

    # every point of the column within the latch-up distance of a tap strip
    set half [expr {[prim::unit_cell_column_height $checked] / 2.0}]
    set reach [expr {$half + [dict get $rules tap_gap]}]
    if {$reach > [dict get $rules latchup]} {
        error "unit_cell: the column centre is $reach um from the end taps, more than 20 um (LU.a, LU.b)"
    }
    return $checked
}

# region and gate sequence, top to bottom
proc prim::unit_cell_sequence {parameters} {
    dict with parameters {}
    set half [expr {$fingers / 2}]
    set regions {}
    set gates {}

    for {set k $half} {$k >= 0} {incr k -1} {
        lappend regions [expr {$k % 2 ? "s" : "x"}]
        if {$k > 0} {
            lappend gates g
        }
    }

    set blocks [lrange {a b} 0 [expr {$cascodes - 1}]]
    foreach block $blocks {
        for {set j 1} {$j <= $cascode_fingers} {incr j} {
            lappend gates g$block
            lappend regions [expr {$j % 2 ? "d$block" : "x"}]
        }
    }

    for {set k 1} {$k <= $half} {incr k} {
        lappend gates g
        lappend regions [expr {$k % 2 ? "s" : "x"}]
    }

    # without cascodes the inner node is the drain
    if {$cascodes == 0} {
        set regions [lmap region $regions {expr {$region eq "x" ? "d" : $region}}]
    }
    return [list $regions $gates]
}

proc prim::unit_cell_column_height {parameters} {
    lassign [prim::unit_cell_sequence $parameters] regions gates
    set height [expr {[llength $regions] * [dict get [prim::unit_cell_rules] sd]}]
    foreach gate $gates {
        set height [expr {$height + ($gate eq "g" ? [dict get $parameters l] : [dict get $parameters lc])}]
    }
    return $height
}

# metal2 strap slots across the column, mirror-symmetric about its centre
proc prim::unit_cell_straps {parameters} {
    set rules [prim::unit_cell_rules]
    set w [dict get $parameters w]
    if {[dict get $parameters cascode_fingers] > 2} {
        set pattern {s x d x}
    } else {
        set pattern {s x}
    }
    set period [llength $pattern]
    set groups [expr {max(1, round(($w / [dict get $rules strap_pitch] - 1) / $period))}]
    set count [expr {$period * $groups + 1}]
    set pitch [expr {double($w) / $count}]
    set width [expr {min([dict get $rules strap_max], $pitch - [dict get $rules strap_space])}]

    # a lone cascode drain row takes a Metal2 stub between two straps
    if {[dict get $parameters cascodes] > 0 && [dict get $parameters cascode_fingers] == 2} {
        set width [expr {min($width, $pitch - [dict get $rules stub] - 2 * [dict get $rules metal2_space])}]
    }
    # round down to 10 nm, with a margin so that a width of exactly 0.30 um
    # computed as 0.2999... is not cut to 0.29 um
    set width [expr {floor($width * 100 + 1e-6) / 100.0}]

    set slots {}
    for {set k 0} {$k < $count} {incr k} {
        set mirror [expr {$count - 1 - $k}]
        if {$k <= $mirror} {
            set centre [prim::snap [expr {($k + 0.5) * $pitch}]]
        } else {
            set centre [prim::snap [expr {$w - [lindex $slots $mirror 1]}]]
        }
        lappend slots [list [lindex $pattern [expr {$k % $period}]] $centre]
    }
    return [dict create width $width slots $slots]
}

# gate track centres left of the column, mirrored on the right
proc prim::unit_cell_tracks {} {
    set rules [prim::unit_cell_rules]
    set inner [expr {-[dict get $rules track_clear] - [dict get $rules track] / 2.0}]
    set outer [expr {$inner - [dict get $rules track] - [dict get $rules track_gap]}]
    return [list $inner $outer]
}

# metal2 reach shared by every port, from the top region row to the bottom one
proc prim::unit_cell_reach {parameters} {
    return [prim::column_reach [dict get [prim::unit_cell_extent $parameters] height]]
}

# reach of a column cell of the given height, tap strips at both ends
proc prim::column_reach {height} {
    set rules [prim::unit_cell_rules]
    dict with rules {}
    set column_bottom [expr {$well_tap + $tap + $tap_gap}]
    return [list [expr {$column_bottom + ($sd - $sd_metal) / 2.0}] \
        [expr {$height - $column_bottom - ($sd - $sd_metal) / 2.0}]]
}

# outline in um, from the column and the rule pitches alone
proc prim::unit_cell_extent {parameters} {
    set parameters [prim::unit_cell_check $parameters]
    set rules [prim::unit_cell_rules]
    set outer [lindex [prim::unit_cell_tracks] 1]
    set left [expr {$outer - [dict get $rules track] / 2.0 - [dict get $rules edge_clear]}]
    set width [expr {[dict get $parameters w] - 2 * $left}]
    set end [expr {[dict get $rules well_tap] + [dict get $rules tap] + [dict get $rules tap_gap]}]
    set height [expr {[prim::unit_cell_column_height $parameters] + 2 * $end}]
    return [dict create left $left width $width height $height]
}

proc prim::unit_cell_draw {parameters} {
    set parameters [prim::unit_cell_check $parameters]
    set rules [prim::unit_cell_rules]
    dict with rules {}
    dict with parameters {}

    set layers [prim::diffusion_types $type]
    dict with layers {}
    lassign [prim::unit_cell_sequence $parameters] regions gates

    lassign [prim::unit_cell_tracks] inner outer
    set extent [prim::unit_cell_extent $parameters]
    set left [dict get $extent left]
    set right [expr {$left + [dict get $extent width]}]
    set top [dict get $extent height]
    set column_bottom [expr {$well_tap + $tap + $tap_gap}]
    set column_top [expr {$top - $column_bottom}]

    # walk the column from the top
    set y $column_top
    set region_spans {}
    set gate_spans {}
    foreach region $regions gate [concat $gates {{}}] {
        lappend region_spans [list $region [expr {$y - $sd}] $y]
        set y [expr {$y - $sd}]
        if {$gate ne ""} {
            set length [expr {$gate eq "g" ? $l : $lc}]
            lappend gate_spans [list $gate [expr {$y - $length}] $y]
            set y [expr {$y - $length}]
        }
    }

    # well and diffusion column
    if {$type eq "pmos"} {
        prim::paint_rect nwell $left 0 $right $top
    }
    prim::paint_rect $diff 0 $column_bottom $w $column_top

    # gates with contacts at both ends
    set track_spans {}
    foreach span $gate_spans {
        lassign $span net bottom upper
        set centre [expr {$net eq "g" ? $outer : $inner}]
        set middle [expr {($bottom + $upper) / 2.0}]
        set reach [expr {$contact / 2.0 + $poly_contact}]
        prim::paint_rect poly [expr {$centre - $reach}] $bottom [expr {$w - $centre + $reach}] $upper
        if {$upper - $bottom >= $contact + 2 * $poly_contact} {
            set cut_bottom [expr {$bottom + $poly_contact}]
            set cut_top [expr {$upper - $poly_contact}]
        } else {
            set cut_bottom [expr {$middle - $contact / 2.0}]
            set cut_top [expr {$middle + $contact / 2.0}]
        }
        foreach x [list $centre [expr {$w - $centre}]] {
            if {$upper - $bottom < $contact + 2 * $poly_contact} {
                prim::paint_rect poly [expr {$x - $reach}] [expr {$middle - $reach}] \
                    [expr {$x + $reach}] [expr {$middle + $reach}]
            }
            prim::paint_rect pc [expr {$x - $contact / 2.0}] $cut_bottom \
                [expr {$x + $contact / 2.0}] $cut_top
        }
        set track_top [expr {$cut_top + $poly_contact}]
        set track_bottom [expr {$cut_bottom - $poly_contact}]
        if {[dict exists $track_spans $net]} {
            lassign [dict get $track_spans $net] known_bottom known_top
            set track_top [expr {max($track_top, $known_top)}]
            set track_bottom [expr {min($track_bottom, $known_bottom)}]
        }
        dict set track_spans $net [list $track_bottom $track_top]
    }

    # gate tracks on metal1
    dict for {net span} $track_spans {
        lassign $span bottom upper
        set centre [expr {$net eq "g" ? $outer : $inner}]
        foreach x [list $centre [expr {$w - $centre}]] {
            prim::paint_rect m1 [expr {$x - $track / 2.0}] $bottom [expr {$x + $track / 2.0}] $upper
        }
    }

    # source and drain contact rows
    set metal_spans {}
    foreach span $region_spans {
        lassign $span net bottom upper
        set middle [expr {($bottom + $upper) / 2.0}]
        prim::paint_rect $diff_contact_type $diff_contact [expr {$middle - $contact / 2.0}] \
            [expr {$w - $diff_contact}] [expr {$middle + $contact / 2.0}]
        prim::paint_rect m1 0 [expr {$middle - $sd_metal / 2.0}] $w [expr {$middle + $sd_metal / 2.0}]
        dict lappend metal_spans $net [list $middle [expr {$sd_metal / 2.0}]]
    }

    # tap strips tied to the source
    foreach middle [list [expr {$well_tap + $tap / 2.0}] [expr {$top - $well_tap - $tap / 2.0}]] {
        set tap_left [expr {$left + $well_tap}]
        set tap_right [expr {$right - $well_tap}]
        prim::paint_rect $tap_type $tap_left [expr {$middle - $tap / 2.0}] $tap_right [expr {$middle + $tap / 2.0}]
        # a few contacts a strip, because a full row of them turns into hundreds
        # of resistor branches on the well tie of an extracted array
        set first [expr {$tap_left + $diff_contact + $contact / 2.0}]
        set last [expr {$tap_right - $diff_contact - $contact / 2.0}]
        set count [expr {max(2, int(floor(($last - $first) / $tap_contact_pitch)) + 1)}]
        for {set k 0} {$k < $count} {incr k} {
            set x [prim::snap [expr {$first + $k * ($last - $first) / ($count - 1)}]]
            prim::paint_rect $tap_contact_type [expr {$x - $contact / 2.0}] [expr {$middle - $contact / 2.0}] \
                [expr {$x + $contact / 2.0}] [expr {$middle + $contact / 2.0}]
        }
        prim::paint_rect m1 $tap_left [expr {$middle - $tap_metal / 2.0}] $tap_right [expr {$middle + $tap_metal / 2.0}]
        dict lappend metal_spans s [list $middle [expr {$tap_metal / 2.0}]]
    }

    lassign [prim::unit_cell_reach $parameters] reach_bottom reach_top
    set pins {}

    # metal2 straps with a via row on every region of their own net
    set plan [prim::unit_cell_straps $parameters]
    set strap_width [dict get $plan width]
    set slots [dict get $plan slots]
    set drain [expr {$cascodes == 0 ? "d" : "x"}]
    foreach slot $slots {
        lassign $slot kind centre
        switch $kind {
            s {set nets {s}}
            x {set nets [list $drain]}
            d {set nets {da db}}
        }
        foreach net $nets {
            if {![dict exists $metal_spans $net]} {
                continue
            }
            set rows [dict get $metal_spans $net]
            if {$kind eq "d"} {
                set upper -1e9
                set bottom 1e9
            } else {
                set upper $reach_top
                set bottom $reach_bottom
            }
            foreach row $rows {
                lassign $row middle half
                set upper [expr {max($upper, $middle + $half)}]
                set bottom [expr {min($bottom, $middle - $half)}]
            }
            set strap_left [expr {$centre - $strap_width / 2.0}]
            set strap_right [expr {$centre + $strap_width / 2.0}]
            prim::unit_cell_pin pins $net $strap_left $bottom $strap_right $upper \
                [lmap row $rows {lindex $row 0}] $via_height $via_inset
        }
    }

    # a lone cascode drain row gets a stub between the first or last two straps
    if {$cascodes > 0 && $cascode_fingers == 2} {
        set gaps [list da [prim::snap [expr {([lindex $slots 0 1] + [lindex $slots 1 1]) / 2.0}]]]
        lappend gaps db [prim::snap [expr {([lindex $slots end-1 1] + [lindex $slots end 1]) / 2.0}]]
        foreach {net centre} $gaps {
            if {![dict exists $metal_spans $net]} {
                continue
            }
            prim::unit_cell_pin pins $net [expr {$centre - $stub / 2.0}] $reach_bottom \
                [expr {$centre + $stub / 2.0}] $reach_top \
                [lmap row [dict get $metal_spans $net] {lindex $row 0}] $via_height $via_inset
        }
    }

    # gate pins over the left tracks and, for the second cascode, the right inner track
    foreach {net centre} [list g $outer ga $inner gb [expr {$w - $inner}]] {
        if {![dict exists $track_spans $net]} {
            continue
        }
        set middles {}
        foreach span $gate_spans {
            lassign $span gate bottom upper
            if {$gate eq $net} {
                lappend middles [expr {($bottom + $upper) / 2.0}]
            }
        }
        prim::unit_cell_pin pins $net [expr {$centre - $track / 2.0}] $reach_bottom \
            [expr {$centre + $track / 2.0}] $reach_top $middles $via_height [expr {($track - $via_height) / 2.0}]
    }

    # ports
    if {$labels} {
        prim::pin_labels $pins [expr {$cascodes == 0 ? {s g d} : {s g x ga da gb db}}]
    }

    dict set extent pins $pins
    dict set extent reach [list $reach_bottom $reach_top]
    return $extent
}

# port labels in the given order, each across the middle of the net's first pin
proc prim::pin_labels {pins nets} {
    set index 1
    foreach net $nets {
        if {![dict exists $pins $net]} {
            continue
        }
        lassign [lindex [dict get $pins $net] 0] llx lly urx ury
        set middle [expr {($lly + $ury) / 2.0}]
        prim::port_label $net m2 $llx [expr {$middle - 0.1}] $urx [expr {$middle + 0.1}] $index
        incr index
    }
}

# metal2 pin with a via1 row at each given height, recorded by net
proc prim::unit_cell_pin {pins_name net llx lly urx ury middles via_height via_inset} {
    upvar 1 $pins_name pins
    prim::paint_rect m2 $llx $lly $urx $ury
    foreach middle $middles {
        prim::paint_rect via1 [expr {$llx + $via_inset}] [expr {$middle - $via_height / 2.0}] \
            [expr {$urx - $via_inset}] [expr {$middle + $via_height / 2.0}]
    }
    dict lappend pins $net [list $llx $lly $urx $ury]
}
