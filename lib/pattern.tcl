namespace eval prim {}

# rows from the top, columns from the left; "-" marks a spare position
proc prim::pattern_size {pattern} {
    if {![llength $pattern]} {
        error "pattern: no rows"
    }
    set columns [llength [lindex $pattern 0]]
    if {!$columns} {
        error "pattern: the first row is empty"
    }
    foreach row $pattern {
        if {[llength $row] != $columns} {
            error "pattern: row '$row' has [llength $row] positions, not $columns"
        }
        foreach name $row {
            if {$name ne "-" && ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
                error "pattern: '$name' is not a device name"
            }
        }
    }
    return [list [llength $pattern] $columns]
}

# count and centroid of every device, in grid steps from the array centre
proc prim::pattern_centroids {pattern} {
    lassign [prim::pattern_size $pattern] rows columns
    set middle_row [expr {($rows - 1) / 2.0}]
    set middle_column [expr {($columns - 1) / 2.0}]
    set sums {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set name [lindex $pattern $row $column]
            if {$name eq "-"} {
                continue
            }
            if {![dict exists $sums $name]} {
                dict set sums $name {0 0 0}
            }
            lassign [dict get $sums $name] count across down
            dict set sums $name [list [incr count] [expr {$across + $column - $middle_column}] \
                [expr {$down + $middle_row - $row}]]
        }
    }
    set centroids {}
    dict for {name sum} $sums {
        lassign $sum count across down
        dict set centroids $name [list $count [expr {double($across) / $count}] [expr {double($down) / $count}]]
    }
    return $centroids
}

# refuses a pattern in which a device's centroid is more than tolerance grid steps off the centre
proc prim::pattern_check {pattern tolerance} {
    if {![string is double -strict $tolerance] || $tolerance < 0} {
        error "pattern: tolerance must be a number of grid steps of at least 0, not '$tolerance'"
    }
    set centroids [prim::pattern_centroids $pattern]
    if {![dict size $centroids]} {
        error "pattern: no device"
    }
    dict for {name centroid} $centroids {
        lassign $centroid count across down
        set offset [expr {hypot($across, $down)}]
        if {$offset > $tolerance + 1e-9} {
            error [format "pattern: the centroid of %s lies %.3f grid steps from the array centre (%+.3f across, %+.3f up), more than %s" \
                $name $offset $across $down $tolerance]
        }
    }
    return $centroids
}

# point-symmetric placement on a grid. Devices in centre take the innermost
# position pairs in the order given, spares the outermost, and the others are
# dealt in raster order over the upper half, each row starting one device
# later than the row above, so that no device keeps to a few columns.
proc prim::common_centroid {counts rows columns {centre {}}} {
    foreach {value what} [list $rows rows $columns columns] {
        if {![string is integer -strict $value] || $value < 1} {
            error "common_centroid: $what must be a positive integer, not '$value'"
        }
    }
    set total 0
    dict for {name count} $counts {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "common_centroid: '$name' is not a device name"
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "common_centroid: the count of $name must be a positive integer, not '$count'"
        }
        incr total $count
    }
    foreach name $centre {
        if {![dict exists $counts $name]} {
            error "common_centroid: centre device '$name' has no count"
        }
    }
    set positions [expr {$rows * $columns}]
    if {$total > $positions} {
        error "common_centroid: $total cells do not fit $rows x $columns positions"
    }

    # one position on the centre maps onto itself when both sides are odd
    set single {}
    if {$rows % 2 && $columns % 2} {
        set single [list [expr {$rows / 2}] [expr {$columns / 2}]]
    }
    set odd {}
    dict for {name count} $counts {
        if {$count % 2} {
            lappend odd $name
        }
    }
    if {($positions - $total) % 2} {
        lappend odd -
    }
    if {[llength $odd] > [llength $single] / 2} {
        error "common_centroid: [join $odd {, }] need the centre position, and a $rows x $columns grid has [expr {[llength $single] ? 1 : 0}]"
    }

    # position pairs about the centre, nearest first
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set mirror [list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
            if {[list $row $column] eq $single || $row * $columns + $column > [lindex $mirror 0] * $columns + [lindex $mirror 1]} {
                continue
            }
            set distance [expr {hypot($row - ($rows - 1) / 2.0, $column - ($columns - 1) / 2.0)}]
            lappend pairs [list $distance $row $column]
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    set grid [lrepeat $rows [lrepeat $columns {}]]
    if {[llength $single]} {
        lset grid {*}$single [lindex $odd 0]
    }
    set left $counts
    foreach name [dict keys $left] {
        dict set left $name [expr {[dict get $left $name] / 2}]
    }
    set spare_pairs [expr {($positions - $total) / 2}]

    foreach name $centre {
        while {[dict get $left $name]} {
            set pairs [lassign $pairs pair]
            lset grid [lindex $pair 1] [lindex $pair 2] $name
            dict incr left $name -1
        }
    }
    for {set k 0} {$k < $spare_pairs} {incr k} {
        set pair [lindex $pairs end]
        set pairs [lrange $pairs 0 end-1]
        lset grid [lindex $pair 1] [lindex $pair 2] -
    }

    set dealt [lsort -integer -index 1 [lsort -integer -index 2 $pairs]]
    set names [dict keys $counts]
    foreach name $centre {
        set names [lsearch -all -inline -not -exact $names $name]
    }
    set start -1
    set current_row -1
    foreach pair $dealt {
        lassign $pair distance row column
        if {$row != $current_row} {
            set current_row $row
            set next [incr start]
        }
        for {set tries 0} {$tries < [llength $names]} {incr tries} {
            set name [lindex $names [expr {$next % [llength $names]}]]
            incr next
            if {[dict get $left $name]} {
                break
            }
        }
        lset grid $row $column $name
        dict incr left $name -1
    }

    # mirror the upper half onto the lower one
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set name [lindex $grid $row $column]
            if {$name ne ""} {
                lset grid [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}] $name
            }
        }
    }
    return $grid
}
