namespace eval prim {}

set prim::library [file dirname [file normalize [info script]]]
source [file join $prim::library unit_cell.tcl]
source [file join $prim::library series_cell.tcl]
source [file join $prim::library guard_ring.tcl]
source [file join $prim::library pattern.tcl]

proc prim::mirror_array_defaults {} {
    return {
        generator unit_cell
        cell {type nmos w 6 l 2 lc 0.5 fingers 4 cascode_fingers 2 cascodes 0}
        pattern {{A B B A}}
        widths {}
        pitch {}
        nets {A {s vss g gate d gate} B {s vss g gate d out}}
        rail {}
        wide {}
        internal {}
        joins {}
        mesh top
        labels 1
        tolerance 0.01
    }
}

# rules and pitches in um
proc prim::mirror_array_rules {} {
    return {
        finger_margin 0.50 ring_clear 0.50 ring_width 0.50 well_tap 0.24
        bus 0.40 bus_space 0.30 band 2.00 reach_margin 0.10
        via 0.20 via_inset 0.05
        spine 0.40 spine_space 0.40 wide_spine 1.20 spine_clear 1.00
        stack_pad 1.00 top_via 0.80 top_via2 1.90
        top1_space 1.64 top2_space 2.00 top2_width 2.00 feed_columns 2 bar 2.00 bar_space 0.60 top_bar 5.00 top_bar_gap 2.00
        exit 1.00 label 0.40 edge_bar 2.00
    }
}

# a cell generator's procs, called for the array's generator
proc prim::mirror_array_call {parameters what args} {
    return [prim::[dict get $parameters generator]_$what {*}$args]
}

proc prim::mirror_array_ports {parameters} {
    if {[dict get $parameters generator] eq "series_cell"} {
        return [prim::series_cell_ports]
    }
    set cell [dict get $parameters cell]
    switch [dict get $cell cascodes] {
        0 {return {s g d}}
        1 {return {s g x ga da}}
        2 {return {s g x ga da gb db}}
    }
}

proc prim::mirror_array_check {parameters} {
    set checked [prim::merge_parameters mirror_array [prim::mirror_array_defaults] $parameters]
    dict with checked {}

    if {$labels ni {0 1}} {
        error "mirror_array: labels must be 0 or 1, not '$labels'"
    }
    if {$mesh ni {top edge}} {
        error "mirror_array: mesh must be top or edge, not '$mesh'"
    }
    if {$generator ni {unit_cell series_cell}} {
        error "mirror_array: generator must be unit_cell or series_cell, not '$generator'"
    }
    set cell [prim::${generator}_check [dict merge $cell {labels 0}]]
    dict set checked cell $cell
    if {$generator eq "unit_cell" && [dict get $cell cascodes] > 0 && [dict get $cell cascode_fingers] != 2} {
        error "mirror_array: stack cells need cascode_fingers 2, so that every drain has a full-height pin"
    }
    set ports [prim::mirror_array_ports $checked]

    set centroids [prim::pattern_check $pattern $tolerance]
    set devices [lsort -dictionary [dict keys $centroids]]

    # nets of every port of every device
    foreach device $devices {
        if {![dict exists $nets $device]} {
            error "mirror_array: device $device has no nets"
        }
    }
    dict for {device map} $nets {
        if {$device ni $devices} {
            error "mirror_array: nets are given for $device, which the pattern does not place"
        }
        foreach port $ports {
            if {![dict exists $map $port]} {
                error "mirror_array: port $port of device $device has no net"
            }
        }
        dict for {port net} $map {
            if {$port ni $ports} {
                error "mirror_array: device $device has no port '$port' (ports: $ports)"
            }
            # "-" leaves the pin open, for a node inside each cell
            if {$net ne "-" && ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                error "mirror_array: net '$net' of $device $port is not a plain label name"
            }
            if {$net eq "-" && $port ne "x"} {
                error "mirror_array: only the inner node x may be left open, not $port of $device"
            }
        }
    }

    if {$rail eq ""} {
        set rail [expr {[dict get $cell type] eq "pmos" ? "vdd" : "vss"}]
        dict set checked rail $rail
    } elseif {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $rail]} {
        error "mirror_array: rail '$rail' is not a plain label name"
    }
    set used {}
    dict for {device map} $nets {
        foreach net [dict values $map] {
            dict set used $net 1
        }
    }
    foreach {list what} [list $wide wide $internal internal [dict keys $joins] joined [dict values $joins] joined] {
        foreach net $list {
            if {![dict exists $used $net] || $net eq $rail || $net eq "-"} {
                error "mirror_array: $what net '$net' is no net of a device, or is the rail"
            }
        }
    }
    dict for {alias target} $joins {
        if {$alias eq $target || [dict exists $joins $target] || $alias in [concat $wide $internal] || $target in $wide} {
            error "mirror_array: net $alias cannot be joined to $target"
        }
    }

    # a width per device at a common pitch
    set extent [prim::${generator}_extent $cell]
    set widest [dict get $extent width]
    dict for {device w} $widths {
        if {$device ni $devices} {
            error "mirror_array: a width is given for $device, which the pattern does not place"
        }
        set variant [prim::${generator}_extent [dict merge $cell [list w $w]]]
        set widest [expr {max($widest, [dict get $variant width])}]
    }
    if {$pitch eq ""} {
        dict set checked pitch [expr {ceil($widest * 100 - 1e-6) / 100.0}]
    } elseif {![string is double -strict $pitch] || $pitch < $widest - 1e-6} {
        error "mirror_array: pitch '$pitch' is below the widest cell, [format %.2f $widest] um"
    } elseif {abs($pitch * 100 - round($pitch * 100)) > 1e-6} {
        error "mirror_array: pitch = $pitch is not a multiple of 0.01 um"
    }
    return $checked
}

# cell parameters of one device
proc prim::mirror_array_cell {parameters device} {
    set cell [dict get $parameters cell]
    if {[dict exists $parameters widths $device]} {
        dict set cell w [dict get $parameters widths $device]
    }
    return $cell
}

# net of every pin of a grid position; dummies and spares sit on the rail
proc prim::mirror_array_pin_net {parameters device port} {
    if {$device eq "-"} {
        return [dict get $parameters rail]
    }
    return [dict get $parameters nets $device $port]
}

proc prim::mirror_array_finger_height {cell} {
    set margin [dict get [prim::mirror_array_rules] finger_margin]
    return [expr {2 * $margin + 2 * [dict get [prim::unit_cell_rules] sd] + [dict get $cell l]}]
}

# one finger over a short island, every terminal on the rail, as drawn in the top and bottom rings
proc prim::mirror_array_finger {parameters} {
    set cell [dict get $parameters cell]
    set rules [prim::unit_cell_rules]
    dict with rules {}
    set margin [dict get [prim::mirror_array_rules] finger_margin]
    set w [dict get $cell w]
    set l [dict get $cell l]
    set layers [prim::diffusion_types [dict get $cell type]]
    dict with layers {}
    if {[dict get $parameters generator] eq "series_cell"} {
        set outer [prim::series_cell_track]
    } else {
        lassign [prim::unit_cell_tracks] inner outer
    }
    set extent [prim::mirror_array_call $parameters extent $cell]
    set left [dict get $extent left]
    set right [expr {$left + [dict get $extent width]}]
    set height [prim::mirror_array_finger_height $cell]
    set bottom $margin
    set top [expr {$height - $margin}]

    if {[dict get $cell type] eq "pmos"} {
        prim::paint_rect nwell $left 0 $right $height
    }
    prim::paint_rect $diff 0 $bottom $w $top

    # gate with a contact at both ends
    set gate_bottom [expr {$bottom + $sd}]
    set gate_top [expr {$gate_bottom + $l}]
    set reach [expr {$contact / 2.0 + $poly_contact}]
    prim::paint_rect poly [expr {$outer - $reach}] $gate_bottom [expr {$w - $outer + $reach}] $gate_top
    set rows [list [expr {$bottom + $sd / 2.0}] [expr {$top - $sd / 2.0}]]
    foreach x [list $outer [expr {$w - $outer}]] {
        prim::paint_rect pc [expr {$x - $contact / 2.0}] [expr {$gate_bottom + $poly_contact}] \
            [expr {$x + $contact / 2.0}] [expr {$gate_top - $poly_contact}]
        prim::paint_rect m1 [expr {$x - $track / 2.0}] [expr {[lindex $rows 0] - $sd_metal / 2.0}] \
            [expr {$x + $track / 2.0}] [expr {[lindex $rows 1] + $sd_metal / 2.0}]
    }

    # source and drain rows joined to the gate contacts
    foreach middle $rows {
        prim::paint_rect $diff_contact_type $diff_contact [expr {$middle - $contact / 2.0}] \
            [expr {$w - $diff_contact}] [expr {$middle + $contact / 2.0}]
        prim::paint_rect m1 [expr {$outer - $track / 2.0}] [expr {$middle - $sd_metal / 2.0}] \
            [expr {$w - $outer + $track / 2.0}] [expr {$middle + $sd_metal / 2.0}]
    }
    return [dict create left $left width [dict get $extent width] height $height rows $rows]
}

# grid, bus heights and spine places, all in um from the lower left corner of the ring's hole
proc prim::mirror_array_plan {parameters} {
    set rules [prim::mirror_array_rules]
    dict with rules {}
    set pitch [dict get $parameters pitch]
    set pattern [dict get $parameters pattern]
    lassign [prim::pattern_size $pattern] rows columns
    set rail [dict get $parameters rail]
    set ports [prim::mirror_array_ports $parameters]

    set cell [dict get $parameters cell]
    set stack_height [dict get [prim::mirror_array_call $parameters extent $cell] height]
    set finger_height [prim::mirror_array_finger_height $cell]
    lassign [prim::mirror_array_call $parameters reach $cell] reach_bottom reach_top

    # positions with ring columns at both ends and ring rows at top and bottom
    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        set line [list -]
        foreach device [lindex $pattern $row] {
            lappend line $device
        }
        lappend line -
        lappend grid $line
    }
    set row_bottoms {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend row_bottoms [expr {$finger_height + ($rows - 1 - $row) * $stack_height}]
    }

    # buses shared by all rows, the rail band in the middle of the pin reach
    set nets {}
    foreach line $grid {
        foreach device $line {
            foreach port $ports {
                set net [prim::mirror_array_pin_net $parameters $device $port]
                if {$net ne $rail && $net ne "-" && $net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    set nets [lsort -dictionary $nets]
    set middle [expr {($reach_bottom + $reach_top) / 2.0}]
    set band_bottom [expr {$middle - $band / 2.0}]
    set band_top [expr {$middle + $band / 2.0}]
    set step [expr {$bus + $bus_space}]
    set above [expr {int(floor(($reach_top - $reach_margin - $band_top - $bus_space) / $step + 1e-9))}]
    set below [expr {int(floor(($band_bottom - $bus_space - $reach_bottom - $reach_margin) / $step + 1e-9))}]
    if {[llength $nets] > $above + $below} {
        error "mirror_array: [llength $nets] nets need buses, and a row holds [expr {$above + $below}]"
    }
    set buses {}
    set up 0
    set down 0
    foreach net $nets {
        if {($up <= $down && $up < $above) || $down >= $below} {
            dict set buses $net [expr {$band_top + $bus_space + $bus / 2.0 + $up * $step}]
            incr up
        } else {
            dict set buses $net [expr {$band_bottom - $bus_space - $bus / 2.0 - $down * $step}]
            incr down
        }
    }

    # spines: every wide net in every inner column, each other net in one column
    set wide [dict get $parameters wide]
    set narrow {}
    foreach net $nets {
        if {$net ni $wide} {
            lappend narrow $net
        }
    }
    set reach [expr {$pitch / 2.0 - $spine_clear}]
    set spines {}
    set cursor [dict create]
    for {set column 1} {$column <= $columns} {incr column} {
        dict set cursor $column [expr {($column + 0.5) * $pitch - $reach}]
    }
    foreach net $wide {
        for {set column 1} {$column <= $columns} {incr column} {
            set left [dict get $cursor $column]
            dict lappend spines $net [list $left [expr {$left + $wide_spine}]]
            dict set cursor $column [expr {$left + $wide_spine + $spine_space}]
        }
    }
    # a joined net takes the next place in its target's column, so that one short
    # piece at the bottom edge joins the two
    set joins [dict get $parameters joins]
    set column 0
    foreach net $narrow {
        if {[dict exists $joins $net]} {
            continue
        }
        set column [expr {$column % $columns + 1}]
        foreach member [concat $net [dict keys [dict filter $joins value $net]]] {
            if {$member ni $narrow} {
                continue
            }
            set left [dict get $cursor $column]
            dict lappend spines $member [list $left [expr {$left + $spine}]]
            dict set cursor $column [expr {$left + $spine + $spine_space}]
        }
    }
    dict for {column left} $cursor {
        if {$left - $spine_space > ($column + 0.5) * $pitch + $reach + 1e-9} {
            error "mirror_array: the spines of column $column do not fit its [format %.2f [expr {2 * $reach}]] um"
        }
    }

    set width [expr {($columns + 2) * $pitch}]
    set height [expr {2 * $finger_height + $rows * $stack_height}]
    return [dict create grid $grid rows $rows columns $columns row_bottoms $row_bottoms \
        buses $buses band_span [list $band_bottom $band_top] spines $spines \
        width $width height $height stack_height $stack_height finger_height $finger_height]
}

proc prim::mirror_array_draw {parameters} {
    set parameters [prim::mirror_array_check $parameters]
    set rules [prim::mirror_array_rules]
    dict with rules {}
    set cell [dict get $parameters cell]
    set type [dict get $cell type]
    set pitch [dict get $parameters pitch]
    set rail [dict get $parameters rail]
    set ports [prim::mirror_array_ports $parameters]
    set top [lindex [cellname list self] 0]

    # one subcell for every cell drawn
    set variants {}
    set devices [lsort -dictionary [dict keys [dict get $parameters nets]]]
    foreach device [concat - $devices] {
        set variant [expr {$device eq "-" ? $cell : [prim::mirror_array_cell $parameters $device]}]
        if {![dict exists $variants $variant]} {
            set name ${top}_stack[dict size $variants]
            load $name
            dict set variants $variant [dict create name $name drawn [prim::mirror_array_call $parameters draw $variant]]
        }
    }
    set finger_name ${top}_finger
    load $finger_name
    set finger [prim::mirror_array_finger $parameters]
    load $top

    set plan [prim::mirror_array_plan $parameters]
    dict with plan {}
    lassign $band_span band_bottom band_top

    # cells
    for {set row 0} {$row < $rows} {incr row} {
        set bottom [lindex $row_bottoms $row]
        for {set column 0} {$column < $columns + 2} {incr column} {
            set device [lindex $grid $row $column]
            set variant [expr {$device eq "-" ? $cell : [prim::mirror_array_cell $parameters $device]}]
            set entry [dict get $variants $variant]
            set w [dict get $variant w]
            set x [expr {($column + 0.5) * $pitch - $w / 2.0}]
            getcell [dict get $entry name] child 0 0 parent [prim::snap $x]um [prim::snap $bottom]um

            # every pin meets its own bus, or the rail band
            dict for {port rectangles} [dict get $entry drawn pins] {
                set net [prim::mirror_array_pin_net $parameters $device $port]
                if {$net eq "-"} {
                    continue
                }
                foreach rectangle $rectangles {
                    lassign $rectangle llx lly urx ury
                    set llx [expr {$x + $llx + $via_inset}]
                    set urx [expr {$x + $urx - $via_inset}]
                    if {$net eq $rail} {
                        prim::paint_rect via2 $llx [expr {$bottom + $band_bottom}] $urx [expr {$bottom + $band_top}]
                    } else {
                        set centre [expr {$bottom + [dict get $buses $net]}]
                        prim::paint_rect via2 $llx [expr {$centre - $bus / 2.0}] $urx [expr {$centre + $bus / 2.0}]
                    }
                }
            }
        }
    }

    # ring rows of one finger, tied to the ring along their outer row
    set finger_w [dict get $cell w]
    set ring_left [expr {-$ring_clear - $ring_width}]
    set ring_right [expr {$width + $ring_clear + $ring_width}]
    foreach bottom [list 0 [expr {$height - $finger_height}]] outer {0 1} {
        for {set column 0} {$column < $columns + 2} {incr column} {
            set x [expr {($column + 0.5) * $pitch - $finger_w / 2.0}]
            getcell $finger_name child 0 0 parent [prim::snap $x]um [prim::snap $bottom]um
        }
        set middle [expr {$bottom + [lindex [dict get $finger rows] $outer]}]
        set half [expr {[dict get [prim::unit_cell_rules] sd_metal] / 2.0}]
        prim::paint_rect m1 $ring_left [expr {$middle - $half}] $ring_right [expr {$middle + $half}]
    }

    # guard ring, and one well over the whole hole
    set box [list [expr {-$ring_clear}] [expr {-$ring_clear}] [expr {$width + $ring_clear}] [expr {$height + $ring_clear}]]
    prim::guard_ring_draw [dict create type [expr {$type eq "pmos" ? "ntap" : "ptap"}] box $box \
        width $ring_width net $rail labels 0]
    if {$type eq "pmos"} {
        prim::paint_rect nwell {*}$box
    }

    # buses and the rail band of every row, the band reaching the ring at both ends
    set inner_left $pitch
    set inner_right [expr {$width - $pitch}]
    set row_nets {}
    for {set row 0} {$row < $rows} {incr row} {
        set bottom [lindex $row_bottoms $row]
        set present {}
        foreach device [lindex $grid $row] {
            foreach port $ports {
                set net [prim::mirror_array_pin_net $parameters $device $port]
                if {$net ne $rail && $net ne "-"} {
                    dict set present $net 1
                }
            }
        }
        dict set row_nets $row [dict keys $present]
        # a wide net has a spine in every column, so its bus stops at the column edges; a bus
        # run through joins every spine in every row, and the extracted network of such a mesh
        # ties all its nodes to each other
        foreach net [dict keys $present] {
            set centre [expr {$bottom + [dict get $buses $net]}]
            if {$net in [dict get $parameters wide]} {
                for {set column 1} {$column <= $columns} {incr column} {
                    prim::paint_rect m3 [expr {$column * $pitch + $bus_space / 2.0}] [expr {$centre - $bus / 2.0}] \
                        [expr {($column + 1) * $pitch - $bus_space / 2.0}] [expr {$centre + $bus / 2.0}]
                }
            } else {
                prim::paint_rect m3 $inner_left [expr {$centre - $bus / 2.0}] $inner_right [expr {$centre + $bus / 2.0}]
            }
        }
        prim::paint_rect m3 $ring_left [expr {$bottom + $band_bottom}] $ring_right [expr {$bottom + $band_top}]
        foreach x [list [expr {$ring_left + $ring_width / 2.0}] [expr {$ring_right - $ring_width / 2.0}]] {
            set llx [expr {$x - $ring_width / 2.0 + $via_inset}]
            set urx [expr {$x + $ring_width / 2.0 - $via_inset}]
            prim::paint_rect m2 [expr {$llx - $via_inset}] [expr {$bottom + $band_bottom}] \
                [expr {$urx + $via_inset}] [expr {$bottom + $band_top}]
            foreach cut {via1 via2} {
                prim::paint_rect $cut $llx [expr {$bottom + $band_bottom}] $urx [expr {$bottom + $band_top}]
            }
        }
    }

    # rail of an edge mesh: Metal4 straps over the two ring columns, a via3 row on the band of
    # every row and a Metal4 bar along the top; it carries no more than a mirror input's current
    set ring_top [expr {$height + $ring_clear + $ring_width}]
    set bar_bottom [expr {$ring_top + $top_bar_gap}]
    if {[dict get $parameters mesh] eq "edge"} {
        set bar_top [expr {$bar_bottom + $edge_bar}]
        set bar_layer m4
        set straps [list [list $ring_left [expr {$pitch - $spine_clear}]] \
            [list [expr {$width - $pitch + $spine_clear}] $ring_right]]
        foreach strap $straps {
            lassign $strap llx urx
            prim::paint_rect m4 $llx [expr {[lindex $row_bottoms end] + $band_bottom}] $urx $bar_top
            for {set row 0} {$row < $rows} {incr row} {
                set bottom [lindex $row_bottoms $row]
                prim::paint_rect via3 [expr {$llx + $via_inset}] [expr {$bottom + $band_bottom}] \
                    [expr {$urx - $via_inset}] [expr {$bottom + $band_top}]
            }
        }
        prim::paint_rect m4 $ring_left $bar_bottom $ring_right $bar_top
    } else {
        set bar_layer m7
        # rail: a via stack on every column edge of every row up to a TopMetal1 plate, and
        # TopMetal2 down the outer columns on both sides from a TopMetal2 bar along the top.
        # Rows meet only in those two stripes: stripes over inner columns as well made one mesh
        # of the rail, whose extracted network ties every source to every other
        set feed [expr {max($feed_columns, int(ceil(($top2_width + $top2_space) / $pitch - 1e-9)))}]
        if {2 * $feed > $columns + 2} {
            error "mirror_array: the two rail stripes of $feed columns each do not fit [expr {$columns + 2}] columns"
        }
        set stripes [list [list 0 $feed] [list [expr {$columns + 2 - $feed}] [expr {$columns + 2}]]]
        set bar_top [expr {$bar_bottom + $top_bar}]
        for {set row 0} {$row < $rows} {incr row} {
            set bottom [lindex $row_bottoms $row]
            set pad_bottom [expr {$bottom + $band_bottom}]
            set pad_top [expr {$bottom + $band_top}]
            for {set edge 0} {$edge <= $columns + 2} {incr edge} {
                set x [expr {$edge * $pitch}]
                set llx [expr {$x - $stack_pad / 2.0}]
                set urx [expr {$x + $stack_pad / 2.0}]
                prim::paint_rect m4 $llx $pad_bottom $urx $pad_top
                prim::paint_rect m5 $llx $pad_bottom $urx $pad_top
                foreach cut {via3 via4} {
                    prim::paint_rect $cut [expr {$llx + $via_inset}] $pad_bottom [expr {$urx - $via_inset}] $pad_top
                }
                prim::paint_rect v5 [expr {$x - $top_via / 2.0}] $pad_bottom [expr {$x + $top_via / 2.0}] $pad_top
            }
            prim::paint_rect m6 [expr {-$stack_pad}] [expr {$bottom + $top1_space / 2.0}] \
                [expr {$width + $stack_pad}] [expr {$bottom + $stack_height - $top1_space / 2.0}]
            foreach stripe $stripes {
                lassign $stripe first last
                prim::paint_rect v6 [expr {$first * $pitch + $top2_space / 2.0 + $top_via2 / 2.0}] $pad_bottom \
                    [expr {$last * $pitch - $top2_space / 2.0 - $top_via2 / 2.0}] $pad_top
            }
        }
        set stripes_bottom [expr {[lindex $row_bottoms end] + $top1_space / 2.0}]
        foreach stripe $stripes {
            lassign $stripe first last
            prim::paint_rect m7 [expr {$first * $pitch + $top2_space / 2.0}] $stripes_bottom \
                [expr {$last * $pitch - $top2_space / 2.0}] $bar_top
        }
        prim::paint_rect m7 0 $bar_bottom $width $bar_top
    }

    # spines down to the bottom edge, the wide ones joined by a Metal5 bar each
    set ring_bottom [expr {-$ring_clear - $ring_width}]
    set bar_y [expr {$ring_bottom - $bar_space}]
    set bars {}
    foreach net [dict get $parameters wide] {
        dict set bars $net [list [expr {$bar_y - $bar}] $bar_y]
        set bar_y [expr {$bar_y - $bar - $bar_space}]
    }
    set bottom_edge [expr {$bar_y + $bar_space - $exit}]
    set labels {}
    dict for {net places} $spines {
        set upper -1e9
        for {set row 0} {$row < $rows} {incr row} {
            if {$net in [dict get $row_nets $row]} {
                set centre [expr {[lindex $row_bottoms $row] + [dict get $buses $net]}]
                set upper [expr {max($upper, $centre + $bus / 2.0)}]
                foreach place $places {
                    lassign $place llx urx
                    prim::paint_rect via3 [expr {$llx + $via_inset}] [expr {$centre - $bus / 2.0}] \
                        [expr {$urx - $via_inset}] [expr {$centre + $bus / 2.0}]
                }
            }
        }
        foreach place $places {
            lassign $place llx urx
            prim::paint_rect m4 $llx $bottom_edge $urx $upper
        }
        if {[dict exists $bars $net]} {
            lassign [dict get $bars $net] lly ury
            set first [lindex $places 0 0]
            set last [lindex $places end 1]
            prim::paint_rect m5 $first $lly $last $ury
            foreach place $places {
                lassign $place llx urx
                prim::paint_rect via4 [expr {$llx + $via_inset}] $lly [expr {$urx - $via_inset}] $ury
            }
            set middle [expr {($first + $last) / 2.0}]
            dict set labels $net [list m5 [expr {$middle - $label / 2.0}] $lly [expr {$middle + $label / 2.0}] $ury]
        } elseif {[dict exists $parameters joins $net]} {
            set target [lindex [dict get $spines [dict get $parameters joins $net]] 0]
            lassign [lindex $places 0] llx urx
            prim::paint_rect m4 [expr {min($llx, [lindex $target 0])}] $bottom_edge \
                [expr {max($urx, [lindex $target 1])}] [expr {$bottom_edge + $label}]
        } else {
            lassign [lindex $places 0] llx urx
            dict set labels $net [list m4 $llx $bottom_edge $urx [expr {$bottom_edge + $label}]]
        }
    }

    # ports, the rail on the middle of the top bar; internal nets get plain labels
    if {[dict get $parameters labels]} {
        set middle [expr {$width / 2.0}]
        prim::port_label $rail $bar_layer [expr {$middle - $label}] $bar_bottom [expr {$middle + $label}] $bar_top 1
        set index 2
        foreach net [lsort -dictionary [dict keys $labels]] {
            lassign [dict get $labels $net] layer llx lly urx ury
            if {$net in [dict get $parameters internal]} {
                prim::paint_rect $layer $llx $lly $urx $ury
                box values {*}[lmap value [list $llx $lly $urx $ury] {format %sum [prim::snap $value]}]
                label $net c $layer
            } else {
                prim::port_label $net $layer $llx $lly $urx $ury $index
                incr index
            }
        }
    }

    return [dict create width $width height $height \
        box [list $ring_left $bottom_edge $ring_right $bar_top] plan $plan]
}
