# usage: tclsh bench/dc_post.tcl ?-raw FILE? ?-sequence FILE?

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here ratio.tcl]
source [file join $here sequence.tcl]

namespace eval dc_post {
    variable units 6
    variable codes 64
}

proc dc_post::names {states units} {
    set names {v_vdd code states v_hold_cold v_hold_hot v_xref v_line v_iref v_sink
        allhot_hot allhot_cold allcold_hot allcold_cold}
    for {set state 1} {$state <= $states} {incr state} {
        lappend names unit_$state cold_$state hot_$state vcold_$state vhot_$state
    }
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend names alone_$unit others_$unit v_x$unit
    }
    return $names
}

proc dc_post::figures {entries sequence path} {
    variable units
    variable codes

    # units from the units-alone points
    set found [lsort -integer [lmap name [dict keys $entries] {
        if {![regexp {^alone_([0-9]+)$} $name -> unit]} continue
        scan $unit %d
    }]]
    set wanted {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend wanted $unit
    }
    if {$found ne $wanted} {
        error "'$path' holds units-alone points of units {$found}, not {$wanted}"
    }

    if {![dict exists $entries states]} {
        error "'$path' has no entry states"
    }
    set states [raw::whole $entries states 1 1000]
    raw::exactly $entries [dc_post::names $states $units] $path
    raw::whole $entries code 0 [expr {$codes - 1}]

    # states of the deck
    set cold_sum 0.0
    set hot_sum 0.0
    for {set state 1} {$state <= $states} {incr state} {
        raw::whole $entries unit_$state 1 $units
        set cold_sum [expr {$cold_sum + [raw::positive $entries cold_$state]}]
        set hot_sum [expr {$hot_sum + [raw::positive $entries hot_$state]}]
    }

    # off cascodes leak into their output; with every unit on one output the other carries
    # only that leakage, shared evenly over the units
    set leak_hot [expr {[dict get $entries allcold_hot] / $units}]
    set leak_cold [expr {[dict get $entries allhot_cold] / $units}]

    # unit currents at the cold and hot voltages, less the leakage of the off units
    set total 0.0
    for {set unit 1} {$unit <= $units} {incr unit} {
        set total [expr {$total + [raw::positive $entries others_$unit]}]
    }
    set cold {}
    set hot {}
    set hot_leaks {}
    set cold_leaks {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        set current [expr {($total - $units * $leak_cold) / ($units - 1) - ([dict get $entries others_$unit] - $leak_cold)}]
        if {$current <= 0} {
            error [format "unit %d has %.6g A at the cold voltage, where a positive current is needed" $unit $current]
        }
        dict set cold $unit $current
        set current [expr {[raw::positive $entries alone_$unit] - ($units - 1) * $leak_hot}]
        if {$current <= 0} {
            error [format "unit %d has %.6g A at the hot voltage, where a positive current is needed" $unit $current]
        }
        dict set hot $unit $current
        dict set hot_leaks $unit $leak_hot
        dict set cold_leaks $unit $leak_cold
    }

    set measured [expr {$hot_sum / $cold_sum}]
    set recomputed [ratio::averaged $sequence $hot $cold $hot_leaks $cold_leaks]
    set figures [list \
        ic_ma %.6f [expr {$cold_sum / $states * 1e3}] \
        ih_ma %.6f [expr {$hot_sum / $states * 1e3}] \
        ratio_err_pct %.6f [ratio::error_pct $measured [ratio::nominal $hot]] \
        ratio_agree_ppm %.3f [ratio::agreement_ppm $measured $recomputed] \
        leak_hot_na %.4f [expr {$leak_hot * 1e9}] \
        leak_cold_na %.4f [expr {$leak_cold * 1e9}]]

    lappend figures {*}[dc_post::deviations $cold]
    lappend figures {*}[dc_post::node_figures $entries]
    return $figures
}

# each unit's current against the mean of the others
proc dc_post::deviations {cold} {
    set units [dict size $cold]
    set figures {}
    set cold_total [tcl::mathop::+ {*}[dict values $cold]]
    dict for {unit current} $cold {
        set others [expr {($cold_total - $current) / ($units - 1)}]
        lappend figures dev${unit}_pct %.6f [expr {($current / $others - 1) * 100}]
    }
    return $figures
}

# node voltages at state 1
proc dc_post::node_figures {entries} {
    variable units
    set vdd [raw::positive $entries v_vdd]
    set figures [list iref_headroom_mv %.3f [expr {($vdd - [dict get $entries v_iref]) * 1e3}]]
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend figures x${unit}_mv %.3f [expr {[dict get $entries v_x$unit] * 1e3}]
    }
    lappend figures xref_mv %.3f [expr {[dict get $entries v_xref] * 1e3}]
    lappend figures line_mv %.3f [expr {[dict get $entries v_line] * 1e3}]
    lappend figures sink_vds_mv %.3f [expr {[dict get $entries v_sink] * 1e3}]
    return $figures
}

proc dc_post::main {argv} {
    set options [raw::options $argv {-sequence} dc.txt]
    if {[dict exists $options -sequence]} {
        set sequence [sequence::load [dict get $options -sequence]]
    } else {
        set sequence [sequence::load]
    }
    set path [dict get $options -raw]
    return [dc_post::figures [raw::load $path] $sequence $path]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    raw::run dc_post [list dc_post::main $argv]
}
