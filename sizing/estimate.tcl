source [file join [file dirname [file dirname [file normalize [info script]]]] lib unit_cell.tcl]
if {[info commands budget::plan] eq ""} {
    source [file join [file dirname [file normalize [info script]]] budget.tcl]
}

namespace eval estimate {
    # pitches of an nmos trim unit column and of the rings, in um
    variable pitches {
        region 0.60
        gate_end 0.60
        ring 2.0
        driver_row 1.20
    }
}

# sizes in um as the schematic gives them, without trailing zeros
proc estimate::number {value} {
    return [format %g $value]
}

# one device as drawn: W/L, repeated for devices in series
proc estimate::drawn {w l series} {
    set size "[estimate::number $w]/[estimate::number $l]"
    if {$series == 1} {
        return $size
    }
    return "[join [lrepeat $series $size] { + }] in series"
}

# every device role of the bank: the operating point key, the role name, the
# drawing, W and L of one schematic device, and how many such devices there are
proc estimate::devices {sizes} {
    set plan [budget::plan $sizes]
    set stack [dict get $sizes stack]
    set unit [dict get $sizes trim_unit]
    set wide [dict get $sizes wide_finger w]
    set switch [dict get $sizes switch]
    set per_unit [dict get $sizes stacks_per_unit]
    set reference [dict get $sizes stacks_reference]
    set units [dict get $sizes units]
    set cascodes [dict get $stack cascodes]
    set bits [dict get $sizes trim_bits]
    set series [dict get $unit series]
    set w [dict get $stack w]
    set l [dict get $stack l]
    set lc [dict get $stack lc]
    set fingers [dict get $stack fingers]
    set cascode_fingers [dict get $stack cascode_fingers]
    set mirror "$fingers fingers of [estimate::drawn $w $l 1]"
    set cascode "$cascode_fingers fingers of [estimate::drawn $w $lc 1]"
    set unit_w [dict get $unit w]
    set unit_l [dict get $unit l]

    set list {}
    lappend list [dict create key m1 name m1 label "unit mirror M1" type pmos \
        drawn "$units units of $per_unit stacks, $mirror" w [expr {$fingers * $w}] l $l \
        count [expr {$units * $per_unit}] \
        sigma [dict create type pmos w $w l $l count [expr {$per_unit * $fingers}]]]
    lappend list [dict create key cascode name cascode label "unit cascode" type pmos \
        drawn "$units units x $cascodes of $per_unit stacks, $cascode" w [expr {$cascode_fingers * $w}] l $lc \
        count [expr {$units * $cascodes * $per_unit}] sigma {}]
    lappend list [dict create key m1_reference name m1_reference label "reference M1" type pmos \
        drawn "$reference stacks, $mirror" w [expr {$fingers * $w}] l $l count $reference \
        sigma [dict create type pmos w $w l $l count [expr {$reference * $fingers}]]]
    lappend list [dict create key cascode_reference name cascode_reference label "reference cascode" type pmos \
        drawn "$cascodes x $reference stacks, $cascode" w [expr {$cascode_fingers * $w}] l $lc \
        count [expr {$cascodes * $reference}] sigma {}]
    foreach {key name label fingers_key} {
        input input_diode "input diode" input_fingers
        sink main_sink "main sink" sink_fingers
    } {
        set count [dict get $plan $fingers_key]
        lappend list [dict create key $key name $name label $label type [dict get $unit type] \
            drawn "$count fingers of [estimate::drawn $wide $unit_l $series]" w $wide l $unit_l \
            count [expr {$count * $series}] \
            sigma [dict create type [dict get $unit type] w $wide l $unit_l count [expr {$count * $series}]]]
    }
    lappend list [dict create key trim name trim_unit label "trim unit" type [dict get $unit type] \
        drawn "[dict get $plan full_code] instances of [estimate::drawn $unit_w $unit_l $series]" \
        w $unit_w l $unit_l count [expr {[dict get $plan full_code] * $series}] \
        sigma [dict create type [dict get $unit type] w $unit_w l $unit_l count $series]]
    lappend list [dict create key switch name switch label "steering switch" type [dict get $switch type] \
        drawn "[expr {2 * $bits}] of [estimate::drawn [dict get $switch w] [dict get $switch l] 1]" \
        w [dict get $switch w] l [dict get $switch l] count [expr {2 * $bits}] sigma {}]
    foreach {group inverters role} [list driver [expr {2 * $units}] "cascode gate" logic $bits "trim complement"] {
        foreach {type side} {nmos pull-down pmos pull-up} {
            set size [dict get $sizes $group $type]
            lappend list [dict create key ${group}_$type name ${group}_$type label "$group $side" type $type \
                drawn "$inverters $role inverters, [estimate::drawn [dict get $size w] [dict get $size l] 1]" \
                w [dict get $size w] l [dict get $size l] count $inverters sigma {}]
        }
    }
    return $list
}

# operating point of one device at one corner, from the bank's operating point
proc estimate::device_point {sizes tables corner point key} {
    set table [dict get $tables $corner]
    set vdd [dict get $point vdd]
    switch $key {
        m1 - cascode - m1_reference - cascode_reference - input - sink - trim {
            return [dict get $point $key]
        }
        switch {
            set switch [dict get $sizes switch]
            set source [expr {[dict get $point line] - [dict get $point switch_drop]}]
            return [gmid::at_vgs $table nmos [dict get $switch l] $source [dict get $point switch_drop] \
                [expr {$vdd - $source}]]
        }
        driver_nmos - driver_pmos - logic_nmos - logic_pmos {
            lassign [split $key _] group type
            set l [dict get $sizes $group $type l]
            return [gmid::at_vgs $table $type $l 0 [expr {$vdd / 2.0}] $vdd]
        }
    }
    error "estimate: no device '$key'"
}

# cascode gate load and the edges of its inverter, from the saturation current at vdd/2
proc estimate::driver_edges {sizes table vdd point} {
    set stack [dict get $sizes stack]
    set gate_area [expr {[dict get $sizes stacks_per_unit] * [dict get $stack cascode_fingers] \
        * [dict get $stack w] * [dict get $stack lc]}]
    set load [expr {[dict get $point cascode cgg_area] * $gate_area}]
    set edges [dict create load $load]
    foreach {type edge} {nmos fall pmos rise} {
        set l [dict get $sizes driver $type l]
        set drive [expr {[dict get [gmid::at_vgs $table $type $l 0 [expr {$vdd / 2.0}] $vdd] id_w] \
            * [dict get $sizes driver $type w]}]
        dict set edges $edge [expr {$load * $vdd / $drive}]
    }
    return $edges
}

# near-square placement of count cells of width by height, with a ring of one more cell
proc estimate::grid {count width height} {
    set columns [expr {max(1, min($count, int(ceil(sqrt($count * $height / double($width))))))}]
    set rows [expr {int(ceil($count / double($columns)))}]
    return [list $columns $rows]
}

proc estimate::trim_cell {sizes} {
    variable pitches
    set unit [dict get $sizes trim_unit]
    set series [dict get $unit series]
    set width [expr {[dict get $unit w] + [dict get $pitches gate_end]}]
    set height [expr {$series * [dict get $unit l] + ($series + 1) * [dict get $pitches region]}]
    return [list $width $height]
}

# cell of one wide finger of the input diode or main sink, its devices in series
proc estimate::wide_cell {sizes} {
    variable pitches
    set height [lindex [estimate::trim_cell $sizes] 1]
    return [list [expr {[dict get $sizes wide_finger w] + [dict get $pitches gate_end]}] $height]
}

# near-square array of cells with a dummy ring one cell deep: columns, rows and dummy cells
proc estimate::array {count width height} {
    lassign [estimate::grid $count $width $height] columns rows
    set dummies [expr {$columns * $rows - $count + 2 * ($columns + $rows) + 4}]
    return [list $columns $rows $dummies]
}

proc estimate::device_count {sizes} {
    set stack [dict get $sizes stack]
    set unit [dict get $sizes trim_unit]
    set plan [budget::plan $sizes]
    set per_stack [expr {[dict get $stack fingers] + [dict get $stack cascodes] * [dict get $stack cascode_fingers]}]
    set stacks [dict get $plan stacks]
    set extent [prim::unit_cell_extent $stack]
    lassign [estimate::grid $stacks [dict get $extent width] [dict get $extent height]] columns rows
    set pmos_spare [expr {($columns * $rows - $stacks) * $per_stack}]
    set pmos_ring [expr {2 * ($columns + $rows) + 4}]

    set series [dict get $unit series]
    set trim_units [dict get $plan full_code]
    lassign [estimate::trim_cell $sizes] width height
    set trim_dummies [lindex [estimate::array $trim_units $width $height] 2]
    set wide_fingers [expr {[dict get $plan input_fingers] + [dict get $plan sink_fingers]}]
    lassign [estimate::wide_cell $sizes] width height
    set wide_dummies [lindex [estimate::array $wide_fingers $width $height] 2]

    set count [dict create \
        "pmos stacks" [expr {$stacks * $per_stack}] \
        "pmos dummies" [expr {$pmos_spare + $pmos_ring}] \
        "trim units" [expr {$trim_units * $series}] \
        "trim dummies" [expr {$trim_dummies * $series}] \
        "input and sink fingers" [expr {$wide_fingers * $series}] \
        "input and sink dummies" [expr {$wide_dummies * $series}] \
        "steering switches" [expr {2 * [dict get $sizes trim_bits]}] \
        "drivers" [expr {4 * [dict get $sizes units]}] \
        "logic" [expr {2 * [dict get $sizes trim_bits]}]]
    set total 0
    dict for {part value} $count {
        incr total $value
    }
    dict set count total $total
    return $count
}

proc estimate::area {sizes} {
    variable pitches
    set stack [dict get $sizes stack]
    set plan [budget::plan $sizes]
    set stacks [dict get $plan stacks]
    set extent [prim::unit_cell_extent $stack]
    set width [dict get $extent width]
    set height [dict get $extent height]
    lassign [estimate::grid $stacks $width $height] columns rows

    # the dummy ring is one finger deep on every side
    set finger [expr {[dict get $stack l] + 2 * [dict get $pitches region]}]
    set ring [dict get $pitches ring]
    set pmos [expr {($columns * $width + 2 * ($finger + $ring)) * ($rows * $height + 2 * ($finger + $ring))}]

    # the trim dac and the input diode with the main sink are separate arrays, each with its ring
    set nmos 0.0
    foreach count [list [dict get $plan full_code] [expr {[dict get $plan input_fingers] + [dict get $plan sink_fingers]}]] \
        cell [list [estimate::trim_cell $sizes] [estimate::wide_cell $sizes]] {
        lassign $cell cell_width cell_height
        lassign [estimate::grid $count $cell_width $cell_height] columns rows
        set nmos [expr {$nmos + (($columns + 2) * $cell_width + 2 * $ring) * (($rows + 2) * $cell_height + 2 * $ring)}]
    }

    set switch [dict get $sizes switch]
    set row [dict get $pitches driver_row]
    set switches [expr {2 * [dict get $sizes trim_bits] * ([dict get $switch w] + $row) * ([dict get $switch l] + $row)}]
    set inverters {}
    foreach {group count} [list driver [expr {2 * [dict get $sizes units]}] logic [dict get $sizes trim_bits]] {
        set sum 0.0
        foreach type {nmos pmos} {
            set size [dict get $sizes $group $type]
            set sum [expr {$sum + $count * ([dict get $size w] + $row) * ([dict get $size l] + $row)}]
        }
        dict set inverters $group $sum
    }
    set drivers [dict get $inverters driver]
    set logic [dict get $inverters logic]

    set area [dict create \
        "stack ([format %.2f $width] x [format %.2f $height])" [expr {$width * $height}] \
        "pmos array and ring" $pmos \
        "nmos arrays and rings" $nmos \
        "steering switches" $switches \
        "drivers" $drivers \
        "logic" $logic]
    dict set area total [expr {$pmos + $nmos + $switches + $drivers + $logic}]
    return $area
}
