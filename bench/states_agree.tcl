# usage: tclsh bench/states_agree.tcl STATES_RAW DC_RAW

set here [file dirname [file normalize [info script]]]
source [file join $here states_post.tcl]
source [file join $here dc_post.tcl]

namespace eval states_agree {
    # in %; the two benches differ only by the leakage of the off cascodes, which every state
    # shares, and 0.0002 % is 2 ppm of a unit current
    variable dev_tolerance 0.0002
    variable ratio_tolerance 0.0001

    # a swap of two units shows only if their deviations lie this many tolerances apart
    variable separation_factor 4

    variable units 6
}

# figures of both files by name, which must come from one trim code
proc states_agree::load {states_path dc_path} {
    set states_entries [raw::load $states_path]
    set dc_entries [raw::load $dc_path]
    set figures {}
    foreach {name values} [list \
        states [states_post::figures $states_entries $states_path] \
        dc [dc_post::figures $dc_entries [sequence::load] $dc_path]] {
        set found [dict create]
        foreach {figure format value} $values {
            dict set found $figure $value
        }
        dict set figures $name $found
    }

    # both figures procs have checked the codes
    set states_code [expr {int([dict get $states_entries code])}]
    set dc_code [expr {int([dict get $dc_entries code])}]
    if {$states_code != $dc_code} {
        error "'$states_path' is at trim code $states_code and '$dc_path' at code $dc_code, so their figures cannot be compared"
    }
    return $figures
}

# report lines and the reasons to fail, if any
proc states_agree::judge {states dc} {
    variable dev_tolerance
    variable ratio_tolerance
    variable separation_factor
    variable units

    set lines {}
    set problems {}

    # deviations unit by unit
    set largest {}
    set failing {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        set state_dev [dict get $states dev${unit}_pct]
        set dc_dev [dict get $dc dev${unit}_pct]
        set difference [expr {$state_dev - $dc_dev}]
        lappend lines [format "unit %d: states %.6f %%, dc %.6f %%, difference %+.7f %%" $unit $state_dev $dc_dev $difference]
        if {![llength $largest] || abs($difference) > abs([lindex $largest 1])} {
            set largest [list $unit $difference]
        }
        if {abs($difference) > $dev_tolerance} {
            lappend failing $unit
            lappend problems [format "unit %d deviates %.6f %% in the states file and %.6f %% in the dc file, %.7f %% apart, more than %s %%" \
                $unit $state_dev $dc_dev [expr {abs($difference)}] $dev_tolerance]
        }
    }

    # crossed figures of two failing units
    if {[llength $failing] == 2} {
        lassign $failing first second
        if {abs([dict get $states dev${first}_pct] - [dict get $dc dev${second}_pct]) <= $dev_tolerance
            && abs([dict get $states dev${second}_pct] - [dict get $dc dev${first}_pct]) <= $dev_tolerance} {
            lappend problems "units $first and $second look swapped in the states file"
        }
    }

    set state_ratio [dict get $states ratio_err_pct]
    set dc_ratio [dict get $dc ratio_err_pct]
    set difference [expr {$state_ratio - $dc_ratio}]
    lappend lines [format "ratio_err_pct: states %.6f %%, dc %.6f %%, difference %+.7f %%" $state_ratio $dc_ratio $difference]
    if {abs($difference) > $ratio_tolerance} {
        lappend problems [format "ratio_err_pct is %.6f %% in the states file and %.6f %% in the dc file, %.7f %% apart, more than %s %%" \
            $state_ratio $dc_ratio [expr {abs($difference)}] $ratio_tolerance]
    }
    lassign $largest unit difference
    lappend lines [format "largest difference: %.7f %% at unit %d, allowed %s %%" [expr {abs($difference)}] $unit $dev_tolerance]

    # the two closest units of the states file
    set closest {}
    for {set first 1} {$first < $units} {incr first} {
        for {set second [expr {$first + 1}]} {$second <= $units} {incr second} {
            set separation [expr {abs([dict get $states dev${first}_pct] - [dict get $states dev${second}_pct])}]
            if {![llength $closest] || $separation < [lindex $closest 2]} {
                set closest [list $first $second $separation]
            }
        }
    }
    lassign $closest first second separation
    set needed [expr {$separation_factor * $dev_tolerance}]
    lappend lines [format "smallest separation: %.7f %% between units %d and %d, needed %s %%" $separation $first $second $needed]
    if {$separation < $needed} {
        lappend problems [format "undecided: units %d and %d of the states file lie %.7f %% apart, less than %s x %s %%, so a swap of the two would not be seen" \
            $first $second $separation $separation_factor $dev_tolerance]
    }
    return [list $lines $problems]
}

proc states_agree::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh bench/states_agree.tcl STATES_RAW DC_RAW"
    }
    set figures [states_agree::load {*}$argv]
    return [states_agree::judge [dict get $figures states] [dict get $figures dc]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {states_agree::main $argv} result]} {
        puts stderr "states_agree: $result"
        exit 1
    }
    lassign $result lines problems
    foreach line $lines {
        puts $line
    }
    foreach problem $problems {
        puts stderr "states_agree: $problem"
    }
    if {[llength $problems]} {
        exit 1
    }
    puts "states and dc agree"
    exit 0
}
