package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]

source lib/matched_pair.tcl
set pair_cells {matched_pair matched_pair_nmos matched_pair_wide}

# one folder for each run, because two runs can share the work tree
set pair_work build/tests/matched_pair.[pid]
file delete -force $pair_work
set pair_extracted [dict create]

proc pair_near {value expected} {
    return [expr {abs($value - $expected) < 1e-6}]
}

# values such as 8u or 0.13u in um
proc pair_um {text} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]?)$} $text -> number unit]} {
        error "'$text' is not a SPICE value"
    }
    set scale [dict get {{} 1e6 m 1e3 u 1 n 1e-3 p 1e-6} [string tolower $unit]]
    return [expr {double($number) * $scale}]
}

# the parameters that layout/CELL.tcl passes to the check
proc pair_parameters {cell} {
    set script [read_file layout/$cell.tcl]
    if {![regexp {prim::matched_pair_check \{([^\}]*)\}} $script -> parameters]} {
        error "layout/$cell.tcl passes no parameters to prim::matched_pair_check"
    }
    return [prim::matched_pair_check $parameters]
}

# Magic reads the GDS once a run: outline, DRC count, the ext2spice lvs
# netlist and the gate corners of the .ext file
proc pair_extract {cell} {
    global pair_work pair_extracted
    if {[dict exists $pair_extracted $cell]} {
        return [dict get $pair_extracted $cell]
    }
    set folder [file normalize $pair_work/$cell]
    file delete -force $folder
    write_file $folder/extract.tcl [join [list \
        "crashbackups stop" "drc off" \
        "gds read [file normalize build/gds/$cell.gds]" \
        "load $cell" "select top cell" "puts \"outline \[box values\]\"" \
        "drc style drc(full)" "drc check" "drc catchup" "puts \"drc count \[drc list count total\]\"" \
        "cd $folder" "extract all" "ext2spice lvs" "ext2spice -o $cell.spice" \
        "quit -noprompt"] \n]\n
    set magicrc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    set log [exec magic -dnull -noconsole -rcfile $magicrc $folder/extract.tcl < /dev/null 2>@1]
    if {![regexp {outline ([-0-9. ]+)} $log -> outline]} {
        error "no outline in the Magic log of $cell"
    }
    if {![regexp {drc count (\d+)} $log -> drc]} {
        error "no DRC count in the Magic log of $cell"
    }

    # X0 drain gate source body model ... w=.. l=..
    set ports {}
    set devices {}
    foreach line [split [read_file $folder/$cell.spice] \n] {
        if {[regexp {^\.subckt \S+ (.*)$} $line -> ports]} {
            continue
        }
        if {![string match X* $line]} {
            continue
        }
        if {![regexp {\sw=(\S+)} $line -> w] || ![regexp {\sl=(\S+)} $line -> l]} {
            error "unparsed device line '$line'"
        }
        lassign $line name drain gate source body model
        lappend devices [dict create drain $drain gate $gate source $source body $body model $model \
            w [pair_um $w] l [pair_um $l]]
    }
    if {[llength $devices] == 0} {
        error "the extracted netlist of $cell holds no device"
    }

    # device model llx lly urx ury l=.. w=.. "substrate" "gate" ...; lengths in
    # the unit of the scale line, in centimicrons
    set ext [read_file $folder/$cell.ext]
    if {![regexp -line {^scale \S+ \S+ (\S+)$} $ext -> unit]} {
        error "no scale line in $cell.ext"
    }
    set corners {}
    foreach line [split $ext \n] {
        if {![string match "device *" $line]} {
            continue
        }
        set nodes {}
        foreach token [lrange $line 7 end] {
            if {[regexp {^l=(\d+)$} $token -> length]} {
                continue
            }
            if {[regexp {^w=(\d+)$} $token -> width]} {
                continue
            }
            lappend nodes $token
        }
        set scale [expr {$unit / 100.0}]
        lappend corners [dict create gate [lindex $nodes 1] \
            x [expr {[lindex $line 3] * $scale}] y [expr {[lindex $line 4] * $scale}] \
            l [expr {$length * $scale}] w [expr {$width * $scale}]]
    }

    set result [dict create outline $outline drc $drc ports $ports devices $devices corners $corners]
    dict set pair_extracted $cell $result
    return $result
}

# counts of a, b and dummy fingers, each with its sizes, from the extracted devices
proc pair_fingers {devices type} {
    set expected_model sg13_lv_$type
    set found {}
    foreach device $devices {
        dict with device {}
        if {$model ne $expected_model} {
            error "unexpected model $model"
        }
        set ends [lsort [list $drain $source]]
        switch -- "$gate $ends $body" {
            "ga da s b" {set role a}
            "gb db s b" {set role b}
            "b b b b" {set role dummy}
            default {error "unexpected device: gate $gate, drain $drain, source $source, body $body"}
        }
        dict incr found "$role w [format %.3f $w] l [format %.3f $l]"
    }
    return [lsort -stride 2 $found]
}

proc pair_expected_fingers {parameters} {
    dict with parameters {}
    set size "w [format %.3f $w] l [format %.3f $l]"
    return [lsort -stride 2 [list "a $size" $fingers "b $size" $fingers "dummy $size" [expr {2 * $dummies}]]]
}

# mean gate centre of each role, from {role x y l w} items
proc pair_centroids {gates} {
    set sums {}
    foreach gate $gates {
        lassign $gate role x y l w
        dict lappend sums $role [expr {$x + $l / 2.0}] [expr {$y + $w / 2.0}]
    }
    set centroids {}
    dict for {role values} $sums {
        set count [expr {[llength $values] / 2}]
        set sum_x 0.0
        set sum_y 0.0
        foreach {x y} $values {
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
        }
        dict set centroids $role [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
    }
    return $centroids
}

# generator in plain tclsh

test matched_pair_sourcing-1 {the generator sources from another folder without Magic} -body {
    set script "cd /\n"
    append script "source [file normalize lib/matched_pair.tcl]\n"
    append script "puts \[prim::matched_pair_extent {}\]\n"
    exec tclsh << $script
} -result "left -5.68 bottom 0 width 11.36 height 8.06"

# matched_pair_check

test matched_pair_check-1 {defaults are accepted} -body {
    prim::matched_pair_check {}
} -result [prim::matched_pair_defaults]

test matched_pair_check-2 {nmos is accepted} -body {
    dict get [prim::matched_pair_check {type nmos}] type
} -result nmos

test matched_pair_check-3 {an unknown type is refused} -body {
    prim::matched_pair_check {type nfet}
} -returnCodes error -result "matched_pair: type must be pmos or nmos, not 'nfet'"

test matched_pair_check-4 {an unknown parameter is refused} -body {
    prim::matched_pair_check {width 4}
} -returnCodes error -result "matched_pair: unknown parameter 'width'"

test matched_pair_check-5 {l of 0.13 um is accepted} -body {
    dict get [prim::matched_pair_check {l 0.13}] l
} -result 0.13

test matched_pair_check-6 {l of 0.12 um is below the minimum} -body {
    prim::matched_pair_check {l 0.12}
} -returnCodes error -result "matched_pair: l = 0.12 is below the minimum gate length of 0.13 um (Gat.a)"

test matched_pair_check-7 {an l off the 10 nm grid is refused} -body {
    prim::matched_pair_check {l 0.135}
} -returnCodes error -result "matched_pair: l = 0.135 is not a multiple of 0.01 um"

test matched_pair_check-8 {w of 10 um is accepted} -body {
    dict get [prim::matched_pair_check {w 10}] w
} -result 10

test matched_pair_check-9 {w of 10.01 um is above the model range} -body {
    prim::matched_pair_check {w 10.01}
} -returnCodes error -result "matched_pair: w = 10.01 is above 10 um, the finger width range of the lv models"

test matched_pair_check-10 {w of 0.30 um is accepted} -body {
    dict get [prim::matched_pair_check {w 0.30}] w
} -result 0.30

test matched_pair_check-11 {w of 0.29 um is below one contact} -body {
    prim::matched_pair_check {w 0.29}
} -returnCodes error -match glob -result "matched_pair: w = 0.29 is below 0.30 um*"

test matched_pair_check-12 {an off-grid w is refused} -body {
    prim::matched_pair_check {w 4.005}
} -returnCodes error -result "matched_pair: w = 4.005 is not a multiple of 0.01 um"

test matched_pair_check-13 {a w that is no number is refused} -body {
    prim::matched_pair_check {w four}
} -returnCodes error -result "matched_pair: w must be a positive number in um, not 'four'"

test matched_pair_check-14 {a zero w is refused} -body {
    prim::matched_pair_check {w 0}
} -returnCodes error -result "matched_pair: w must be a positive number in um, not '0'"

test matched_pair_check-15 {a negative l is refused} -body {
    prim::matched_pair_check {l -1}
} -returnCodes error -result "matched_pair: l must be a positive number in um, not '-1'"

test matched_pair_check-16 {two and four fingers are accepted} -body {
    list [dict get [prim::matched_pair_check {fingers 2}] fingers] \
        [dict get [prim::matched_pair_check {fingers 4}] fingers]
} -result {2 4}

test matched_pair_check-17 {an odd finger count is refused} -body {
    prim::matched_pair_check {fingers 3}
} -returnCodes error -result "matched_pair: fingers must be an even integer of at least 2, not '3'"

test matched_pair_check-18 {a zero finger count is refused} -body {
    prim::matched_pair_check {fingers 0}
} -returnCodes error -result "matched_pair: fingers must be an even integer of at least 2, not '0'"

test matched_pair_check-19 {one finger is refused} -body {
    prim::matched_pair_check {fingers 1}
} -returnCodes error -result "matched_pair: fingers must be an even integer of at least 2, not '1'"

test matched_pair_check-20 {a finger count that is no integer is refused} -body {
    prim::matched_pair_check {fingers 2.0}
} -returnCodes error -result "matched_pair: fingers must be an even integer of at least 2, not '2.0'"

test matched_pair_check-21 {one and three dummies a side are accepted} -body {
    list [dict get [prim::matched_pair_check {dummies 1}] dummies] \
        [dict get [prim::matched_pair_check {dummies 3}] dummies]
} -result {1 3}

test matched_pair_check-22 {no dummies is refused} -body {
    prim::matched_pair_check {dummies 0}
} -returnCodes error -result "matched_pair: dummies must be an integer of at least 1, not '0'"

test matched_pair_check-23 {a dummy count that is no integer is refused} -body {
    prim::matched_pair_check {dummies one}
} -returnCodes error -result "matched_pair: dummies must be an integer of at least 1, not 'one'"

# drawn gates and outline

test matched_pair_gates-1 {four fingers repeat ABBA between two dummies a side} -body {
    set roles {}
    foreach gate [prim::matched_pair_gates [prim::matched_pair_check {fingers 4 dummies 2}]] {
        lappend roles [lindex $gate 0]
    }
    set roles
} -result {dummy dummy a b b a a b b a dummy dummy}

test matched_pair_gates-2 {drawn centroids of a and b sit on x = 0 for 2 to 12 fingers} -body {
    set misses {}
    foreach fingers {2 4 6 8 10 12} {
        foreach l {0.13 1 2.37} {
            set gates {}
            foreach gate [prim::matched_pair_gates [prim::matched_pair_check [list fingers $fingers l $l]]] {
                lassign $gate role left right
                lappend gates [list $role $left 0 [expr {$right - $left}] 0]
            }
            set centroids [pair_centroids $gates]
            foreach role {a b dummy} {
                if {![pair_near [lindex [dict get $centroids $role] 0] 0]} {
                    lappend misses "$role at fingers $fingers l $l"
                }
            }
        }
    }
    set misses
} -result {}

# width is the strip of 2 fingers + 1 regions, two islands of dummies + 1
# regions, two island gaps of 0.21 and two well margins of 0.31; height is w
# plus on each side well_tap 0.24, half a tap 0.25, half its metal 0.18, and
# gaps of 0.22 around a gate bar of 0.30 and a drain bus of 0.40
test matched_pair_extent-1 {the default cell against the rule pitches} -body {
    set extent [prim::matched_pair_extent {}]
    set width [expr {(5 * 0.48 + 4 * 1) + 2 * (2 * 0.48 + 1 + 0.21 + 0.31)}]
    set height [expr {4 + 2 * (0.24 + 0.25 + 0.18 + 0.22 + 0.30 + 0.22 + 0.40 + 0.22)}]
    list [pair_near [dict get $extent width] $width] [pair_near [dict get $extent left] [expr {-$width / 2}]] \
        [pair_near [dict get $extent height] $height] [pair_near $width 11.36] [pair_near $height 8.06]
} -result {1 1 1 1 1}

test matched_pair_extent-2 {the extent refuses what the check refuses} -body {
    prim::matched_pair_extent {fingers 3}
} -returnCodes error -match glob -result "matched_pair: fingers must be an even integer*"

# built cells

test matched_pair_build-1 {the cells and their netlists build} -body {
    set targets {}
    foreach cell $pair_cells {
        lappend targets build/gds/$cell.gds build/netlist/$cell.spice
    }
    exec make -s {*}$targets 2>@1
    foreach path $targets {
        if {![file isfile $path] || [file size $path] == 0} {
            error "$path is missing or empty"
        }
    }
} -result {}

foreach cell $pair_cells {
    test matched_pair_extract-$cell "the $cell GDS holds the a, b and dummy fingers of its script" -body {
        set parameters [pair_parameters $cell]
        set extracted [pair_extract $cell]
        set found [pair_fingers [dict get $extracted devices] [dict get $parameters type]]
        list [expr {$found eq [pair_expected_fingers $parameters]}] [dict get $extracted ports] \
            [dict get $extracted drc]
    } -result {1 {ga gb da db s b} 0}

    test matched_pair_outline-$cell "the $cell GDS lies within its extent" -body {
        set parameters [pair_parameters $cell]
        set extent [prim::matched_pair_extent $parameters]
        lassign [dict get [pair_extract $cell] outline] llx lly urx ury
        set left [dict get $extent left]
        set right [expr {$left + [dict get $extent width]}]
        set top [dict get $extent height]
        set inside [expr {$llx >= $left - 1e-6 && $lly >= -1e-6 && $urx <= $right + 1e-6 && $ury <= $top + 1e-6}]
        # the well of a pmos cell fills the extent
        if {[dict get $parameters type] eq "pmos"} {
            set inside [expr {$inside && [pair_near $llx $left] && [pair_near $lly 0] && [pair_near $urx $right] \
                && [pair_near $ury $top]}]
        }
        set inside
    } -result 1

    test matched_pair_centroid-$cell "the extracted a and b fingers of $cell share one centroid on the drawn gates" -body {
        set parameters [pair_parameters $cell]
        set roles {ga a gb b b dummy}
        set gates {}
        foreach corner [dict get [pair_extract $cell] corners] {
            dict with corner {}
            lappend gates [list [dict get $roles $gate] $x $y $l $w]
        }
        set drawn {}
        foreach gate [prim::matched_pair_gates $parameters] {
            lassign $gate role left right
            lappend drawn [list $role [format %.3f $left]]
        }
        set extracted {}
        foreach gate $gates {
            lappend extracted [list [lindex $gate 0] [format %.3f [lindex $gate 1]]]
        }
        set centroids [pair_centroids $gates]
        lassign [dict get $centroids a] a_x a_y
        lassign [dict get $centroids b] b_x b_y
        list [expr {[lsort -index 1 -real $extracted] eq $drawn}] [pair_near $a_x $b_x] [pair_near $a_y $b_y] \
            [pair_near $a_x 0]
    } -result {1 1 1 1}

    test matched_pair_schematic-$cell "the $cell schematic holds a and b at the sizes of its script" -body {
        set parameters [pair_parameters $cell]
        dict with parameters {}
        set found {}
        set ports {}
        foreach line [split [read_file build/netlist/$cell.spice] \n] {
            if {[regexp {^\.subckt \S+ (.*)$} $line -> ports]} {
                continue
            }
            if {![string match X* $line]} {
                continue
            }
            if {![regexp {\sw=(\S+)} $line -> device_w] || ![regexp {\sl=(\S+)} $line -> device_l] \
                || ![regexp {\sng=(\S+)} $line -> device_fingers]} {
                error "unparsed device line '$line'"
            }
            lassign $line name drain gate source body model
            lappend found [list $name $drain $gate $source $body [expr {$model eq "sg13_lv_$type"}] \
                [pair_near [pair_um $device_w] [expr {$w * $fingers}]] [pair_near [pair_um $device_l] $l] \
                [expr {$device_fingers == $fingers}]]
        }
        list $ports $found
    } -result {{ga gb da db s b} {{XMA da ga s b 1 1 1 1} {XMB db gb s b 1 1 1 1}}}
}

# the folder stays for a look after a failure
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $pair_work
}

cleanupTests
