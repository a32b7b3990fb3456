# usage: tclsh bench/trim_post.tcl ?-raw FILE?

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here codes.tcl]

namespace eval trim_post {
    variable codes 64
    variable nominal_code 32
}

proc trim_post::figures {entries path} {
    variable codes
    variable nominal_code
    set names {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend names cold_$code hot_$code
    }
    raw::exactly $entries $names $path

    set cold {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend cold [raw::positive $entries cold_$code]
        raw::positive $entries hot_$code
    }
    set last [expr {$codes - 1}]

    # endpoint LSB
    set lsb [expr {([lindex $cold end] - [lindex $cold 0]) / $last}]
    if {$lsb <= 0} {
        error [format "the endpoint LSB is %.6g A, where a positive step is needed" $lsb]
    }

    set steps {}
    for {set code 1} {$code < $codes} {incr code} {
        lappend steps [expr {([lindex $cold $code] - [lindex $cold $code-1]) / $lsb}]
    }
    set inl 0.0
    for {set code 0} {$code < $codes} {incr code} {
        set error [expr {abs([lindex $cold $code] - ([lindex $cold 0] + $code * $lsb)) / $lsb}]
        if {$error > $inl} {
            set inl $error
        }
    }

    # first and last occurrence of each step kind
    set first [dict create]
    set final [dict create]
    for {set code 0} {$code < $last} {incr code} {
        set bit [codes::step_bit $code]
        if {![dict exists $first $bit]} {
            dict set first $bit [lindex $steps $code]
        }
        dict set final $bit [lindex $steps $code]
    }
    set spread 0.0
    dict for {bit step} $first {
        set difference [expr {abs([dict get $final $bit] - $step)}]
        if {$difference > $spread} {
            set spread $difference
        }
    }

    return [list \
        dnl_max_lsb %.6f [expr {[tcl::mathfunc::max {*}$steps] - 1}] \
        dnl_min_lsb %.6f [expr {[tcl::mathfunc::min {*}$steps] - 1}] \
        step_min_lsb %.6f [tcl::mathfunc::min {*}$steps] \
        lsb_pct %.6f [expr {$lsb / [lindex $cold $nominal_code] * 100}] \
        inl_max_lsb %.6f $inl \
        carry_spread_lsb %.6f $spread]
}

proc trim_post::main {argv} {
    set path [dict get [raw::options $argv {} codes.txt] -raw]
    return [trim_post::figures [raw::load $path] $path]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    raw::run trim_post [list trim_post::main $argv]
}
