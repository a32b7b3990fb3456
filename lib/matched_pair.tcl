namespace eval prim {}

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc prim::matched_pair_defaults {} {
    return {type pmos w 4 l 1 fingers 2 dummies 1}
}

# rules and pitches in um
proc prim::matched_pair_rules {} {
    return {
        contact 0.16 diff_contact 0.07 poly_contact 0.07 poly_pad 0.30
        sd 0.48 sd_metal 0.26 source_metal 0.36 via_width 0.20 via_inset 0.05 via_overhang 0.05
        endcap 0.18 island_gap 0.21
        bus 0.40 bar 0.30 metal_gap 0.22 bar_overhang 0.05
        tap 0.50 tap_metal 0.36 well_tap 0.24 well 0.31
        w_min 0.30 w_max 10.0
    }
}

proc prim::matched_pair_check {parameters} {
    set checked [prim::merge_parameters matched_pair [prim::matched_pair_defaults] $parameters]
    dict with checked {}
    set rules [prim::matched_pair_rules]

    if {$type ni {pmos nmos}} {
        error "matched_pair: type must be pmos or nmos, not '$type'"
    }
    foreach key {w l} {
        set value [set $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "matched_pair: $key must be a positive number in um, not '$value'"
        }
        # half sizes stay on the 5 nm grid, so the strip is symmetric about x = 0
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            error "matched_pair: $key = $value is not a multiple of 0.01 um"
        }
    }
    if {$l < 0.13 - 1e-9} {
        error "matched_pair: l = $l is below the minimum gate length of 0.13 um (Gat.a)"
    }
    if {$w < [dict get $rules w_min] - 1e-9} {
        error "matched_pair: w = $w is below 0.30 um, one contact with its diffusion enclosure (Cnt.a with Cnt.c)"
    }
    if {$w > [dict get $rules w_max] + 1e-9} {
        error "matched_pair: w = $w is above 10 um, the finger width range of the lv models"
    }
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        error "matched_pair: fingers must be an even integer of at least 2, not '$fingers'"
    }
    if {![string is integer -strict $dummies] || $dummies < 1} {
        error "matched_pair: dummies must be an integer of at least 1, not '$dummies'"
    }
    return $checked
}

# pitch, half width of the active strip and outer edge of the dummy islands
proc prim::matched_pair_strip {parameters} {
    set rules [prim::matched_pair_rules]
    set sd [dict get $rules sd]
    set l [dict get $parameters l]
    set count [expr {2 * [dict get $parameters fingers]}]
    set dummies [dict get $parameters dummies]
    set half [expr {(($count + 1) * $sd + $count * $l) / 2.0}]
    set island [expr {($dummies + 1) * $sd + $dummies * $l}]
    return [dict create pitch [expr {$l + $sd}] half $half \
        outer [expr {$half + [dict get $rules island_gap] + $island}]]
}

# gates left to right as {role left right}, role a, b or dummy
proc prim::matched_pair_gates {parameters} {
    dict with parameters {}
    set sd [dict get [prim::matched_pair_rules] sd]
    set strip [prim::matched_pair_strip $parameters]
    dict with strip {}

    set gates {}
    for {set k 0} {$k < $dummies} {incr k} {
        set left [expr {$sd - $outer + $k * $pitch}]
        lappend gates [list dummy $left [expr {$left + $l}]]
    }
    for {set k 0} {$k < 2 * $fingers} {incr k} {
        set left [expr {$sd - $half + $k * $pitch}]
        lappend gates [list [lindex {a b b a} [expr {$k % 4}]] $left [expr {$left + $l}]]
    }
    for {set k $dummies} {$k > 0} {incr k -1} {
        set right [expr {$outer - $sd - ($k - 1) * $pitch}]
        lappend gates [list dummy [expr {$right - $l}] $right]
    }
    return $gates
}

# diffusion regions left to right as {net centre}, net s, da, db or b
proc prim::matched_pair_regions {parameters} {
    dict with parameters {}
    set sd [dict get [prim::matched_pair_rules] sd]
    set strip [prim::matched_pair_strip $parameters]
    dict with strip {}

    set regions {}
    for {set k 0} {$k <= $dummies} {incr k} {
        lappend regions [list b [expr {$sd / 2.0 - $outer + $k * $pitch}]]
    }
    for {set k 0} {$k <= 2 * $fingers} {incr k} {
        set net [expr {$k % 2 ? "s" : ($k % 4 ? "db" : "da")}]
        lappend regions [list $net [expr {$sd / 2.0 - $half + $k * $pitch}]]
    }
    for {set k $dummies} {$k >= 0} {incr k -1} {
        lappend regions [list b [expr {$outer - $sd / 2.0 - $k * $pitch}]]
    }
    return $regions
}

# rows bottom to top: tap, gate bar of b, drain bus of b, strip, and their mirror images
proc prim::matched_pair_rows {parameters} {
    set rules [prim::matched_pair_rules]
    dict with rules {}
    set w [dict get $parameters w]

    set tap_low [expr {$well_tap + $tap / 2.0}]
    set bar_low [expr {$tap_low + $tap_metal / 2.0 + $metal_gap}]
    set bus_low [expr {$bar_low + $bar + $metal_gap}]
    set strip_bottom [expr {$bus_low + $bus + $metal_gap}]
    set strip_top [expr {$strip_bottom + $w}]
    set height [expr {2 * $strip_bottom + $w}]
    return [dict create \
        tap_low $tap_low tap_high [expr {$height - $tap_low}] \
        bar_low $bar_low bar_high [expr {$height - $bar_low - $bar}] \
        bus_low $bus_low bus_high [expr {$height - $bus_low - $bus}] \
        strip_bottom $strip_bottom strip_top $strip_top height $height]
}

# outline in um; the strip is centred on x = 0
proc prim::matched_pair_extent {parameters} {
    set parameters [prim::matched_pair_check $parameters]
    set outer [dict get [prim::matched_pair_strip $parameters] outer]
    set left [expr {double([prim::snap [expr {-$outer - [dict get [prim::matched_pair_rules] well]}]])}]
    set height [expr {double([prim::snap [dict get [prim::matched_pair_rows $parameters] height]])}]
    return [dict create left $left bottom 0 width [expr {-2 * $left}] height $height]
}

proc prim::matched_pair_draw {parameters} {
    set parameters [prim::matched_pair_check $parameters]
    set rules [prim::matched_pair_rules]
    dict with rules {}
    dict with parameters {}
    set rows [prim::matched_pair_rows $parameters]
    dict with rows {}

    set layers [prim::diffusion_types $type]
    dict with layers {}
    set extent [prim::matched_pair_extent $parameters]
    set left [dict get $extent left]
    set right [expr {-$left}]
    set gates [prim::matched_pair_gates $parameters]
    set regions [prim::matched_pair_regions $parameters]

    # well, the active strip and an island of dummies at each end
    if {$type eq "pmos"} {
        prim::paint_rect nwell $left 0 $right $height
    }
    set strip [prim::matched_pair_strip $parameters]
    set half [dict get $strip half]
    set outer [dict get $strip outer]
    set inner [expr {$half + $island_gap}]
    foreach {from to} [list [expr {-$outer}] [expr {-$inner}] [expr {-$half}] $half $inner $outer] {
        prim::paint_rect $diff $from $strip_bottom $to $strip_top
    }

    # gate fingers: a and the dummies contacted above the strip, b below
    set bar_spans {}
    foreach gate $gates {
        lassign $gate role from to
        set centre [expr {($from + $to) / 2.0}]
        if {$role eq "b"} {
            set bar_bottom $bar_low
            prim::paint_rect poly $from $bar_bottom $to [expr {$strip_top + $endcap}]
        } else {
            set bar_bottom $bar_high
            prim::paint_rect poly $from [expr {$strip_bottom - $endcap}] $to [expr {$bar_bottom + $bar}]
        }
        set middle [expr {$bar_bottom + $bar / 2.0}]
        set cut [expr {max($contact, $l - 2 * $poly_contact)}]
        if {$l < $poly_pad} {
            prim::paint_rect poly [expr {$centre - $poly_pad / 2.0}] [expr {$middle - $poly_pad / 2.0}] \
                [expr {$centre + $poly_pad / 2.0}] [expr {$middle + $poly_pad / 2.0}]
        }
        prim::paint_rect pc [expr {$centre - $cut / 2.0}] [expr {$middle - $contact / 2.0}] \
            [expr {$centre + $cut / 2.0}] [expr {$middle + $contact / 2.0}]
        dict lappend bar_spans $role [expr {$centre - $cut / 2.0 - $bar_overhang}] \
            [expr {$centre + $cut / 2.0 + $bar_overhang}]
    }

    # gate bars on metal1
    foreach role {a b} bar_bottom [list $bar_high $bar_low] {
        set span [dict get $bar_spans $role]
        prim::paint_rect m1 [tcl::mathfunc::min {*}$span] $bar_bottom [tcl::mathfunc::max {*}$span] \
            [expr {$bar_bottom + $bar}]
    }

    # drains of a reach up to their bus and drains of b down, sources stay on
    # the strip and the dummy columns join both taps
    set column_spans {}
    set strip_middle [expr {($strip_bottom + $strip_top) / 2.0}]
    foreach region $regions {
        lassign $region net centre
        prim::paint_rect $diff_contact_type [expr {$centre - $contact / 2.0}] [expr {$strip_bottom + $diff_contact}] \
            [expr {$centre + $contact / 2.0}] [expr {$strip_top - $diff_contact}]
        switch $net {
            s {
                # narrow strips reach into the gaps to meet the metal1 area (M1.d)
                set reach [expr {max($w, $source_metal) / 2.0}]
                set span [list [expr {$strip_middle - $reach}] [expr {$strip_middle + $reach}]]
            }
            da {set span [list $strip_bottom [expr {$bus_high + $bus}]]}
            db {set span [list $bus_low $strip_top]}
            b {set span [list $tap_low $tap_high]}
        }
        prim::paint_rect m1 [expr {$centre - $sd_metal / 2.0}] [lindex $span 0] \
            [expr {$centre + $sd_metal / 2.0}] [lindex $span 1]
        dict lappend column_spans $net [expr {$centre - $sd_metal / 2.0}] [expr {$centre + $sd_metal / 2.0}]
    }

    # drain buses on metal1
    foreach net {da db} bus_bottom [list $bus_high $bus_low] {
        set span [dict get $column_spans $net]
        prim::paint_rect m1 [tcl::mathfunc::min {*}$span] $bus_bottom [tcl::mathfunc::max {*}$span] \
            [expr {$bus_bottom + $bus}]
    }

    # dummy gate contacts joined to their island columns
    set inset [expr {($sd - $sd_metal) / 2.0}]
    foreach {from to} [list [expr {-$outer}] [expr {-$inner}] $inner $outer] {
        prim::paint_rect m1 [expr {$from + $inset}] $bar_high [expr {$to - $inset}] [expr {$bar_high + $bar}]
    }

    # common source on a metal2 plate over the strip, one via column on each source
    set source_columns {}
    foreach region $regions {
        lassign $region net centre
        if {$net ne "s"} {
            continue
        }
        prim::paint_rect via1 [expr {$centre - $via_width / 2.0}] [expr {$strip_bottom + $via_inset}] \
            [expr {$centre + $via_width / 2.0}] [expr {$strip_top - $via_inset}]
        lappend source_columns $centre
    }
    set plate_left [expr {[lindex $source_columns 0] - $via_width / 2.0 - $via_overhang}]
    set plate_right [expr {[lindex $source_columns end] + $via_width / 2.0 + $via_overhang}]
    prim::paint_rect m2 $plate_left [expr {$strip_bottom + $via_inset}] $plate_right [expr {$strip_top - $via_inset}]

    # body taps along the bottom and top
    set tap_left [expr {$left + $well_tap}]
    set tap_right [expr {$right - $well_tap}]
    foreach middle [list $tap_low $tap_high] {
        prim::paint_rect $tap_type $tap_left [expr {$middle - $tap / 2.0}] $tap_right [expr {$middle + $tap / 2.0}]
        prim::paint_rect $tap_contact_type [expr {$tap_left + $diff_contact}] [expr {$middle - $contact / 2.0}] \
            [expr {$tap_right - $diff_contact}] [expr {$middle + $contact / 2.0}]
        prim::paint_rect m1 $tap_left [expr {$middle - $tap_metal / 2.0}] $tap_right [expr {$middle + $tap_metal / 2.0}]
    }

    # ports, all on the centre line
    set mark 0.1
    set labels [list \
        ga m1 [expr {$bar_high + $bar / 2.0}] \
        gb m1 [expr {$bar_low + $bar / 2.0}] \
        da m1 [expr {$bus_high + $bus / 2.0}] \
        db m1 [expr {$bus_low + $bus / 2.0}] \
        s m2 $strip_middle \
        b m1 $tap_low]
    set index 1
    foreach {net layer y} $labels {
        prim::port_label $net $layer -$mark [expr {$y - $mark}] $mark [expr {$y + $mark}] $index
        incr index
    }

    return $extent
}
