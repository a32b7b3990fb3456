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

# every device of the bank with the operating point that describes it
proc estimate::devices {sizes} {
    set stack [dict get $sizes stack]
    set unit [dict get $sizes trim_unit]
    set switch [dict get $sizes switch]
    set driver [dict get $sizes driver]
    set per_unit [dict get $sizes stacks_per_unit]
    set reference [dict get $sizes stacks_reference]
    set units [dict get $sizes units]
    set w [dict get $stack w]
    set bits [dict get $sizes trim_bits]
    set trim_units [expr {(1 << $bits) - 1}]
    set pair "[dict get $unit series] x [dict get $unit w]/[dict get $unit l]"

    set m1_fingers [expr {$per_unit * [dict get $stack fingers]}]
    set cascode_fingers [expr {$per_unit * [dict get $stack cascode_fingers]}]
    set reference_fingers [expr {$reference * [dict get $stack fingers]}]
    set reference_cascode [expr {$reference * [dict get $stack cascode_fingers]}]

    set list {}
    lappend list [dict create key m1 label "unit mirror M1" type pmos \
        instances "$units x $m1_fingers x $w" w [expr {$m1_fingers * $w}] l [dict get $stack l] \
        sigma [dict create type pmos w $w l [dict get $stack l] count $m1_fingers]]
    lappend list [dict create key cascode label "unit cascode" type pmos \
        instances "$units x 2 x $cascode_fingers x $w" w [expr {$cascode_fingers * $w}] l [dict get $stack lc] sigma {}]
    lappend list [dict create key m1_reference label "reference M1" type pmos \
        instances "$reference_fingers x $w" w [expr {$reference_fingers * $w}] l [dict get $stack l] \
        sigma [dict create type pmos w $w l [dict get $stack l] count $reference_fingers]]
    lappend list [dict create key cascode_reference label "reference cascode" type pmos \
        instances "2 x $reference_cascode x $w" w [expr {$reference_cascode * $w}] l [dict get $stack lc] sigma {}]
    lappend list [dict create key input label "input diode" type nmos \
        instances "[dict get $sizes input_units] x $pair" w [dict get $unit w] l [dict get $unit l] \
        sigma [dict create type nmos w [dict get $unit w] l [dict get $unit l] \
            count [expr {[dict get $unit series] * [dict get $sizes input_units]}]]]
    lappend list [dict create key sink label "main sink" type nmos \
        instances "[dict get $sizes sink_units] x $pair" w [dict get $unit w] l [dict get $unit l] \
        sigma [dict create type nmos w [dict get $unit w] l [dict get $unit l] \
            count [expr {[dict get $unit series] * [dict get $sizes sink_units]}]]]
    lappend list [dict create key trim label "trim unit" type nmos \
        instances "$trim_units x $pair" w [dict get $unit w] l [dict get $unit l] \
        sigma [dict create type nmos w [dict get $unit w] l [dict get $unit l] count [dict get $unit series]]]
    lappend list [dict create key switch label "steering switch" type nmos \
        instances "[expr {2 * $bits}]" w [dict get $switch w] l [dict get $switch l] sigma {}]
    lappend list [dict create key driver_nmos label "driver pull-down" type nmos \
        instances "[expr {2 * $units}]" w [dict get $driver nmos w] l [dict get $driver nmos l] sigma {}]
    lappend list [dict create key driver_pmos label "driver pull-up" type pmos \
        instances "[expr {2 * $units}]" w [dict get $driver pmos w] l [dict get $driver pmos l] sigma {}]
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
        driver_nmos - driver_pmos {
            set type [string range $key 7 end]
            set l [dict get $sizes driver $type l]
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
    set columns [expr {max(1, int(ceil(sqrt($count * $height / double($width)))))}]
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

proc estimate::device_count {sizes} {
    set stack [dict get $sizes stack]
    set unit [dict get $sizes trim_unit]
    set per_stack [expr {[dict get $stack fingers] + [dict get $stack cascodes] * [dict get $stack cascode_fingers]}]
    set stacks [dict get [budget::plan $sizes] stacks]
    set extent [prim::unit_cell_extent $stack]
    lassign [estimate::grid $stacks [dict get $extent width] [dict get $extent height]] columns rows
    set pmos_spare [expr {($columns * $rows - $stacks) * $per_stack}]
    set pmos_ring [expr {2 * ($columns + $rows) + 4}]

    set trim_units [expr {(1 << [dict get $sizes trim_bits]) - 1}]
    set nmos_units [expr {[dict get $sizes input_units] + [dict get $sizes sink_units] + $trim_units}]
    lassign [estimate::trim_cell $sizes] width height
    lassign [estimate::grid $nmos_units $width $height] columns rows
    set series [dict get $unit series]
    set nmos_spare [expr {($columns * $rows - $nmos_units) * $series}]
    set nmos_ring [expr {(2 * ($columns + $rows) + 4) * $series}]

    set count [dict create \
        "pmos stacks" [expr {$stacks * $per_stack}] \
        "pmos dummies" [expr {$pmos_spare + $pmos_ring}] \
        "nmos units" [expr {$nmos_units * $series}] \
        "nmos dummies" [expr {$nmos_spare + $nmos_ring}] \
        "steering switches" [expr {2 * [dict get $sizes trim_bits]}] \
        "drivers" [expr {4 * [dict get $sizes units]}]]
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
    set stacks [dict get [budget::plan $sizes] stacks]
    set extent [prim::unit_cell_extent $stack]
    set width [dict get $extent width]
    set height [dict get $extent height]
    lassign [estimate::grid $stacks $width $height] columns rows

    # the dummy ring is one finger deep on every side
    set finger [expr {[dict get $stack l] + 2 * [dict get $pitches region]}]
    set ring [dict get $pitches ring]
    set pmos [expr {($columns * $width + 2 * ($finger + $ring)) * ($rows * $height + 2 * ($finger + $ring))}]

    set trim_units [expr {(1 << [dict get $sizes trim_bits]) - 1}]
    set nmos_units [expr {[dict get $sizes input_units] + [dict get $sizes sink_units] + $trim_units}]
    lassign [estimate::trim_cell $sizes] cell_width cell_height
    lassign [estimate::grid $nmos_units $cell_width $cell_height] columns rows
    set nmos [expr {(($columns + 2) * $cell_width + 2 * $ring) * (($rows + 2) * $cell_height + 2 * $ring)}]

    set switch [dict get $sizes switch]
    set row [dict get $pitches driver_row]
    set switches [expr {2 * [dict get $sizes trim_bits] * ([dict get $switch w] + $row) * ([dict get $switch l] + $row)}]
    set drivers 0.0
    foreach type {nmos pmos} {
        set size [dict get $sizes driver $type]
        set drivers [expr {$drivers + 2 * [dict get $sizes units] * ([dict get $size w] + $row) * ([dict get $size l] + $row)}]
    }

    set area [dict create \
        "stack ([format %.2f $width] x [format %.2f $height])" [expr {$width * $height}] \
        "pmos array and ring" $pmos \
        "nmos array and ring" $nmos \
        "steering switches" $switches \
        "drivers" $drivers]
    dict set area total [expr {$pmos + $nmos + $switches + $drivers}]
    return $area
}
