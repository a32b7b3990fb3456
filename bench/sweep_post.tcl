# usage: tclsh bench/sweep_post.tcl ?-raw FILE?
# the knee sweep knee.txt is read from the folder of the raw file

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]

namespace eval sweep_post {
    variable units 6
    variable low_voltage 0.055
    variable fall 1e-3
}

# lowest voltage above the low compliance point at which the current is down by the fall
proc sweep_post::knee {rows low path} {
    variable low_voltage
    variable fall
    if {[llength $rows] < 3} {
        error "'$path' holds [llength $rows] sweep points, fewer than 3"
    }
    set rows [lsort -real -index 0 $rows]
    set previous ""
    foreach row $rows {
        if {$previous ne "" && [lindex $row 0] == [lindex $previous 0]} {
            error "'$path' holds the voltage [lindex $row 0] twice"
        }
        set previous $row
    }
    if {[lindex $rows 0 0] > $low_voltage || [lindex $rows end 0] <= $low_voltage} {
        error "'$path' runs from [lindex $rows 0 0] V to [lindex $rows end 0] V and does not cover $low_voltage V"
    }
    set threshold [expr {$low * (1 - $fall)}]

    # start at the low compliance point itself, interpolated
    set index 0
    while {[lindex $rows $index+1 0] <= $low_voltage} {
        incr index
    }
    lassign [lindex $rows $index] voltage_a current_a
    lassign [lindex $rows $index+1] voltage_b current_b
    set current [expr {$current_a + ($current_b - $current_a) * ($low_voltage - $voltage_a) / ($voltage_b - $voltage_a)}]
    # a sweep that disagrees with its own point at 55.0 mV has no knee to give
    if {$current < $threshold} {
        error [format "'%s' is %.6g A at %.1f mV, already 0.1 %% below the point's %.6g A" \
            $path $current [expr {$low_voltage * 1e3}] $low]
    }

    set points [list [list $low_voltage $current]]
    lappend points {*}[lrange $rows $index+1 end]
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points $k] voltage_b current_b
        if {$current_b < $threshold} {
            lassign [lindex $points $k-1] voltage_a current_a
            return [expr {$voltage_a + ($voltage_b - $voltage_a) * ($current_a - $threshold) / ($current_a - $current_b)}]
        }
    }
    error [format "'%s' never falls 0.1 %% below %.6g A up to %g V" $path $low [lindex $rows end 0]]
}

proc sweep_post::figures {entries path} {
    variable units
    set names {knee_unit}
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend names low_$unit high_$unit
    }
    raw::exactly $entries $names $path

    set figures {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        set low [raw::positive $entries low_$unit]
        set high [raw::positive $entries high_$unit]
        lappend figures delta_pct %.6f [expr {($high / $low - 1) * 100}]
    }

    # one coarse sweep, of the unit the deck names
    set unit [raw::whole $entries knee_unit 1 $units]
    set table [file join [file dirname $path] knee.txt]
    set knee [sweep_post::knee [raw::table $table] [dict get $entries low_$unit] $table]
    lappend figures knee_mv %.3f [expr {$knee * 1e3}]
    return $figures
}

proc sweep_post::main {argv} {
    set path [dict get [raw::options $argv {} sweep.txt] -raw]
    return [sweep_post::figures [raw::load $path] $path]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    raw::run sweep_post [list sweep_post::main $argv]
}
