package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
if {![info exists env(PYTHON_EXE)]} {
    set env(PYTHON_EXE) /opt/eda/bin/python3
}
source check/area.tcl

namespace eval area_test {
    variable floor [area::floor [area::load_sizes sizing/sizes.tcl]]
    variable result [area::breakdown $floor]
}

proc area_test::near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc area_test::row {result block item} {
    foreach row [dict get $result rows] {
        if {[lindex $row 0] eq $block && [lindex $row 1] eq $item} {
            return [lindex $row 3]
        }
    }
    error "no row '$block $item'"
}

proc area_test::sum {result} {
    set sum 0.0
    foreach row [dict get $result rows] {
        set sum [expr {$sum + [lindex $row 3]}]
    }
    return $sum
}

# exit code and output of the script
proc area_test::run {args} {
    set code [catch {exec [info nameofexecutable] check/area.tcl {*}$args 2>@1} output options]
    if {!$code} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind process status
    if {$kind ne "CHILDSTATUS"} {
        error $output
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# boxes of the built bank read by KLayout: all layers, all but NWell and pSD, and the logic cells
proc area_test::gds_boxes {} {
    exec make -s build/gds/bank.gds 2>@1
    set output [exec $::env(PYTHON_EXE) tests/cases/area/gds_box.py build/gds/bank.gds \
        --skip 31/0 --skip 14/0 --cell bank_driver --cell bank_switch 2>@1]
    set boxes {}
    foreach line [split $output \n] {
        if {[lindex $line 0] eq "cell"} {
            dict set boxes [lindex $line 1] [lrange $line 2 end]
        } else {
            dict set boxes [lindex $line 0] [lrange $line 1 end]
        }
    }
    foreach name {all kept bank_driver bank_switch} {
        if {![dict exists $boxes $name]} {
            error "no $name box read from build/gds/bank.gds:\n$output"
        }
    }
    return $boxes
}

# the floor with the nmos array moved up or down by dy
proc area_test::mirror_moved {floor dy} {
    foreach key {box outer} {
        dict set floor mirror $key [area::shift [dict get $floor mirror $key] 0 $dy]
    }
    return $floor
}

# sums and totals

test area-1 {the rows add up to the bounding box} -body {
    set result $area_test::result
    list [area_test::near [area_test::sum $result] [dict get $result total] 1e-6] \
        [area_test::near [area::box_area [dict get $result outline]] [dict get $result total] 1e-6]
} -result {1 1}

test area-2 {the printed rows add up to the printed total within their rounding} -body {
    lassign [area_test::run] code output
    set sum 0.0
    set count 0
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "total"} {
            set total [lindex $words end-1]
        } elseif {[llength $words] >= 4 && [string is double -strict [lindex $words end]] && [lindex $words 0] ne "block"} {
            set sum [expr {$sum + [lindex $words end-1]}]
            incr count
        }
    }
    list $code $count [area_test::near $sum $total [expr {0.005 * $count}]]
} -result {0 17 1}

test area-3 {the total equals the bounding box of all layers of the built bank within 1 um2} -body {
    lassign [dict get [area_test::gds_boxes] all] llx lly urx ury
    set gds [expr {($urx - $llx) * ($ury - $lly)}]
    set total [dict get $area_test::result total]
    if {![area_test::near $total $gds 1.0]} {
        error "the table holds $total um2 and the GDS box $gds um2"
    }
    area_test::near $total $gds 1.0
} -result 1

# the ntap ring's n-well reaches 0.24 um past the ring on the left and the ptap ring's pSD
# 0.03 um on the right, and the margins row holds both; without NWell and pSD the GDS box
# is the drawn outline
test area-4 {the drawn outline equals the box of the built bank without NWell and pSD within 1 um2} -body {
    lassign [dict get [area_test::gds_boxes] kept] llx lly urx ury
    set gds [expr {($urx - $llx) * ($ury - $lly)}]
    set drawn [expr {[dict get $area_test::result total] - [area_test::row $area_test::result margins "well and implant past the rings"]}]
    if {![area_test::near $drawn $gds 1.0]} {
        error "the table's drawn outline holds $drawn um2 and the GDS box $gds um2"
    }
    list [area_test::near $drawn $gds 1.0] [area_test::near $drawn [area::box_area [dict get $area_test::result drawn]] 1e-6]
} -result {1 1}

test area-5 {the logic cell widths equal those of the drawn cells in the built bank} -body {
    set boxes [area_test::gds_boxes]
    set found {}
    foreach kind {driver switch} cell {bank_driver bank_switch} {
        lassign [dict get $boxes $cell] llx lly urx ury
        lappend found [area_test::near [dict get $area_test::floor cells $kind width] [expr {$urx - $llx}] 0.001] \
            [area_test::near [dict get $area_test::floor cells $kind height] [expr {$ury - $lly}] 0.001]
    }
    set found
} -result {1 1 1 1}

# hand calculations

# stack: seven diffusion rows of 0.6 um, two mirror fingers of 4 um, four cascode fingers of 2 um,
# and a tap end of 0.24 + 0.6 + 0.5 um at top and bottom
test area-6 {the pmos active stacks against a hand calculation} -body {
    set stack [expr {7 * 0.6 + 2 * 4 + 4 * 2 + 2 * (0.24 + 0.6 + 0.5)}]
    set hand [expr {244 * 14.4 * $stack}]
    list [format %.3f $stack] [format %.3f $hand] \
        [area_test::near [area_test::row $area_test::result "pmos array" "active cells"] $hand 0.1]
} -result {22.880 80391.168 1}

# driver: nmos of 20 um in two fingers and pmos of 40 um in four, each finger 0.48 um of
# diffusion on either side of an l of 0.13 um, 0.31 um well space on the left and around the
# n-well edge, 0.34 um at the right; height 2 x 1.82 um of rails and gate rows over 10 um.
# Switch: the logic inverter of one finger each, then an island of four fingers of l 1 um
# with 0.31 um on either side
test area-7 {the logic row cells against a hand calculation} -body {
    set driver_width [expr {0.31 + (3 * 0.48 + 2 * 0.13) + 2 * 0.31 + (5 * 0.48 + 4 * 0.13) + 0.34}]
    set height [expr {2 * 1.82 + 10}]
    set inverter_width [expr {0.31 + (2 * 0.48 + 0.13) + 2 * 0.31 + (2 * 0.48 + 0.13) + 0.34}]
    set switch_width [expr {$inverter_width + 0.31 + (5 * 0.48 + 4 * 1) + 0.31}]
    set drivers [expr {12 * $driver_width * $height}]
    set switches [expr {6 * $switch_width * $height}]
    list [format %.2f $driver_width] [format %.2f $switch_width] [format %.2f $height] \
        [area_test::near [area_test::row $area_test::result "logic row" drivers] $drivers 0.1] \
        [area_test::near [area_test::row $area_test::result "logic row" "trim switches"] $switches 0.1]
} -result {5.89 10.47 13.64 1 1}

# channel: from the unit array's lower edge (ring at -1 um, two bars of 2 um with 0.6 um
# spaces, 1 um exit) down 1.8 um, 20 tracks of 1.2 um and a gap of 2 um, over the width from
# the unit ring at -1 um to the nmos ring at 289 + 6 + 107.4 um
test area-8 {the routing channel against a hand calculation} -body {
    set width [expr {289 + 6 + (105.4 + 2 * 1.0) + 1.0}]
    set height [expr {1.8 + 20 * 1.2 + 2.0}]
    list [format %.2f $width] [format %.2f $height] \
        [area_test::near [area_test::row $area_test::result channel "tracks and gaps"] [expr {$width * $height}] 0.1]
} -result {403.40 27.80 1}

# limits of the floor

test area-9 {a row span exactly at the arrays' edges passes} -body {
    lassign [area::union [list [dict get $area_test::floor units box] [dict get $area_test::floor mirror box]]] left - right
    set floor [dict replace $area_test::floor row_span [list $left $right]]
    area_test::near [area_test::sum [area::breakdown $floor]] [dict get $area_test::result total] 1e-6
} -result 1

test area-10 {a row span 0.01 um past the arrays' right edge fails} -body {
    lassign [area::union [list [dict get $area_test::floor units box] [dict get $area_test::floor mirror box]]] left - right
    area::breakdown [dict replace $area_test::floor row_span [list $left [expr {$right + 0.01}]]]
} -returnCodes error -match glob -result {the row may reach from * beyond the arrays' span*}

test area-11 {a row span 0.01 um past the arrays' left edge fails} -body {
    lassign [area::union [list [dict get $area_test::floor units box] [dict get $area_test::floor mirror box]]] left - right
    area::breakdown [dict replace $area_test::floor row_span [list [expr {$left - 0.01}] $right]]
} -returnCodes error -match glob -result {the row may reach from * beyond the arrays' span*}

test area-12 {an nmos array moved down to the channel top passes} -body {
    set floor $area_test::floor
    set drop [expr {[dict get $floor channel_top] - [lindex [dict get $floor mirror box] 1]}]
    set result [area::breakdown [area_test::mirror_moved $floor $drop]]
    area_test::near [area_test::sum $result] [dict get $result total] 1e-6
} -result 1

test area-13 {an nmos array moved 0.01 um into the channel fails} -body {
    set floor $area_test::floor
    set drop [expr {[dict get $floor channel_top] - [lindex [dict get $floor mirror box] 1] - 0.01}]
    area::breakdown [area_test::mirror_moved $floor $drop]
} -returnCodes error -match glob -result {the nmos array reaches down to *, into the channel*}

# least and greatest edges

test area-14 {union takes the least and greatest edges with the boxes in either order} -body {
    list [area::union {{0 0 2 1} {1 -1 3 0.5}}] [area::union {{1 -1 3 0.5} {0 0 2 1}}]
} -result {{0 -1 3 1} {0 -1 3 1}}

test area-15 {the top edge follows the unit array when it is higher and the nmos array when that is} -body {
    set floor $area_test::floor
    set unit_top [lindex [dict get $floor units box] 3]
    set mirror_top [lindex [dict get $floor mirror box] 3]
    set raised [area::breakdown [area_test::mirror_moved $floor [expr {$unit_top - $mirror_top + 10}]]]
    list [expr {$unit_top > $mirror_top}] \
        [area_test::near [lindex [dict get $area_test::result outline] 3] $unit_top 1e-9] \
        [area_test::near [lindex [dict get $raised outline] 3] [expr {$unit_top + 10}] 1e-9] \
        [area_test::near [area_test::sum $raised] [dict get $raised total] 1e-6]
} -result {1 1 1 1}

test area-16 {the channel ends at the unit array when it is lower and at the nmos array when that is} -body {
    set floor $area_test::floor
    set unit_bottom [lindex [dict get $floor units box] 1]
    set mirror_bottom [lindex [dict get $floor mirror box] 1]
    set lowered [area::breakdown [area_test::mirror_moved $floor [expr {$unit_bottom - $mirror_bottom - 0.8}]]]
    set width [expr {[lindex [dict get $area_test::result drawn] 2] - [lindex [dict get $area_test::result drawn] 0]}]
    set row_top [lindex [dict get $floor row] 1]
    list [expr {$unit_bottom < $mirror_bottom}] \
        [area_test::near [area_test::row $area_test::result channel "tracks and gaps"] [expr {$width * ($unit_bottom - $row_top)}] 1e-6] \
        [area_test::near [area_test::row $lowered channel "tracks and gaps"] [expr {$width * ($unit_bottom - 0.8 - $row_top)}] 1e-6]
} -result {1 1 1}

# missing and garbled inputs

test area-17 {a missing sizes file fails} -body {
    area_test::run -sizes tests/cases/area/no_such_sizes.tcl
} -match glob -result {1 {area fail: sizes file tests/cases/area/no_such_sizes.tcl is missing}}

test area-18 {a sizes file that sets no sizes fails} -body {
    area_test::run -sizes tests/cases/area/sizes_unset.tcl
} -match glob -result {1 {area fail: sizes file * sets no sizes}}

test area-19 {a sizes file that is no Tcl fails} -body {
    area_test::run -sizes tests/cases/area/sizes_broken.tcl
} -match glob -result {1 {area fail: sizes file *: missing close-bracket}}

test area-20 {a stack count that is no number fails} -body {
    area_test::run -sizes tests/cases/area/sizes_garbled.tcl
} -match glob -result {1 {area fail: *'forty'*}}

test area-21 {a grid row one position short fails} -body {
    lassign [area::plan_of [prim::bank_unit_array [area::load_sizes sizing/sizes.tcl]]] parameters plan
    dict set plan grid [lreplace [dict get $plan grid] 3 3 [lrange [lindex [dict get $plan grid] 3] 1 end]]
    area::array_rows $parameters $plan
} -returnCodes error -result {a grid row of the plan has 19 positions, not 20}

test area-22 {a plan without a stack height fails} -body {
    lassign [area::plan_of [prim::bank_unit_array [area::load_sizes sizing/sizes.tcl]]] parameters plan
    area::array_rows $parameters [dict remove $plan stack_height]
} -returnCodes error -result {the array plan has no stack_height}

test area-23 {a plan width that is no number fails} -body {
    lassign [area::plan_of [prim::bank_unit_array [area::load_sizes sizing/sizes.tcl]]] parameters plan
    area::array_rows $parameters [dict replace $plan width 288,0]
} -returnCodes error -result {the plan's width '288,0' is not a number}

test area-24 {a plan 0.01 um wider than its columns fails} -body {
    lassign [area::plan_of [prim::bank_unit_array [area::load_sizes sizing/sizes.tcl]]] parameters plan
    area::array_rows $parameters [dict replace $plan width [expr {[dict get $plan width] + 0.01}]]
} -returnCodes error -match glob -result {the plan is 288.01 um wide, *}

test area-25 {a plan with one row fewer than its grid fails} -body {
    lassign [area::plan_of [prim::bank_unit_array [area::load_sizes sizing/sizes.tcl]]] parameters plan
    area::array_rows $parameters [dict replace $plan rows 13]
} -returnCodes error -result {the plan's grid has 14 rows, not 13}

test area-26 {an unknown option fails with the usage} -body {
    area_test::run -gds build/gds/bank.gds
} -result {2 {usage: tclsh check/area.tcl ?-sizes FILE?}}

test area-27 {the box reader fails on a missing GDS} -body {
    catch {exec $::env(PYTHON_EXE) tests/cases/area/gds_box.py build/tests/area_no_such.gds 2>@1} output
    set output
} -match glob -result {gds_box: build/tests/area_no_such.gds is missing*}

cleanupTests
