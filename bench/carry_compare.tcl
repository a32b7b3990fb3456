# usage: tclsh bench/carry_compare.tcl CARRY_FOLDER FULL_FOLDER

set here [file dirname [file normalize [info script]]]
source [file join $here carry_post.tcl]
source [file join $here trim_post.tcl]

namespace eval carry_compare {
    variable figures {dnl_max_lsb dnl_min_lsb step_min_lsb}

    # the sign of a change that makes each figure worse
    variable worse {1 -1 -1}

    # the carry rows sit this far inside the limits of the full sweep
    variable margin 0.05

    # the carry bench and the carry codes of the full run must agree this well on the same seeds
    variable agreement 0.001
}

proc carry_compare::samples {folder} {
    if {![file isdirectory $folder]} {
        error "'$folder' is no folder"
    }
    set samples [lmap path [glob -nocomplain -types d -directory $folder *] {file tail $path}]
    set samples [lsort -dictionary [lsearch -all -inline -regexp $samples {^.+_sample_[0-9]+$}]]
    if {![llength $samples]} {
        error "'$folder' holds no sample folder (*_sample_N)"
    }
    return $samples
}

# the three figures of one post, in order
proc carry_compare::pick {result} {
    variable figures
    set values [dict create]
    foreach {name format value} $result {
        dict set values $name $value
    }
    return [lmap name $figures {dict get $values $name}]
}

proc carry_compare::compare {carry_folder full_folder} {
    variable figures
    variable worse
    variable margin
    variable agreement

    set carry_samples [carry_compare::samples $carry_folder]
    set full_samples [carry_compare::samples $full_folder]
    foreach sample $carry_samples {
        if {$sample ni $full_samples} {
            error "$sample is in '$carry_folder' but not in '$full_folder'"
        }
    }
    foreach sample $full_samples {
        if {$sample ni $carry_samples} {
            error "$sample is in '$full_folder' but not in '$carry_folder'"
        }
    }

    # every file is read before any is judged
    set rows {}
    foreach sample $carry_samples {
        set path [file join $carry_folder $sample codes.txt]
        set carry [carry_compare::pick [carry_post::figures [raw::load $path] $path [codes::of carry]]]
        set path [file join $full_folder $sample codes.txt]
        set entries [raw::load $path]
        set full [carry_compare::pick [trim_post::figures $entries $path]]
        set recomputed [carry_compare::pick [carry_post::figures $entries $path [codes::of carry]]]
        lappend rows [list $sample $carry $full $recomputed]
    }

    set problems {}
    foreach row $rows {
        lassign $row sample carry full recomputed
        foreach name $figures value $carry again $recomputed {
            if {abs($value - $again) > $agreement} {
                lappend problems [format "%s: the carry bench gives %s %.6f and the carry codes of the full run %.6f, more than %g LSB apart, so the two runs do not share a seed or a circuit" \
                    $sample $name $value $again $agreement]
            }
        }
    }
    foreach row $rows {
        lassign $row sample carry full
        foreach name $figures value $carry swept $full sign $worse {
            if {$sign * ($swept - $value) > $margin} {
                lappend problems [format "%s: the full sweep gives %s %.6f against the carry bench's %.6f, %.6f LSB %s, more than the %g LSB by which the carry rows are tightened" \
                    $sample $name $swept $value [expr {abs($swept - $value)}] [expr {$sign > 0 ? "higher" : "lower"}] $margin]
            }
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $rows
}

proc carry_compare::report {rows} {
    variable figures
    variable worse
    set lines {}
    set names [join [lmap name $figures {format %12s [join [lrange [split $name _] 0 1] _]}] ""]
    lappend lines [format "%-14s  %36s  %36s  %36s" "" "carry bench" "full sweep" "carry codes of the full sweep"]
    lappend lines [format "%-14s  %s  %s  %s" sample $names $names $names]
    foreach row $rows {
        lassign $row sample carry full recomputed
        set groups [lmap values [list $carry $full $recomputed] {join [lmap value $values {format %12.6f $value}] ""}]
        lappend lines [format "%-14s  %s  %s  %s" $sample {*}$groups]
    }

    # the full sweep against the carry bench, worst sample
    foreach name $figures index {0 1 2} sign $worse {
        set worst ""
        foreach row $rows {
            lassign $row sample carry full
            set difference [expr {[lindex $full $index] - [lindex $carry $index]}]
            if {$worst eq "" || $sign * $difference > $sign * $worst} {
                set worst $difference
                set where $sample
            }
        }
        lappend lines [format "full - carry %s = %+.6f (%s)" $name $worst $where]
    }
    return [join $lines \n]
}

proc carry_compare::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh bench/carry_compare.tcl CARRY_FOLDER FULL_FOLDER"
    }
    return [carry_compare::report [carry_compare::compare {*}$argv]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {carry_compare::main $argv} report]} {
        puts stderr "carry_compare: [string map [list \n "\ncarry_compare: "] $report]"
        exit 1
    }
    puts $report
}
