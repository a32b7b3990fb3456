namespace eval area {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Magic's GDS output for this kit grows pSD 0.03 um around every p+ tap (pSD.c), so the
    # implant of the nmos array's ptap ring reaches past the ring that the generators draw
    variable psd_margin 0.03
}

source [file join $area::root lib bank.tcl]
source [file join $area::root lib inverter.tcl]

proc area::fail {reason} {
    return -code error -errorcode {AREA FAIL} $reason
}

proc area::require_number {value what} {
    if {![string is double -strict $value]} {
        fail "$what '$value' is not a number"
    }
    return $value
}

proc area::box_area {box} {
    lassign $box llx lly urx ury
    return [expr {($urx - $llx) * ($ury - $lly)}]
}

proc area::shift {box dx dy} {
    lassign $box llx lly urx ury
    return [list [expr {$llx + $dx}] [expr {$lly + $dy}] [expr {$urx + $dx}] [expr {$ury + $dy}]]
}

proc area::grow {box margin} {
    lassign $box llx lly urx ury
    return [list [expr {$llx - $margin}] [expr {$lly - $margin}] [expr {$urx + $margin}] [expr {$ury + $margin}]]
}

proc area::union {boxes} {
    if {![llength $boxes]} {
        fail "no box to join"
    }
    lassign [lindex $boxes 0] left bottom right top
    foreach box [lrange $boxes 1 end] {
        lassign $box llx lly urx ury
        set left [expr {min($left, $llx)}]
        set bottom [expr {min($bottom, $lly)}]
        set right [expr {max($right, $urx)}]
        set top [expr {max($top, $ury)}]
    }
    return [list $left $bottom $right $top]
}

# the sizes dict that a sizes file sets
proc area::load_sizes {sizes_path} {
    if {![file isfile $sizes_path]} {
        fail "sizes file $sizes_path is missing"
    }
    if {[catch {source $sizes_path} message]} {
        fail "sizes file $sizes_path: $message"
    }
    if {![info exists sizes]} {
        fail "sizes file $sizes_path sets no sizes"
    }
    return $sizes
}

# areas of one mirror array from its checked parameters and plan, with the hole's lower
# left corner at the origin; the outline repeats the one prim::mirror_array_draw returns
proc area::array_rows {parameters plan} {
    set rules [prim::mirror_array_rules]
    foreach key {grid rows columns width height stack_height finger_height} {
        if {![dict exists $plan $key]} {
            fail "the array plan has no $key"
        }
    }
    foreach key {rows columns} {
        set value [dict get $plan $key]
        if {![string is integer -strict $value] || $value < 1} {
            fail "the plan's $key '$value' is not a positive integer"
        }
    }
    foreach key {width height stack_height finger_height} {
        require_number [dict get $plan $key] "the plan's $key"
    }
    set pitch [require_number [dict get $parameters pitch] "the array pitch"]
    dict with plan {}

    if {[llength $grid] != $rows} {
        fail "the plan's grid has [llength $grid] rows, not $rows"
    }
    set active 0
    set empty 0
    foreach line $grid {
        if {[llength $line] != $columns + 2} {
            fail "a grid row of the plan has [llength $line] positions, not [expr {$columns + 2}]"
        }
        foreach device $line {
            if {$device eq "-"} {
                incr empty
            } else {
                incr active
            }
        }
    }
    if {abs($width - ($columns + 2) * $pitch) > 1e-6} {
        fail "the plan is $width um wide, and [expr {$columns + 2}] columns of $pitch um make [expr {($columns + 2) * $pitch}] um"
    }
    if {abs($height - 2 * $finger_height - $rows * $stack_height) > 1e-6} {
        fail "the plan is $height um high, and its rows and finger rows make [expr {2 * $finger_height + $rows * $stack_height}] um"
    }
    set spares [expr {$empty - 2 * $rows}]

    # ring, Metal5 bars of the wide nets and spine exits below, rail bar above
    set ring [expr {[dict get $rules ring_clear] + [dict get $rules ring_width]}]
    set outer [list [expr {-$ring}] [expr {-$ring}] [expr {$width + $ring}] [expr {$height + $ring}]]
    set bars [llength [dict get $parameters wide]]
    set bottom [expr {-$ring - $bars * ([dict get $rules bar] + [dict get $rules bar_space]) - [dict get $rules exit]}]
    set bar [dict get $rules [expr {[dict get $parameters mesh] eq "top" ? "top_bar" : "edge_bar"}]]
    set top [expr {$height + $ring + [dict get $rules top_bar_gap] + $bar}]
    set box [list [lindex $outer 0] $bottom [lindex $outer 2] $top]

    set stack [expr {$pitch * $stack_height}]
    set items [list \
        [list "active cells" $active [expr {$active * $stack}]] \
        [list "dummy cells and spares" "[expr {2 * $rows}]+$spares" [expr {$empty * $stack}]] \
        [list "dummy finger rows" 2 [expr {2 * $finger_height * $width}]] \
        [list "guard ring and clearance" "" [expr {[box_area $outer] - $width * $height}]] \
        [list "wiring outside the ring" "" [expr {[box_area $box] - [box_area $outer]}]]]
    return [dict create type [dict get $parameters cell type] box $box outer $outer items $items]
}

# widths and height of the row's cells from prim::inverter_extent. The switch width repeats the
# sum in prim::trim_switch_draw, which paints while it measures. No Magic run is made for the
# drawn pins, because they only set the row's x place in prim::bank_place, and every place it
# can try keeps the row inside the arrays' span, which area::breakdown checks
proc area::logic_cells {sizes} {
    set rules [prim::inverter_rules]
    set driver [prim::inverter_extent [prim::inverter_parameters [dict get $sizes driver]]]
    set height [dict get $driver height]

    set pair [prim::inverter_steering_check [dict get $sizes switch] $height]
    set logic [prim::inverter_extent [dict merge [prim::inverter_parameters [dict get $sizes logic]] \
        [list height $height pins 0 labels 0]]]
    set well [dict get $rules well]
    # steering pair of four fingers
    set pair_width [expr {5 * [dict get $rules sd] + 4 * [dict get $pair l]}]
    set switch_width [expr {double([prim::snap [expr {[dict get $logic width] + $well + $pair_width + $well}]])}]

    return [dict create \
        driver [dict create width [dict get $driver width] height $height count [expr {2 * [dict get $sizes units]}]] \
        switch [dict create width $switch_width height $height count [dict get $sizes trim_bits]]]
}

# the bank's blocks in bank coordinates, placed as prim::bank_place places them
proc area::floor {sizes} {
    set rules [prim::bank_rules]
    set units [array_rows {*}[plan_of [prim::bank_unit_array $sizes]]]
    set mirror [array_rows {*}[plan_of [prim::bank_nmos_array $sizes]]]
    set cells [logic_cells $sizes]

    set mirror_x [expr {[lindex [dict get $units box] 2] + [dict get $rules mirror_gap] - [lindex [dict get $mirror box] 0]}]
    dict set mirror box [shift [dict get $mirror box] $mirror_x 0]
    dict set mirror outer [shift [dict get $mirror outer] $mirror_x 0]

    # ga and gb of every unit, line, vss and one track a trim bit
    set tracks [expr {2 * [dict get $sizes units] + 2 + [dict get $sizes trim_bits]}]
    set channel_top [expr {[lindex [dict get $units box] 1] - [dict get $rules channel_gap]}]
    set row_top [expr {$channel_top - $tracks * [dict get $rules track_pitch] - [dict get $rules row_gap]}]
    set row_height [dict get $cells driver height]
    if {abs([dict get $cells switch height] - $row_height) > 1e-6} {
        fail "the trim switch is [dict get $cells switch height] um high and the driver $row_height um"
    }
    set row_bottom [expr {$row_top - $row_height}]
    set row_width 0.0
    foreach kind {driver switch} {
        set row_width [expr {$row_width + [dict get $cells $kind count] * [dict get $cells $kind width]}]
    }

    # the x span that the row and its rail ends may take over every place that bank_place tries
    set reach [dict get $rules rail_reach]
    set first [dict get $rules row_start]
    set last [expr {$first + ([dict get $rules row_tries] - 1) * [dict get $rules row_step]}]
    set row_span [list [expr {$first - $reach}] [expr {$last + $row_width + $reach}]]

    return [dict create units $units mirror $mirror cells $cells tracks $tracks channel_top $channel_top \
        row [list $row_bottom $row_top] row_span $row_span port_y [expr {$row_bottom - [dict get $rules port_drop]}]]
}

proc area::plan_of {parameters} {
    set checked [prim::mirror_array_check $parameters]
    return [list $checked [prim::mirror_array_plan $checked]]
}

# rows of {block item count um2} that fill the bounding box, and the boxes
proc area::breakdown {floor} {
    variable psd_margin
    set units [dict get $floor units]
    set mirror [dict get $floor mirror]
    set cells [dict get $floor cells]
    lassign [dict get $floor row] row_bottom row_top
    lassign [dict get $floor row_span] span_left span_right
    set port_y [dict get $floor port_y]
    set unit_box [dict get $units box]
    set mirror_box [dict get $mirror box]

    # bands from the top: both arrays, the channel, the row, the ports
    set band [union [list $unit_box $mirror_box]]
    lassign $band left array_bottom right top
    if {[lindex $mirror_box 1] < [dict get $floor channel_top] - 1e-9} {
        fail "the nmos array reaches down to [lindex $mirror_box 1] um, into the channel below [dict get $floor channel_top] um"
    }
    if {$span_left < $left - 1e-9 || $span_right > $right + 1e-9} {
        fail "the row may reach from $span_left to $span_right um, beyond the arrays' span of $left to $right um"
    }
    if {!($port_y < $row_bottom && $row_bottom < $row_top && $row_top < $array_bottom)} {
        fail "the ports at $port_y um, the row from $row_bottom to $row_top um and the arrays from $array_bottom um are out of order"
    }
    set width [expr {$right - $left}]
    set drawn [list $left $port_y $right $top]

    # the n-well of an ntap ring and the pSD of a ptap ring reach past the ring
    set grown [list $drawn]
    foreach array [list $units $mirror] {
        set margin [expr {[dict get $array type] eq "pmos" ? [dict get [prim::mirror_array_rules] well_tap] : $psd_margin}]
        lappend grown [grow [dict get $array outer] $margin]
    }
    set outline [union $grown]

    set rows {}
    foreach block {"pmos array" "nmos array"} array [list $units $mirror] {
        foreach item [dict get $array items] {
            lappend rows [list $block {*}$item]
        }
    }
    set row_band [expr {$width * ($row_top - $row_bottom)}]
    set logic 0.0
    foreach kind {driver switch} item {drivers "trim switches"} {
        set count [dict get $cells $kind count]
        set cell_area [expr {$count * [dict get $cells $kind width] * [dict get $cells $kind height]}]
        lappend rows [list "logic row" $item $count $cell_area]
        set logic [expr {$logic + $cell_area}]
    }
    lappend rows [list "logic row" "beside the cells" "" [expr {$row_band - $logic}]]
    lappend rows [list "channel" "tracks and gaps" [dict get $floor tracks] [expr {$width * ($array_bottom - $row_top)}]]
    lappend rows [list "ports" "wires below the row" "" [expr {$width * ($row_bottom - $port_y)}]]
    lappend rows [list "space" "between and around the arrays" "" \
        [expr {[box_area $band] - [box_area $unit_box] - [box_area $mirror_box]}]]
    lappend rows [list "margins" "well and implant past the rings" "" [expr {[box_area $outline] - [box_area $drawn]}]]

    set total [box_area $outline]
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [lindex $row 3]}]
    }
    if {abs($sum - $total) > 1e-6} {
        fail "the rows add up to $sum um2, and the bounding box holds $total um2"
    }
    return [dict create rows $rows total $total outline $outline drawn $drawn]
}

proc area::table {result} {
    set total [dict get $result total]
    set lines [list [format "%-11s %-31s %6s %11s %7s" block item count um2 %]]
    foreach row [dict get $result rows] {
        lassign $row block item count value
        lappend lines [format "%-11s %-31s %6s %11.2f %7.2f" $block $item $count $value [expr {100.0 * $value / $total}]]
    }
    lappend lines [format "%-11s %-31s %6s %11.2f %7.2f" total "bounding box" "" $total 100.0]
    foreach name {outline drawn} what {"bounding box" "drawn outline"} {
        lassign [dict get $result $name] llx lly urx ury
        lappend lines [format "%s x %.3f to %.3f um, y %.3f to %.3f um" $what $llx $urx $lly $ury]
    }
    return [join $lines \n]
}

proc area::main {arguments} {
    variable root
    set sizes_path [file join $root sizing sizes.tcl]
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-sizes"} {
        set sizes_path [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        puts stderr "usage: tclsh check/area.tcl ?-sizes FILE?"
        return 2
    }
    if {[catch {table [breakdown [floor [load_sizes $sizes_path]]]} message]} {
        puts stderr "area fail: $message"
        return 1
    }
    puts $message
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [area::main $::argv]
}
