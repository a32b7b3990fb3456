namespace eval prim {}

source [file join [file dirname [file normalize [info script]]] common.tcl]

# widths are of one finger; height 0 takes the least height the devices need;
# pins 0 leaves out the in and out pins, labels 0 every port label
proc prim::inverter_defaults {} {
    return {nmos_w 1 pmos_w 2 l 0.13 nmos_fingers 1 pmos_fingers 1 height 0 pins 1 labels 1}
}

# rules and pitches in um
proc prim::inverter_rules {} {
    return {
        contact 0.16 diff_contact 0.07 poly_contact 0.07 poly_pad 0.30 endcap 0.18
        sd 0.48 sd_metal 0.26 source_metal 0.36 via 0.20 via_inset 0.05 overhang 0.05
        bar 0.30 pad 0.38 pin 0.60 metal_gap 0.22
        rail 1.00 tap 0.50 tap_metal 0.36 well_tap 0.24 well 0.31 pmos_edge 0.34
        w_min 0.30 w_max 10.0 l_min 0.13 l_max 10.0 latchup 20.0
    }
}

# parameters from a size entry {nmos {w .. l ..} pmos {w .. l ..}}, in fingers of at most 10 um
proc prim::inverter_parameters {size} {
    set w_max [dict get [prim::inverter_rules] w_max]
    set parameters {}
    foreach type {nmos pmos} {
        foreach key {w l} {
            if {[catch {dict exists $size $type $key} found] || !$found} {
                error "inverter: no $type $key in '$size'"
            }
        }
        set w [dict get $size $type w]
        if {![string is double -strict $w] || $w <= 0} {
            error "inverter: the $type w must be a positive number in um, not '$w'"
        }
        set fingers [expr {max(1, int(ceil($w / $w_max - 1e-9)))}]
        dict set parameters ${type}_w [expr {$w / double($fingers)}]
        dict set parameters ${type}_fingers $fingers
    }
    set l [dict get $size nmos l]
    if {[dict get $size pmos l] != $l} {
        error "inverter: the nmos and pmos lengths differ ($l and [dict get $size pmos l] um), and one l is drawn"
    }
    dict set parameters l $l
    return $parameters
}

# rows in um from the bottom: tap strips under the rails, gate contact row,
# drain bus row and the band that the islands may fill
proc prim::inverter_rows {height} {
    set rules [prim::inverter_rules]
    dict with rules {}
    set gate [expr {$rail + $metal_gap + $pad / 2.0}]
    set floor [expr {$gate + max($bar, $pad) / 2.0 + $metal_gap}]
    return [dict create \
        tap_low [expr {$rail / 2.0}] tap_high [expr {$height - $rail / 2.0}] \
        gate $gate bus [expr {$height - $gate}] \
        floor $floor ceiling [expr {$height - $floor}] middle [expr {$height / 2.0}]]
}

# least height for islands up to w tall
proc prim::inverter_least_height {w} {
    return [expr {2 * [dict get [prim::inverter_rows 0] floor] + $w}]
}

proc prim::inverter_check {parameters} {
    set checked [prim::merge_parameters inverter [prim::inverter_defaults] $parameters]
    dict with checked {}
    set rules [prim::inverter_rules]

    foreach key {nmos_w pmos_w l} {
        set value [set $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "inverter: $key must be a positive number in um, not '$value'"
        }
        # half sizes stay on the 5 nm grid, so the islands centre on the middle line
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            error "inverter: $key = $value is not a multiple of 0.01 um"
        }
    }
    if {$l < [dict get $rules l_min] - 1e-9} {
        error "inverter: l = $l is below the minimum gate length of 0.13 um (Gat.a)"
    }
    if {$l > [dict get $rules l_max] + 1e-9} {
        error "inverter: l = $l is above 10 um, the length range of the lv models"
    }
    foreach key {nmos_w pmos_w} {
        set value [set $key]
        if {$value < [dict get $rules w_min] - 1e-9} {
            error "inverter: $key = $value is below 0.30 um, one contact with its diffusion enclosure (Cnt.a with Cnt.c)"
        }
        if {$value > [dict get $rules w_max] + 1e-9} {
            error "inverter: $key = $value is above 10 um, the finger width range of the lv models"
        }
    }
    foreach key {nmos_fingers pmos_fingers} {
        set value [set $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "inverter: $key must be an integer of at least 1, not '$value'"
        }
    }
    if {$labels ni {0 1}} {
        error "inverter: labels must be 0 or 1, not '$labels'"
    }
    if {$pins ni {0 1}} {
        error "inverter: pins must be 0 or 1, not '$pins'"
    }
    if {$labels && !$pins} {
        error "inverter: labels 1 needs the in and out pins (pins 1)"
    }

    if {![string is double -strict $height] || $height < 0} {
        error "inverter: height must be 0 or a positive number in um, not '$height'"
    }
    set least [prim::inverter_least_height [expr {max($nmos_w, $pmos_w)}]]
    if {$height == 0} {
        dict set checked height [expr {double([prim::snap $least])}]
    } else {
        if {abs($height * 100 - round($height * 100)) > 1e-6} {
            error "inverter: height = $height is not a multiple of 0.01 um"
        }
        if {$height < $least - 1e-9} {
            error "inverter: height = $height is below [prim::snap $least] um, the least that the islands need"
        }
    }

    # the far edge of each island within the latch-up distance of its tap strip
    set height [dict get $checked height]
    set reach [expr {($height + max($nmos_w, $pmos_w) - [dict get $rules rail] - [dict get $rules tap]) / 2.0}]
    if {$reach > [dict get $rules latchup] + 1e-9} {
        error "inverter: height = $height puts an island edge [prim::snap $reach] um from its tap strip, more than 20 um (LU.a, LU.b)"
    }
    return $checked
}

# finger width and length of a steering pair drawn ABBA in two fingers a
# device beside an inverter of the given height, from {type nmos w .. l ..}
proc prim::inverter_steering_check {switch height} {
    set rules [prim::inverter_rules]
    dict with rules {}
    foreach key {type w l} {
        if {![dict exists $switch $key]} {
            error "steering pair: no $key in '$switch'"
        }
    }
    if {[dict get $switch type] ne "nmos"} {
        error "steering pair: type must be nmos, not '[dict get $switch type]'"
    }
    foreach key {w l} {
        set value [dict get $switch $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "steering pair: $key must be a positive number in um, not '$value'"
        }
    }
    set finger [expr {[dict get $switch w] / 2.0}]
    set length [dict get $switch l]
    foreach {name value} [list "finger width" $finger l $length] {
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            error "steering pair: $name = $value is not a multiple of 0.01 um"
        }
    }
    if {$length < $l_min - 1e-9 || $length > $l_max + 1e-9} {
        error "steering pair: l = $length is outside 0.13 to 10 um (Gat.a and the length range of the lv models)"
    }

    # the line and d pins sit a quarter finger above and below the middle line
    if {$finger < 2 * ($pin + $metal_gap) - 1e-9} {
        error "steering pair: fingers of $finger um leave no room for the line and d pins, which need [prim::snap [expr {2 * ($pin + $metal_gap)}]] um"
    }
    if {$finger > $w_max + 1e-9} {
        error "steering pair: fingers of $finger um are above 10 um, the finger width range of the lv models"
    }
    set least [prim::inverter_least_height $finger]
    if {$height < $least - 1e-9} {
        error "steering pair: fingers of $finger um need a height of [prim::snap $least] um, not $height"
    }
    return [dict create finger $finger l $length]
}

# island lefts and cell width; the nmos keeps the well space from the left
# edge and the pmos well runs to the right edge, so cells abut in any order.
# The pmos pSD stays half the pSD space (pSD.b) inside the right edge,
# because a mirrored neighbour brings its own pSD to the same edge.
proc prim::inverter_columns {parameters} {
    set rules [prim::inverter_rules]
    dict with rules {}
    dict with parameters {}
    set nmos_width [expr {($nmos_fingers + 1) * $sd + $nmos_fingers * $l}]
    set pmos_width [expr {($pmos_fingers + 1) * $sd + $pmos_fingers * $l}]
    set nmos_left $well
    set pmos_left [expr {$nmos_left + $nmos_width + 2 * $well}]
    return [dict create nmos_left $nmos_left pmos_left $pmos_left \
        width [expr {$pmos_left + $pmos_width + $pmos_edge}]]
}

# outline in um, lower left corner at (0, 0)
proc prim::inverter_extent {parameters} {
    set parameters [prim::inverter_check $parameters]
    set width [dict get [prim::inverter_columns $parameters] width]
    return [dict create width [expr {double([prim::snap $width])}] \
        height [expr {double([dict get $parameters height])}]]
}

# one device strip centred on middle: diffusion, a contact column and metal1
# on every region, and the gate fingers with both end caps
proc prim::inverter_island {type left middle w l count} {
    set rules [prim::inverter_rules]
    dict with rules {}
    set layers [prim::diffusion_types $type]
    dict with layers {}

    set width [expr {($count + 1) * $sd + $count * $l}]
    set bottom [expr {$middle - $w / 2.0}]
    set top [expr {$middle + $w / 2.0}]
    prim::paint_rect $diff $left $bottom [expr {$left + $width}] $top

    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        set gate_left [expr {$left + ($k + 1) * $sd + $k * $l}]
        prim::paint_rect poly $gate_left [expr {$bottom - $endcap}] [expr {$gate_left + $l}] [expr {$top + $endcap}]
        lappend gates [list $gate_left [expr {$gate_left + $l}]]
    }

    # narrow islands take a longer metal1 column to meet the area rule (M1.d)
    set reach [expr {max($w, $source_metal) / 2.0}]
    set regions {}
    for {set k 0} {$k <= $count} {incr k} {
        set centre [expr {$left + $sd / 2.0 + $k * ($sd + $l)}]
        prim::paint_rect $diff_contact_type [expr {$centre - $contact / 2.0}] [expr {$bottom + $diff_contact}] \
            [expr {$centre + $contact / 2.0}] [expr {$top - $diff_contact}]
        prim::paint_rect m1 [expr {$centre - $sd_metal / 2.0}] [expr {$middle - $reach}] \
            [expr {$centre + $sd_metal / 2.0}] [expr {$middle + $reach}]
        lappend regions $centre
    }
    return [dict create regions $regions gates $gates bottom $bottom top $top width $width \
        column [list [expr {$middle - $reach}] [expr {$middle + $reach}]]]
}

# gate finger carried from the island edge to a poly contact centred on y;
# returns the x span of the contact
proc prim::inverter_gate_contact {gate edge y} {
    set rules [prim::inverter_rules]
    dict with rules {}
    lassign $gate left right
    set l [expr {$right - $left}]
    set centre [expr {($left + $right) / 2.0}]
    set reach [expr {$contact / 2.0 + $poly_contact}]
    if {$y < $edge} {
        prim::paint_rect poly $left [expr {$y - $reach}] $right $edge
    } else {
        prim::paint_rect poly $left $edge $right [expr {$y + $reach}]
    }
    if {$l < $poly_pad} {
        prim::paint_rect poly [expr {$centre - $poly_pad / 2.0}] [expr {$y - $poly_pad / 2.0}] \
            [expr {$centre + $poly_pad / 2.0}] [expr {$y + $poly_pad / 2.0}]
    }
    set cut [expr {max($contact, $l - 2 * $poly_contact)}]
    prim::paint_rect pc [expr {$centre - $cut / 2.0}] [expr {$y - $contact / 2.0}] \
        [expr {$centre + $cut / 2.0}] [expr {$y + $contact / 2.0}]
    return [list [expr {$centre - $cut / 2.0}] [expr {$centre + $cut / 2.0}]]
}

# via1 column along a metal1 column
proc prim::inverter_via_column {x bottom top} {
    set rules [prim::inverter_rules]
    dict with rules {}
    prim::paint_rect via1 [expr {$x - $via / 2.0}] [expr {$bottom + $via_inset}] \
        [expr {$x + $via / 2.0}] [expr {$top - $via_inset}]
}

# via1 and a metal2 pad on metal1 at (x, y), and with metal3 set a via2 and a
# metal3 pin on top; returns the pin
proc prim::inverter_stack {x y metal3} {
    set rules [prim::inverter_rules]
    set via [dict get $rules via]
    set pad [dict get $rules pad]
    set pin [dict get $rules pin]
    prim::paint_rect m2 [expr {$x - $pad / 2.0}] [expr {$y - $pad / 2.0}] [expr {$x + $pad / 2.0}] [expr {$y + $pad / 2.0}]
    prim::paint_rect via1 [expr {$x - $via / 2.0}] [expr {$y - $via / 2.0}] [expr {$x + $via / 2.0}] [expr {$y + $via / 2.0}]
    if {!$metal3} {
        return {}
    }
    set box [list [expr {$x - $pin / 2.0}] [expr {$y - $pin / 2.0}] [expr {$x + $pin / 2.0}] [expr {$y + $pin / 2.0}]]
    prim::paint_rect m3 {*}$box
    prim::paint_rect via2 [expr {$x - $via / 2.0}] [expr {$y - $via / 2.0}] [expr {$x + $via / 2.0}] [expr {$y + $via / 2.0}]
    return [lmap value $box {expr {double([prim::snap $value])}}]
}

# metal2 rails along the bottom and top edges over tap strips, and the n-well
# band around the top strip; the strips stop short of the side edges, so
# abutted cells join their rails but no tap loop forms
proc prim::inverter_rails {left right height} {
    set rules [prim::inverter_rules]
    dict with rules {}
    set rows [prim::inverter_rows $height]

    prim::paint_rect m2 $left 0 $right $rail
    prim::paint_rect m2 $left [expr {$height - $rail}] $right $height
    prim::paint_rect nwell $left [expr {[dict get $rows tap_high] - $tap / 2.0 - $well_tap}] $right $height

    set tap_left [expr {$left + $well_tap}]
    set tap_right [expr {$right - $well_tap}]
    foreach type {nmos pmos} middle [list [dict get $rows tap_low] [dict get $rows tap_high]] {
        set layers [prim::diffusion_types $type]
        dict with layers {}
        prim::paint_rect $tap_type $tap_left [expr {$middle - $tap / 2.0}] $tap_right [expr {$middle + $tap / 2.0}]
        prim::paint_rect $tap_contact_type [expr {$tap_left + $diff_contact}] [expr {$middle - $contact / 2.0}] \
            [expr {$tap_right - $diff_contact}] [expr {$middle + $contact / 2.0}]
        prim::paint_rect m1 $tap_left [expr {$middle - $tap_metal / 2.0}] $tap_right [expr {$middle + $tap_metal / 2.0}]
        prim::paint_rect via1 [expr {$tap_left + 2 * $via_inset}] [expr {$middle - $via / 2.0}] \
            [expr {$tap_right - 2 * $via_inset}] [expr {$middle + $via / 2.0}]
    }
}

proc prim::inverter_draw {parameters} {
    set parameters [prim::inverter_check $parameters]
    set rules [prim::inverter_rules]
    dict with rules {}
    dict with parameters {}
    set rows [prim::inverter_rows $height]
    set columns [prim::inverter_columns $parameters]
    set width [dict get [prim::inverter_extent $parameters] width]
    set middle [dict get $rows middle]

    prim::inverter_rails 0 $width $height

    # islands; nmos sources count from the left and pmos sources from the
    # right, so with odd finger counts both drains face the gap
    set nmos [prim::inverter_island nmos [dict get $columns nmos_left] $middle $nmos_w $l $nmos_fingers]
    set pmos [prim::inverter_island pmos [dict get $columns pmos_left] $middle $pmos_w $l $pmos_fingers]
    prim::paint_rect nwell [expr {[dict get $columns pmos_left] - $well}] [expr {[dict get $pmos bottom] - $well}] \
        $width $height

    # gates contacted below the islands
    set gate_y [dict get $rows gate]
    set spans {}
    foreach island [list $nmos $pmos] {
        foreach gate [dict get $island gates] {
            lappend spans {*}[prim::inverter_gate_contact $gate [dict get $island bottom] $gate_y]
        }
    }
    set pmos_regions [dict get $pmos regions]
    set in_x [expr {([lindex $pmos_regions 0] + [lindex $pmos_regions end]) / 2.0}]
    set gate_bar [list [expr {[tcl::mathfunc::min {*}$spans] - $overhang}] [expr {$gate_y - $bar / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$spans] + $overhang}] [expr {$gate_y + $bar / 2.0}]]
    prim::paint_rect m1 {*}$gate_bar

    # sources on metal2 straps to their rails, drains up to the bus on metal1
    set bus_y [dict get $rows bus]
    set drains {}
    foreach island [list $nmos $pmos] type {nmos pmos} {
        set regions [dict get $island regions]
        set count [expr {[llength $regions] - 1}]
        lassign [dict get $island column] column_bottom column_top
        for {set k 0} {$k <= $count} {incr k} {
            set x [lindex $regions $k]
            set index [expr {$type eq "nmos" ? $k : $count - $k}]
            if {$index % 2} {
                prim::paint_rect m1 [expr {$x - $sd_metal / 2.0}] $column_bottom \
                    [expr {$x + $sd_metal / 2.0}] [expr {$bus_y + $bar / 2.0}]
                lappend drains $x
                continue
            }
            prim::inverter_via_column $x $column_bottom $column_top
            if {$type eq "nmos"} {
                prim::paint_rect m2 [expr {$x - $sd_metal / 2.0}] 0 [expr {$x + $sd_metal / 2.0}] $column_top
            } else {
                prim::paint_rect m2 [expr {$x - $sd_metal / 2.0}] $column_bottom [expr {$x + $sd_metal / 2.0}] $height
            }
        }
    }
    set out_x [lindex $drains 0]
    set drain_bus [list [expr {$out_x - $sd_metal / 2.0}] [expr {$bus_y - $bar / 2.0}] \
        [expr {[lindex $drains end] + $sd_metal / 2.0}] [expr {$bus_y + $bar / 2.0}]]
    prim::paint_rect m1 {*}$drain_bus

    # in under the pmos and out over the first nmos drain, where no source strap runs
    set drawn [dict create]
    if {$pins} {
        dict set drawn in [concat m3 [prim::inverter_stack $in_x $gate_y 1]]
        dict set drawn out [concat m3 [prim::inverter_stack $out_x $bus_y 1]]
    }
    dict set drawn vdd [list m2 0.0 [expr {double([prim::snap [expr {$height - $rail}]])}] $width $height]
    dict set drawn vss [list m2 0.0 0.0 $width $rail]
    if {$labels} {
        set index 1
        foreach net {in out vdd vss} {
            prim::port_label $net {*}[dict get $drawn $net] $index
            incr index
        }
    }

    set snapped {}
    foreach {name box} [list gate_bar $gate_bar drain_bus $drain_bus] {
        dict set snapped $name [lmap value $box {expr {double([prim::snap $value])}}]
    }
    return [dict merge [dict create width $width height $height pins $drawn] $snapped]
}

# one bit of the trim DAC: the steering pair and the inverter of its second gate,
# at the height of the driver row so the logic cells abut in any order
proc prim::trim_switch_draw {sizes labels} {
    set rules [prim::inverter_rules]
    dict with rules {}

    # the row height of the drivers, so the logic cells abut in any order
    set height [dict get [prim::inverter_extent [prim::inverter_parameters [dict get $sizes driver]]] height]
    set rows [prim::inverter_rows $height]
    dict with rows {}

    # steering pair interdigitated ABBA, two fingers a device
    set pair_size [prim::inverter_steering_check [dict get $sizes switch] $height]
    set finger [dict get $pair_size finger]
    set length [dict get $pair_size l]

    # complement inverter on the left, without pins of its own
    set inverter [prim::inverter_draw [prim::inverter_check [dict merge \
        [prim::inverter_parameters [dict get $sizes logic]] [list height $height pins 0 labels 0]]]]
    set left [dict get $inverter width]
    set island_left [expr {$left + $well}]
    set pair [prim::inverter_island nmos $island_left $middle $finger $length 4]
    set width [expr {double([prim::snap [expr {$island_left + [dict get $pair width] + $well}]])}]
    prim::inverter_rails $left $width $height

    # trim gates contacted in the gate row below, trimb gates in the bus row above;
    # each bar continues the inverter's own
    set trim_spans {}
    set trimb_spans {}
    foreach span [dict get $pair gates] net {trim trimb trimb trim} {
        if {$net eq "trim"} {
            lappend trim_spans {*}[prim::inverter_gate_contact $span [dict get $pair bottom] $gate]
        } else {
            lappend trimb_spans {*}[prim::inverter_gate_contact $span [dict get $pair top] $bus]
        }
    }
    prim::paint_rect m1 [lindex [dict get $inverter gate_bar] 0] [expr {$gate - $bar / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$trim_spans] + $overhang}] [expr {$gate + $bar / 2.0}]
    prim::paint_rect m1 [lindex [dict get $inverter drain_bus] 0] [expr {$bus - $bar / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$trimb_spans] + $overhang}] [expr {$bus + $bar / 2.0}]

    # regions: line, d, vdd, d, line; vdd on a strap to its rail, the others on
    # metal2 over the island with a via2 where their pin crosses
    set regions [dict get $pair regions]
    lassign [dict get $pair column] column_bottom column_top
    set line_y [expr {$middle - $finger / 4.0}]
    set d_y [expr {$middle + $finger / 4.0}]
    foreach x $regions net {line d vdd d line} {
        prim::inverter_via_column $x $column_bottom $column_top
        set top [expr {$net eq "vdd" ? $height : $column_top}]
        prim::paint_rect m2 [expr {$x - $sd_metal / 2.0}] $column_bottom [expr {$x + $sd_metal / 2.0}] $top
        if {$net ne "vdd"} {
            set y [set ${net}_y]
            prim::paint_rect via2 [expr {$x - $via / 2.0}] [expr {$y - $via / 2.0}] [expr {$x + $via / 2.0}] [expr {$y + $via / 2.0}]
        }
    }

    # pins
    set pins [dict create]
    set centre [lindex $regions 2]
    dict set pins trim [concat m3 [prim::inverter_stack $centre $gate 1]]
    foreach net {d line} first {1 0} last {3 4} {
        set y [set ${net}_y]
        set box [list [expr {[lindex $regions $first] - $pad / 2.0}] [expr {$y - $pin / 2.0}] \
            [expr {[lindex $regions $last] + $pad / 2.0}] [expr {$y + $pin / 2.0}]]
        prim::paint_rect m3 {*}$box
        dict set pins $net [concat m3 [lmap value $box {expr {double([prim::snap $value])}}]]
    }
    dict set pins vdd [list m2 0.0 [expr {$height - $rail}] $width $height]
    dict set pins vss [list m2 0.0 0.0 $width $rail]
    if {$labels} {
        set index 1
        foreach net {trim d line vdd vss} {
            prim::port_label $net {*}[dict get $pins $net] $index
            incr index
        }
    }
    return [dict create width $width height $height pins $pins]
}
