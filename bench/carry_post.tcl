# usage: tclsh bench/carry_post.tcl ?-raw FILE? ?-codes carry|carry_top?

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here codes.tcl]

namespace eval carry_post {
    variable sets {carry carry_top}
}

# the codes of the set must be there; the file may hold more, up to the full sweep
proc carry_post::currents {entries path codes} {
    set known {}
    foreach code [codes::all] {
        lappend known cold_$code hot_$code
    }
    foreach name [dict keys $entries] {
        if {$name ni $known} {
            error "'$path' has an unexpected entry $name"
        }
    }

    set needed [lsort -integer -unique [concat $codes [lindex [codes::all] 0] [lindex [codes::all] end]]]
    foreach code $needed {
        foreach name [list cold_$code hot_$code] {
            if {![dict exists $entries $name]} {
                error "'$path' has no entry $name"
            }
        }
    }

    set cold [dict create]
    foreach code [codes::all] {
        set present [lmap name [list cold_$code hot_$code] {dict exists $entries $name}]
        if {$present eq {0 0}} {
            continue
        }
        if {$present ne {1 1}} {
            error "'$path' holds only one of cold_$code and hot_$code"
        }
        dict set cold $code [raw::positive $entries cold_$code]
        raw::positive $entries hot_$code
    }
    return $cold
}

proc carry_post::figures {entries path codes} {
    set cold [carry_post::currents $entries $path $codes]
    set low [lindex [codes::all] 0]
    set high [lindex [codes::all] end]

    # endpoint LSB
    set lsb [expr {([dict get $cold $high] - [dict get $cold $low]) / ($high - $low)}]
    if {$lsb <= 0} {
        error [format "the endpoint LSB is %.6g A, where a positive step is needed" $lsb]
    }

    # the first step of each kind that the set holds
    set steps [dict create]
    foreach code [lsort -integer -unique $codes] {
        if {[expr {$code + 1}] ni $codes} {
            continue
        }
        set bit [codes::step_bit $code]
        if {![dict exists $steps $bit]} {
            dict set steps $bit [expr {([dict get $cold [expr {$code + 1}]] - [dict get $cold $code]) / $lsb}]
        }
    }
    if {![dict size $steps]} {
        error "the codes {$codes} hold no step from one code to the next"
    }

    set steps [dict values $steps]
    return [list \
        dnl_max_lsb %.6f [expr {[tcl::mathfunc::max {*}$steps] - 1}] \
        dnl_min_lsb %.6f [expr {[tcl::mathfunc::min {*}$steps] - 1}] \
        step_min_lsb %.6f [tcl::mathfunc::min {*}$steps]]
}

proc carry_post::main {argv} {
    variable sets
    if {[llength $argv] % 2} {
        error "usage: ?-raw FILE? ?-codes [join $sets |]?"
    }
    set options [dict merge {-codes carry} [raw::options $argv {-codes} codes.txt]]
    set name [dict get $options -codes]
    if {$name ni $sets} {
        error "unknown code set '$name', not [join $sets { or }]"
    }
    set path [dict get $options -raw]
    return [carry_post::figures [raw::load $path] $path [codes::of $name]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    raw::run carry_post [list carry_post::main $argv]
}
