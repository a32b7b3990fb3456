namespace eval prim {}

source [file join [file dirname [file normalize [info script]]] mirror_array.tcl]

# pmos unit array: six units, the reference stack in the middle
proc prim::bank_unit_array {sizes} {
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
    return [dict create \
        cell [dict get $sizes stack] \
        pattern [prim::common_centroid $counts 14 18 ref] \
        pitch 14.4 \
        nets $nets \
        wide {cold hot} \
        internal $internal \
        joins {drain line}]
}

# nmos array: input diode, main sink and every trim unit as a series cell; the
# diode and sink join their inner nodes, a trim unit keeps its own
proc prim::bank_nmos_array {sizes} {
    set unit [dict get $sizes trim_unit]
    set counts [dict create diode [dict get $sizes input_units] sink [dict get $sizes sink_units]]
    set nets [dict create \
        diode {s vss g iref x diode_x d iref} \
        sink {s vss g iref x sink_x d line}]
    for {set bit 0} {$bit < [dict get $sizes trim_bits]} {incr bit} {
        dict set counts b$bit [expr {1 << $bit}]
        dict set nets b$bit [list s vss g iref x - d d$bit]
    }

    # 15 rows of 29 cells hold the 431 cells with 4 spares at the corners; the
    # single unit of bit 0 takes the centre
    return [dict create \
        generator series_cell \
        mesh edge \
        cell [dict create type [dict get $unit type] w [dict get $unit w] l [dict get $unit l]] \
        pattern [prim::common_centroid $counts 15 29 b0] \
        nets $nets \
        internal {diode_x sink_x}]
}

# floor plan and channel rules in um
proc prim::bank_rules {} {
    return {
        mirror_gap 6.0 channel_gap 1.8 track 0.6 track_pitch 1.2 wire 0.4 cut 0.3
        row_gap 2.0 row_start 10.0 row_step 0.2 row_tries 400 rail_reach 3.0 strap 1.0
        port_drop 3.0 label 0.4 space 0.3
    }
}

# cells of the bank: the unit array at the origin, the nmos array to its right, and one
# row of drivers and trim switches below a routing channel
proc prim::bank_place {sizes units mirror driver switch} {
    set rules [prim::bank_rules]
    dict with rules {}
    set unit_plan [dict get $units plan]
    set mirror_plan [dict get $mirror plan]
    set unit_box [dict get $units box]
    set mirror_box [dict get $mirror box]

    set mirror_x [expr {[lindex $unit_box 2] + $mirror_gap - [lindex $mirror_box 0]}]
    set row_height [dict get $driver height]
    if {abs([dict get $switch height] - $row_height) > 1e-6} {
        error "bank: the trim switch is [dict get $switch height] um high and the driver $row_height um"
    }
    getcell bank_units child 0 0 parent 0um 0um
    getcell bank_mirror child 0 0 parent [prim::snap $mirror_x]um 0um

    # exits of both arrays, as {net llx urx bottom}
    set exits {}
    dict for {net places} [dict get $unit_plan spines] {
        if {[llength $places] == 1} {
            lassign [lindex $places 0] llx urx
            dict set exits $net [list units $llx $urx [lindex $unit_box 1]]
        }
    }
    dict for {net places} [dict get $mirror_plan spines] {
        lassign [lindex $places 0] llx urx
        set key [expr {[dict exists $exits $net] ? "mirror_$net" : $net}]
        dict set exits $key [list mirror [expr {$mirror_x + $llx}] [expr {$mirror_x + $urx}] [lindex $mirror_box 1]]
    }

    set bits [dict get $sizes trim_bits]
    set count [dict get $sizes units]
    set tracks [list]
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend tracks ga$unit
    }
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend tracks gb$unit
    }
    lappend tracks line vss
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend tracks d$bit
    }
    set channel_top [expr {[lindex $unit_box 1] - $channel_gap}]
    set track_y {}
    foreach net $tracks {
        dict set track_y $net [expr {$channel_top - $track / 2.0 - [llength [dict keys $track_y]] * $track_pitch}]
    }
    set row_top [expr {$channel_top - [llength $tracks] * $track_pitch - $row_gap}]
    set row_bottom [expr {$row_top - $row_height}]

    # two groups of the row: the drivers under the unit array and the trim switches under
    # the nmos array, next to the DAC drains; the rails of the row run through the gap
    set drivers {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend drivers [list cold$unit bank_driver $driver]
        lappend drivers [list hot$unit bank_driver $driver]
    }
    set switches {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend switches [list switch$bit bank_switch $switch]
    }

    # the first place of each group, from the left, at which the wires clear each other:
    # the switches first, with the drivers at their first place, then the drivers
    set switch_start [expr {$mirror_x + [lindex $mirror_box 0]}]
    set driver_x $row_start
    foreach group {switch driver} start [list $switch_start $row_start] {
        for {set try 0} {$try < $row_tries} {incr try} {
            set ${group}_x [expr {$start + $try * $row_step}]
            set groups [list [list $driver_x $drivers] [list $switch_x $switches]]
            set plan [prim::bank_wires $sizes $exits $track_y $groups $row_bottom $mirror_x $mirror]
            if {[prim::bank_clear [dict get $plan segments] $space]} {
                break
            }
        }
        if {$try == $row_tries} {
            error "bank: no place of the $group cells up to [expr {$start + $row_tries * $row_step}] um clears the wires"
        }
    }

    foreach group $groups {
        lassign $group x entries
        foreach entry $entries {
            lassign $entry name cell drawn
            getcell $cell child 0 0 parent [prim::snap $x]um [prim::snap $row_bottom]um
            set x [expr {$x + [dict get $drawn width]}]
        }
    }
    dict set plan row [list $driver_x $x $row_bottom $row_top]
    dict set plan places [list $driver_x $switch_x]
    dict set plan units $units
    dict set plan mirror $mirror
    dict set plan mirror_x $mirror_x
    return $plan
}

# wires of the channel for the row's groups, each {x cells}: every net a Metal5 track, Metal4
# verticals from the array exits down and from the row's Metal3 pins up, and the ports below
# the row
proc prim::bank_wires {sizes exits track_y groups row_bottom mirror_x mirror} {
    set rules [prim::bank_rules]
    dict with rules {}
    set count [dict get $sizes units]
    set bits [dict get $sizes trim_bits]
    set port_y [expr {$row_bottom - $port_drop}]

    # pins of the row in bank coordinates, by cell name
    set pins {}
    set row_x [lindex $groups 0 0]
    set row_height ""
    foreach group $groups {
        lassign $group x entries
        foreach entry $entries {
            lassign $entry name cell drawn
            dict for {net rectangle} [dict get $drawn pins] {
                lassign $rectangle layer llx lly urx ury
                dict set pins $name $net [list $layer [expr {$x + $llx}] [expr {$row_bottom + $lly}] \
                    [expr {$x + $urx}] [expr {$row_bottom + $ury}]]
            }
            set x [expr {$x + [dict get $drawn width]}]
            set row_height [dict get $drawn height]
        }
    }
    set row_right $x

    # connections: {net kind place}; kind exit runs down from an array, pin up from the row
    set links {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend links [list ga$unit exit [dict get $exits ga$unit]]
        lappend links [list ga$unit pin [dict get $pins cold$unit out] right]
        lappend links [list ga$unit pin [dict get $pins hot$unit in] centre]
        lappend links [list gb$unit exit [dict get $exits gb$unit]]
        lappend links [list gb$unit pin [dict get $pins hot$unit out] right]
    }
    lappend links [list line exit [dict get $exits line]]
    lappend links [list line exit [dict get $exits mirror_line]]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend links [list line pin [dict get $pins switch$bit line] left]
        lappend links [list d$bit exit [dict get $exits d$bit]]
        lappend links [list d$bit pin [dict get $pins switch$bit d] right]
    }
    lappend links [list vss exit [dict get $exits vss]]

    # the row's rails leave the row beyond its ends on Metal2: vss to a via stack and the
    # vss track, vdd up to the ntap ring of the unit array
    set rail [dict get [prim::inverter_rules] rail]
    set row_top [expr {$row_bottom + $row_height}]
    set vss_x [expr {$row_right + $rail_reach - $strap / 2.0}]
    set vss_y [expr {$row_bottom + $rail / 2.0}]
    lappend links [list vss pin [list m2 [expr {$vss_x - $strap / 2.0}] $vss_y [expr {$vss_x + $strap / 2.0}] $vss_y] centre]

    # the nmos array's left rail strap reaches down to the vss track
    set array_rules [prim::mirror_array_rules]
    set pitch [expr {[dict get $mirror plan width] / ([dict get $mirror plan columns] + 2)}]
    set strap_left [expr {$mirror_x + [lindex [dict get $mirror box] 0]}]
    set strap_right [expr {$mirror_x + $pitch - [dict get $array_rules spine_clear]}]
    set strap_bottom [expr {[dict get $mirror plan finger_height] + [lindex [dict get $mirror plan band_span] 0]}]
    lappend links [list vss exit [list mirror $strap_left $strap_right $strap_bottom]]

    set segments {}
    set vias {}
    set spans {}
    foreach link $links {
        lassign $link net kind place where
        set y [dict get $track_y $net]
        if {$kind eq "exit"} {
            lassign $place array llx urx bottom
            set x [expr {($llx + $urx) / 2.0}]
            set half [expr {($urx - $llx) / 2.0}]
            lappend segments [list m4 $net $llx [expr {$y - $track / 2.0}] $urx $bottom]
        } else {
            lassign $place layer llx lly urx ury
            switch $where {
                left {set x [expr {$llx + $wire / 2.0 + $space}]}
                right {set x [expr {$urx - $wire / 2.0 - $space}]}
                centre {set x [expr {($llx + $urx) / 2.0}]}
            }
            set half [expr {$wire / 2.0}]
            set pin_y [expr {($lly + $ury) / 2.0}]
            lappend segments [list m4 $net [expr {$x - $half}] [expr {$pin_y - $cut / 2.0 - 0.05}] \
                [expr {$x + $half}] [expr {$y + $track / 2.0}]]
            lappend vias [list [expr {$layer eq "m2" ? "stack23" : "via3"}] $x $pin_y]
        }
        lappend vias [list via4 $x $y]
        dict lappend spans $net [expr {$x - $half}] [expr {$x + $half}]
    }
    dict for {net xs} $spans {
        set y [dict get $track_y $net]
        lappend segments [list m5 $net [expr {[tcl::mathfunc::min {*}$xs] - $space}] [expr {$y - $track / 2.0}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $space}] [expr {$y + $track / 2.0}]]
    }

    # rails
    set ring_rules [prim::mirror_array_rules]
    set ring [dict get $ring_rules ring_width]
    set ring_bottom [expr {-[dict get $ring_rules ring_clear] - $ring}]
    set vdd_x [expr {$row_x - $rail_reach + $strap / 2.0}]
    lappend segments [list m2 vss $row_x $row_bottom [expr {$row_right + $rail_reach}] [expr {$row_bottom + $rail}]]
    lappend segments [list m2 vdd [expr {$row_x - $rail_reach}] [expr {$row_top - $rail}] $row_right $row_top]
    lappend segments [list m2 vdd [expr {$vdd_x - $strap / 2.0}] [expr {$row_top - $rail}] \
        [expr {$vdd_x + $strap / 2.0}] [expr {$ring_bottom + $ring}]]
    lappend vias [list via1 $vdd_x [expr {$ring_bottom + $ring / 2.0}]]

    # ports below the row: the select and trim inputs, and the reference input
    set ports {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        lassign [dict get $pins cold$unit in] layer llx lly urx ury
        lappend ports [list sel\[[expr {$unit - 1}]\] $llx $lly $urx $ury]
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lassign [dict get $pins switch$bit trim] layer llx lly urx ury
        lappend ports [list trim\[$bit\] $llx $lly $urx $ury]
    }
    set port_places {}
    foreach port $ports {
        lassign $port net llx lly urx ury
        set x [expr {($llx + $urx) / 2.0}]
        set pin_y [expr {($lly + $ury) / 2.0}]
        lappend segments [list m4 $net [expr {$x - $wire / 2.0}] $port_y [expr {$x + $wire / 2.0}] \
            [expr {$pin_y + $cut / 2.0 + 0.05}]]
        lappend vias [list via3 $x $pin_y]
        dict set port_places $net [list [expr {$x - $wire / 2.0}] [expr {$x + $wire / 2.0}]]
    }
    lassign [dict get $exits iref] array llx urx bottom
    lappend segments [list m4 iref $llx $port_y $urx $bottom]
    dict set port_places iref [list $llx $urx]

    return [dict create segments $segments vias $vias port_places $port_places port_y $port_y \
        track_y $track_y exits $exits]
}

# true when no two shapes of different nets on one layer come closer than space
proc prim::bank_clear {segments space} {
    foreach segment $segments {
        if {[llength $segment] != 6} {
            error "bank: segment '$segment' is not {layer net llx lly urx ury}"
        }
        foreach value [lrange $segment 2 end] {
            if {![string is double -strict $value]} {
                error "bank: '$value' in segment '$segment' is not a number"
            }
        }
    }
    # a margin of 1e-9 um, so that shapes exactly the space apart are clear
    set space [expr {$space - 1e-9}]
    set count [llength $segments]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $segments $first] layer net llx lly urx ury
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $segments $second] other_layer other_net other_llx other_lly other_urx other_ury
            if {$layer ne $other_layer || $net eq $other_net} {
                continue
            }
            if {$other_llx < $urx + $space && $llx < $other_urx + $space &&
                $other_lly < $ury + $space && $lly < $other_ury + $space} {
                return 0
            }
        }
    }
    return 1
}

# the wires, vias and labels of the top cell
proc prim::bank_route {placed} {
    set rules [prim::bank_rules]
    dict with rules {}
    set via_rules [prim::mirror_array_rules]

    foreach segment [dict get $placed segments] {
        lassign $segment layer net llx lly urx ury
        prim::paint_rect $layer $llx $lly $urx $ury
    }
    set half [expr {$cut / 2.0}]
    foreach via [dict get $placed vias] {
        lassign $via type x y
        set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        if {$type eq "stack23"} {
            prim::paint_rect m3 [expr {$x - $track / 2.0}] [expr {$y - $track / 2.0}] \
                [expr {$x + $track / 2.0}] [expr {$y + $track / 2.0}]
            prim::paint_rect via2 {*}$box
            prim::paint_rect via3 {*}$box
        } else {
            prim::paint_rect $type {*}$box
        }
    }

    # ports in the order of the schematic symbol
    set units [dict get $placed units]
    set mirror [dict get $placed mirror]
    set mirror_x [dict get $placed mirror_x]
    set unit_plan [dict get $units plan]
    set port_y [dict get $placed port_y]
    set index 1

    set middle [expr {[dict get $unit_plan width] / 2.0}]
    set top [lindex [dict get $units box] 3]
    prim::bank_port vdd m7 [expr {$middle - $label}] [expr {$top - [dict get $via_rules top_bar]}] \
        [expr {$middle + $label}] $top $index
    incr index
    set middle [expr {$mirror_x + [dict get $mirror plan width] / 2.0}]
    set top [lindex [dict get $mirror box] 3]
    prim::bank_port vss m4 [expr {$middle - $label}] [expr {$top - [dict get $via_rules edge_bar]}] \
        [expr {$middle + $label}] $top $index
    incr index

    set places [dict get $placed port_places]
    set names [list iref]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend names trim\[$bit\]
    }
    for {set unit 5} {$unit >= 0} {incr unit -1} {
        lappend names sel\[$unit\]
    }
    foreach net $names {
        lassign [dict get $places $net] llx urx
        prim::bank_port $net m4 $llx $port_y $urx [expr {$port_y + $label}] $index
        incr index
    }

    # outputs on the Metal5 bars of the unit array, cold above hot
    set ring_bottom [expr {-[dict get $via_rules ring_clear] - [dict get $via_rules ring_width]}]
    set bar [dict get $via_rules bar]
    set bar_space [dict get $via_rules bar_space]
    set spines [dict get $unit_plan spines]
    foreach net {out_cold out_hot} wide {cold hot} offset {0 1} {
        set places [dict get $spines $wide]
        set middle [expr {([lindex $places 0 0] + [lindex $places end 1]) / 2.0}]
        set upper [expr {$ring_bottom - $bar_space - $offset * ($bar + $bar_space)}]
        prim::bank_port $net m5 [expr {$middle - $label / 2.0}] [expr {$upper - $bar}] \
            [expr {$middle + $label / 2.0}] $upper $index
        incr index
    }

    # inner nets that the benches probe, on the tracks and the spine ends
    dict for {net y} [dict get $placed track_y] {
        if {$net eq "vss"} {
            continue
        }
        set spans [lmap segment [dict get $placed segments] {
            if {[lindex $segment 0] ne "m5" || [lindex $segment 1] ne $net} continue
            lrange $segment 2 end
        }]
        lassign [lindex $spans 0] llx lly urx ury
        prim::bank_label $net m5 $llx $lly [expr {$llx + $label}] $ury
    }
    set bottom [lindex [dict get $units box] 1]
    dict for {net places} $spines {
        if {[regexp {^x[0-9]+$|^xr$} $net]} {
            lassign [lindex $places 0] llx urx
            prim::bank_label $net m4 $llx $bottom $urx [expr {$bottom + $label}]
        }
    }
}

# labels sit on paint of the top cell, so the extractor attaches them there
proc prim::bank_port {net layer llx lly urx ury index} {
    prim::paint_rect $layer $llx $lly $urx $ury
    prim::port_label $net $layer $llx $lly $urx $ury $index
}

proc prim::bank_label {net layer llx lly urx ury} {
    prim::paint_rect $layer $llx $lly $urx $ury
    box values {*}[lmap value [list $llx $lly $urx $ury] {format %sum [prim::snap $value]}]
    label $net c $layer
}
