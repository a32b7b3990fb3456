namespace eval ratio {}

proc ratio::check_current {value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "ratio: current '$value' is not a positive number"
    }
}

proc ratio::check_units {hot cold} {
    foreach {name currents} [list hot $hot cold $cold] {
        if {[catch {dict size $currents} count]} {
            error "ratio: the $name currents are not a dictionary of units"
        }
        if {$count < 2} {
            error "ratio: need two units or more, not $count $name"
        }
        dict for {unit current} $currents {
            check_current $current
        }
    }
    set hot_units [lsort [dict keys $hot]]
    set cold_units [lsort [dict keys $cold]]
    if {$hot_units ne $cold_units} {
        error "ratio: hot units {$hot_units} differ from cold units {$cold_units}"
    }
}

# hot and cold summed over every state of the sequence; a unit whose cascode is off still leaks
# into that output, and the optional leak dicts give that current for each unit
proc ratio::averaged {sequence hot cold {hot_leak {}} {cold_leak {}}} {
    check_units $hot $cold
    set leaks {}
    foreach {name leak} [list hot $hot_leak cold $cold_leak] {
        if {$leak eq ""} {
            set leak [dict create]
            foreach unit [dict keys $hot] {
                dict set leak $unit 0.0
            }
        } else {
            if {[catch {dict keys $leak} units] || [lsort $units] ne [lsort [dict keys $hot]]} {
                error "ratio: the $name leakage does not name the units of the currents"
            }
            dict for {unit current} $leak {
                if {![string is double -strict $current]} {
                    error "ratio: leakage '$current' is not a number"
                }
            }
        }
        lappend leaks $leak
    }
    lassign $leaks hot_leak cold_leak
    if {[catch {llength $sequence} count]} {
        error "ratio: the sequence is not a list"
    }
    if {$count == 0} {
        error "ratio: the sequence is empty"
    }
    set hot_sum 0.0
    set cold_sum 0.0
    foreach cold_unit $sequence {
        if {![dict exists $cold $cold_unit]} {
            error "ratio: state unit '$cold_unit' has no current"
        }
        dict for {unit current} $hot {
            if {$unit ne $cold_unit} {
                set hot_sum [expr {$hot_sum + $current}]
                set cold_sum [expr {$cold_sum + [dict get $cold_leak $unit]}]
            }
        }
        set hot_sum [expr {$hot_sum + [dict get $hot_leak $cold_unit]}]
        set cold_sum [expr {$cold_sum + [dict get $cold $cold_unit]}]
    }
    return [expr {$hot_sum / $cold_sum}]
}

proc ratio::nominal {hot} {
    if {[catch {dict size $hot} count]} {
        error "ratio: the hot currents are not a dictionary of units"
    }
    if {$count < 2} {
        error "ratio: need two units or more, not $count"
    }
    return [expr {$count - 1}]
}

proc ratio::error_pct {ratio nominal} {
    foreach value [list $ratio $nominal] {
        if {![string is double -strict $value] || $value <= 0} {
            error "ratio: '$value' is not a positive ratio"
        }
    }
    return [expr {($ratio / double($nominal) - 1) * 100}]
}

proc ratio::agreement_ppm {measured recomputed} {
    foreach value [list $measured $recomputed] {
        if {![string is double -strict $value] || $value <= 0} {
            error "ratio: '$value' is not a positive ratio"
        }
    }
    return [expr {abs($recomputed / $measured - 1) * 1e6}]
}
