# usage: tclsh bench/states_post.tcl ?-raw FILE?

set here [file dirname [file normalize [info script]]]
source [file join $here dc_post.tcl]

namespace eval states_post {
    variable units 6
    variable codes 64
}

proc states_post::names {states units} {
    set names {v_vdd code states v_xref v_line v_iref v_sink}
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend names v_x$unit
    }
    for {set state 1} {$state <= $states} {incr state} {
        lappend names unit_$state cold_$state hot_$state vcold_$state vhot_$state
    }
    return $names
}

# the deck records the cold unit of every state, so the figures need no sequence list
proc states_post::figures {entries path} {
    variable units
    variable codes

    if {![dict exists $entries states]} {
        error "'$path' has no entry states"
    }
    set states [raw::whole $entries states 1 1000]
    raw::exactly $entries [states_post::names $states $units] $path
    raw::whole $entries code 0 [expr {$codes - 1}]

    # cold currents by unit
    set cold_sum 0.0
    set hot_sum 0.0
    set found [dict create]
    for {set state 1} {$state <= $states} {incr state} {
        set unit [raw::whole $entries unit_$state 1 $units]
        set current [raw::positive $entries cold_$state]
        dict lappend found $unit $current
        set cold_sum [expr {$cold_sum + $current}]
        set hot_sum [expr {$hot_sum + [raw::positive $entries hot_$state]}]
    }
    set missing {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        if {![dict exists $found $unit]} {
            lappend missing $unit
        }
    }
    if {[llength $missing] == 1} {
        error "unit $missing is never cold in the states of '$path', so it has no figure"
    }
    if {[llength $missing]} {
        set listed "[join [lrange $missing 0 end-1] {, }] and [lindex $missing end]"
        error "units $listed are never cold in the states of '$path', so they have no figures"
    }

    # a unit cold in several states counts with its mean
    set cold [dict create]
    for {set unit 1} {$unit <= $units} {incr unit} {
        set currents [dict get $found $unit]
        dict set cold $unit [expr {[tcl::mathop::+ {*}$currents] / [llength $currents]}]
    }

    set figures [list \
        ic_ma %.6f [expr {$cold_sum / $states * 1e3}] \
        ih_ma %.6f [expr {$hot_sum / $states * 1e3}] \
        ratio_err_pct %.6f [ratio::error_pct [expr {$hot_sum / $cold_sum}] [ratio::nominal $cold]]]
    lappend figures {*}[dc_post::deviations $cold]
    lappend figures {*}[dc_post::node_figures $entries]
    return $figures
}

proc states_post::main {argv} {
    set options [raw::options $argv {} states.txt]
    set path [dict get $options -raw]
    return [states_post::figures [raw::load $path] $path]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    raw::run states_post [list states_post::main $argv]
}
