namespace eval prim {}

source [file join [file dirname [file normalize [info script]]] unit_cell.tcl]

# two devices of one gate in series on a narrow diffusion column: s, gate, x, gate, d
# from the top, gate contacts on the left, the rail bar on the right
proc prim::series_cell_defaults {} {
    return {type nmos w 1 l 6.5 labels 1}
}

# rules and pitches in um, beyond those of the unit cell
proc prim::series_cell_rules {} {
    return {strap 0.30 strap_space 0.40 w_min 1.00 w_max 10.0 l_max 10.0}
}

proc prim::series_cell_check {parameters} {
    set checked [prim::merge_parameters series_cell [prim::series_cell_defaults] $parameters]
    dict with checked {}
    set rules [prim::series_cell_rules]

    if {$type ni {pmos nmos}} {
        error "series_cell: type must be pmos or nmos, not '$type'"
    }
    foreach key {w l} {
        set value [set $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "series_cell: $key must be a positive number in um, not '$value'"
        }
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            error "series_cell: $key = $value is not a multiple of 0.01 um"
        }
    }
    if {$l < 0.13 - 1e-9} {
        error "series_cell: l = $l is below the minimum gate length of 0.13 um (Gat.a)"
    }
    if {$l > [dict get $rules l_max] + 1e-9} {
        error "series_cell: l = $l is above 10 um, the length range of the lv models"
    }
    # two metal2 straps and their space over the column
    if {$w < [dict get $rules w_min] - 1e-9} {
        error "series_cell: w = $w is below 1.00 um, which two metal2 straps need"
    }
    if {$w > [dict get $rules w_max] + 1e-9} {
        error "series_cell: w = $w is above 10 um, the finger width range of the lv models"
    }
    if {$labels ni {0 1}} {
        error "series_cell: labels must be 0 or 1, not '$labels'"
    }
    return $checked
}

proc prim::series_cell_ports {} {
    return {s g x d}
}

# gate track centre left of the column; the rail bar sits at its mirror image
proc prim::series_cell_track {} {
    return [lindex [prim::unit_cell_tracks] 0]
}

proc prim::series_cell_extent {parameters} {
    set parameters [prim::series_cell_check $parameters]
    set rules [prim::unit_cell_rules]
    dict with rules {}
    set l [dict get $parameters l]
    set left [expr {[prim::series_cell_track] - $track / 2.0 - $edge_clear}]
    set width [expr {[dict get $parameters w] - 2 * $left}]
    set end [expr {$well_tap + $tap + $tap_gap}]
    set height [expr {3 * $sd + 2 * $l + 2 * $end}]
    return [dict create left $left width $width height $height]
}

proc prim::series_cell_reach {parameters} {
    return [prim::column_reach [dict get [prim::series_cell_extent $parameters] height]]
}

proc prim::series_cell_draw {parameters} {
    set parameters [prim::series_cell_check $parameters]
    set rules [prim::unit_cell_rules]
    dict with rules {}
    set strap [dict get [prim::series_cell_rules] strap]
    dict with parameters {}
    set layers [prim::diffusion_types $type]
    dict with layers {}

    set extent [prim::series_cell_extent $parameters]
    set left [dict get $extent left]
    set right [expr {$left + [dict get $extent width]}]
    set top [dict get $extent height]
    set column_bottom [expr {$well_tap + $tap + $tap_gap}]
    set column_top [expr {$top - $column_bottom}]
    set gate_track [prim::series_cell_track]
    set rail_track [expr {$w - $gate_track}]

    # regions and gates from the top
    set rows {}
    set y $column_top
    foreach net {s x d} {
        dict set rows $net [expr {$y - $sd / 2.0}]
        set y [expr {$y - $sd - $l}]
    }
    set gate_tops [list [expr {$column_top - $sd}] [expr {$column_top - 2 * $sd - $l}]]

    if {$type eq "pmos"} {
        prim::paint_rect nwell $left 0 $right $top
    }
    prim::paint_rect $diff 0 $column_bottom $w $column_top

    # gates, each contacted at its left end
    set reach [expr {$contact / 2.0 + $poly_contact}]
    set endcap 0.18
    foreach upper $gate_tops {
        set bottom [expr {$upper - $l}]
        prim::paint_rect poly [expr {$gate_track - $reach}] $bottom [expr {$w + $endcap}] $upper
        if {$l >= $contact + 2 * $poly_contact} {
            set cut_bottom [expr {$bottom + $poly_contact}]
            set cut_top [expr {$upper - $poly_contact}]
        } else {
            set middle [expr {($bottom + $upper) / 2.0}]
            prim::paint_rect poly [expr {$gate_track - $reach}] [expr {$middle - $reach}] \
                [expr {$gate_track + $reach}] [expr {$middle + $reach}]
            set cut_bottom [expr {$middle - $contact / 2.0}]
            set cut_top [expr {$middle + $contact / 2.0}]
        }
        prim::paint_rect pc [expr {$gate_track - $contact / 2.0}] $cut_bottom \
            [expr {$gate_track + $contact / 2.0}] $cut_top
    }
    set track_top [lindex $gate_tops 0]
    set track_bottom [expr {[lindex $gate_tops 1] - $l}]
    prim::paint_rect m1 [expr {$gate_track - $track / 2.0}] $track_bottom \
        [expr {$gate_track + $track / 2.0}] $track_top

    # contact rows; the source row runs on to the rail bar
    dict for {net middle} $rows {
        prim::paint_rect $diff_contact_type $diff_contact [expr {$middle - $contact / 2.0}] \
            [expr {$w - $diff_contact}] [expr {$middle + $contact / 2.0}]
        set metal_right [expr {$net eq "s" ? $rail_track : $w}]
        prim::paint_rect m1 0 [expr {$middle - $sd_metal / 2.0}] $metal_right [expr {$middle + $sd_metal / 2.0}]
    }

    # tap strips at both ends, joined to the source by the rail bar
    set tap_middles [list [expr {$well_tap + $tap / 2.0}] [expr {$top - $well_tap - $tap / 2.0}]]
    set tap_left [expr {$left + $well_tap}]
    set tap_right [expr {$right - $well_tap}]
    foreach middle $tap_middles {
        prim::paint_rect $tap_type $tap_left [expr {$middle - $tap / 2.0}] $tap_right [expr {$middle + $tap / 2.0}]
        foreach x [list [expr {$tap_left + $diff_contact + $contact / 2.0}] [expr {$tap_right - $diff_contact - $contact / 2.0}]] {
            prim::paint_rect $tap_contact_type [expr {$x - $contact / 2.0}] [expr {$middle - $contact / 2.0}] \
                [expr {$x + $contact / 2.0}] [expr {$middle + $contact / 2.0}]
        }
        prim::paint_rect m1 $tap_left [expr {$middle - $tap_metal / 2.0}] $tap_right [expr {$middle + $tap_metal / 2.0}]
    }
    prim::paint_rect m1 [expr {$rail_track - $track / 2.0}] [lindex $tap_middles 0] \
        [expr {$rail_track + $track / 2.0}] [lindex $tap_middles 1]

    # metal2 pins over the full reach: gate and rail over their tracks, x and d over the column
    lassign [prim::series_cell_reach $parameters] reach_bottom reach_top
    set pins {}
    set gate_middles [lmap upper $gate_tops {expr {$upper - $l / 2.0}}]
    set places [list \
        g [expr {$gate_track - $track / 2.0}] [expr {$gate_track + $track / 2.0}] $gate_middles \
        s [expr {$rail_track - $track / 2.0}] [expr {$rail_track + $track / 2.0}] [list [dict get $rows s]] \
        x 0 $strap [list [dict get $rows x]] \
        d [expr {$w - $strap}] $w [list [dict get $rows d]]]
    foreach {net llx urx middles} $places {
        set inset [expr {($urx - $llx - $via_height) / 2.0}]
        prim::unit_cell_pin pins $net $llx $reach_bottom $urx $reach_top $middles $via_height $inset
    }

    if {$labels} {
        prim::pin_labels $pins [prim::series_cell_ports]
    }

    dict set extent pins $pins
    dict set extent reach [list $reach_bottom $reach_top]
    return $extent
}
