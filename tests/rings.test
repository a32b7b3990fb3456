package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
set magicrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]

# one folder for each run, because two runs can share the work tree
set work build/tests/rings.[pid]
file delete -force $work
file mkdir $work

# exit code and stdout of the check; stderr is kept in the work folder
proc rings {args} {
    set code [catch {exec $::python check/rings.py {*}$args 2> $::work/stderr.txt} output options]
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

# layouts drawn by tests/cases/rings/draw.py, each once
proc drawn {variant} {
    set path $::work/drawn/$variant.gds
    if {![file exists $path]} {
        file mkdir $::work/drawn
        exec $::python tests/cases/rings/draw.py $variant $path
    }
    return $path
}

# layouts drawn by the Magic generators in lib/, each once
proc magic_drawn {variant} {
    set folder $::work/magic
    if {![file exists $folder/$variant.gds]} {
        write_file $folder/$variant.tcl "set folder $folder\nset variant $variant\nsource tests/cases/rings/magic.tcl\n"
        exec magic -dnull -noconsole -rcfile $::magicrc $folder/$variant.tcl < /dev/null 2>@1
    }
    return $folder/$variant.gds
}

proc planted {variant fault} {
    set path $::work/magic/${variant}_$fault.gds
    exec $::python tests/cases/rings/plant.py [magic_drawn $variant] $path $fault
    return $path
}

# one pmos array of 3 x 3 stacks with a spare in the middle, its dummy ring and an ntap ring

test rings_array-1 {a clean array passes} -body {
    rings --arrays 1 --rings 1 [drawn clean]
} -result {0 {array pass: 1 mirror array (8 active, 17 dummy cells) with full dummy rings, 1 closed guard ring}}

test rings_array-2 {a missing corner dummy fails} -body {
    rings --arrays 1 --rings 1 [drawn corner]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy in the upper left slot next to the active cell at (12, 28.24) um}}

test rings_array-3 {a missing dummy on the top edge next to the corner fails} -body {
    rings --arrays 1 --rings 1 [drawn edge]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy in the upper slot next to the active cell at (12, 28.24) um}}

test rings_array-4 {a missing dummy in the middle of the left side fails} -body {
    rings --arrays 1 --rings 1 [drawn side]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy in the upper left slot next to the active cell at (12, 8.48) um}}

test rings_array-5 {a missing right side of dummy stacks fails} -body {
    rings --arrays 1 --rings 1 [drawn whole_side]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy in the right slot next to the active cell at (28, 8.48) um}}

test rings_array-6 {a missing spare dummy inside the array fails} -body {
    rings --arrays 1 --rings 1 [drawn spare]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy in the upper right slot next to the active cell at (12, 8.48) um}}

test rings_array-7 {a missing lower right corner dummy fails} -body {
    rings --arrays 1 --rings 1 [drawn lower_corner]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy in the lower right slot next to the active cell at (28, 8.48) um}}

# the side stack becomes an active cell of the outer column
test rings_array-8 {a side dummy with its gates off the rail fails} -body {
    rings --arrays 1 --rings 1 [drawn untied]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy in the left slot next to the active cell at (4, 18.36) um}}

test rings_array-9 {a clean nmos array of two-finger devices in a ptap ring passes} -body {
    rings --arrays 1 --rings 1 [drawn small]
} -result {0 {small pass: 1 mirror array (2 active, 10 dummy cells) with full dummy rings, 1 closed guard ring}}

test rings_array-10 {a lone column of a dummy, an active cell and a dummy is no array} -body {
    rings --arrays 0 --rings 1 [drawn lone_column]
} -result {0 {small pass: no mirror array, 1 closed guard ring}}

test rings_array-11 {a lone column fails where an array is expected} -body {
    rings --arrays 1 --rings 1 [drawn lone_column]
} -result {1 {small fail: expected 1 mirror array, found none (the cells at (8, 1.34)-(10, 13.22) um form no grid of two columns and two rows)}}

# guard rings

test rings_ring-1 {a gap of one contact width in the ring diffusion fails} -body {
    rings --arrays 1 --rings 1 [drawn ring_activ]
} -result {1 {array fail: guard ring at (-1, -1)-(41, 37.72) um is open: gap in the tap diffusion at (20.17, 37.47) um}}

test rings_ring-2 {a missing contact in the ring fails} -body {
    rings --arrays 1 --rings 1 [drawn ring_cont]
} -result {1 {array fail: guard ring at (-1, -1)-(41, 37.72) um is open: gap in the contact row at (-0.75, 18.36) um}}

test rings_ring-3 {a gap of one contact width in the ring metal1 fails} -body {
    rings --arrays 1 --rings 1 [drawn ring_metal1]
} -result {1 {array fail: guard ring at (-1, -1)-(41, 37.72) um is open: gap in Metal1 at (40.75, 18.44) um}}

test rings_ring-4 {a missing corner contact in the ring fails} -body {
    rings --arrays 1 --rings 1 [drawn ring_corner]
} -result {1 {array fail: guard ring at (-1, -1)-(41, 37.72) um is open: gap in the contact row at (-0.75, 37.47) um}}

# a ring that is no rectangle has its contacts merged within 0.40 um in every direction
test rings_ring-5 {a ring with a spur of tap diffusion passes} -body {
    rings --arrays 1 --rings 1 [drawn spur]
} -result {0 {array pass: 1 mirror array (8 active, 17 dummy cells) with full dummy rings, 1 closed guard ring}}

test rings_ring-6 {a missing contact in a ring with a spur fails} -body {
    rings --arrays 1 --rings 1 [drawn spur_cont]
} -result {1 {array fail: guard ring at (-1, -1)-(42, 37.72) um is open: gap in the contact row at (-0.75, 18.36) um}}

test rings_ring-7 {a closed ring beside the array fails} -body {
    rings --arrays 1 --rings 1 [drawn ring_apart]
} -result {1 {array fail: guard ring at (49, -1)-(91, 37.72) um encloses no mirror array}}

test rings_ring-8 {an array without a ring passes when no ring is expected} -body {
    rings --arrays 1 --rings 0 [drawn no_ring]
} -result {0 {array pass: 1 mirror array (8 active, 17 dummy cells) with full dummy rings, no guard ring}}

test rings_ring-9 {an array without a ring fails when a ring is expected} -body {
    rings --arrays 1 --rings 1 [drawn no_ring]
} -result {1 {array fail: expected 1 guard ring, found none}}

test rings_ring-10 {an active device outside every ring fails} -body {
    rings --arrays 2 --rings 1 [drawn half_ring]
} -result {1 {pair fail: active device at (69, 6.48) um lies outside every guard ring}}

test rings_ring-11 {a ring without an array passes when no array is expected} -body {
    rings --arrays 0 --rings 1 [drawn no_array]
} -result {0 {ring pass: no mirror array, 1 closed guard ring}}

test rings_ring-12 {a ring without an array fails when an array is expected} -body {
    rings --arrays 1 --rings 1 [drawn no_array]
} -result {1 {ring fail: expected 1 mirror array, found none}}

# two unequal arrays: placed A then B or B then A, written in either order, faults at a corner

set pair_pass {pair pass: 2 mirror arrays (10 active, 27 dummy cells) with full dummy rings, 2 closed guard rings}
set pair_fail {
    ab_a {pair fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy in the upper left slot next to the active cell at (12, 28.24) um}
    ab_b {pair fail: mirror array at (62, 1.34)-(82, 13.22) um: no dummy in the upper left slot next to the active cell at (69, 7.28) um}
    ba_a {pair fail: mirror array at (46, 1.34)-(82, 35.38) um: no dummy in the upper left slot next to the active cell at (56, 28.24) um}
    ba_b {pair fail: mirror array at (2, 1.34)-(22, 13.22) um: no dummy in the upper left slot next to the active cell at (9, 7.28) um}
}
set index 0
foreach placement {ab ba} {
    foreach order {ab ba} {
        test rings_pair-[incr index] "placed $placement, written $order: both clean pass" -body {
            rings --arrays 2 --rings 2 [drawn pair_${placement}_${order}_clean]
        } -result [list 0 $pair_pass]
        foreach fault {a b} {
            test rings_pair-[incr index] "placed $placement, written $order: a fault in $fault fails" -body {
                rings --arrays 2 --rings 2 [drawn pair_${placement}_${order}_$fault]
            } -result [list 1 [dict get $pair_fail ${placement}_$fault]]
        }
    }
}

# expected counts one past what the cell holds

test rings_count-1 {one array more than drawn fails} -body {
    rings --arrays 3 --rings 2 [drawn pair_ab_ab_clean]
} -result {1 {pair fail: expected 3 mirror arrays, found 2 at (2, 1.34)-(38, 35.38) um, (62, 1.34)-(82, 13.22) um}}

test rings_count-2 {one array fewer than drawn fails} -body {
    rings --arrays 1 --rings 2 [drawn pair_ab_ab_clean]
} -result {1 {pair fail: expected 1 mirror array, found 2 at (2, 1.34)-(38, 35.38) um, (62, 1.34)-(82, 13.22) um}}

test rings_count-3 {one ring more than drawn fails} -body {
    rings --arrays 2 --rings 3 [drawn pair_ab_ab_clean]
} -result {1 {pair fail: expected 3 guard rings, found 2 at (-1, -1)-(41, 37.72) um, (59, -1)-(85, 15.56) um}}

test rings_count-4 {one ring fewer than drawn fails} -body {
    rings --arrays 2 --rings 1 [drawn pair_ab_ab_clean]
} -result {1 {pair fail: expected 1 guard ring, found 2 at (-1, -1)-(41, 37.72) um, (59, -1)-(85, 15.56) um}}

test rings_count-5 {no array expected where one is drawn fails} -body {
    rings --arrays 0 --rings 1 [drawn clean]
} -result {1 {array fail: expected no mirror array, found 1 at (2, 1.34)-(38, 35.38) um}}

test rings_count-6 {no ring expected where one is drawn fails} -body {
    rings --arrays 1 --rings 0 [drawn clean]
} -result {1 {array fail: expected no guard ring, found 1 at (-1, -1)-(41, 37.72) um}}

# files

test rings_file-1 {a missing GDS fails} -body {
    rings --arrays 1 --rings 1 $work/missing.gds
} -result [list 1 "missing fail: $work/missing.gds is missing"]

test rings_file-2 {an empty GDS fails} -body {
    write_file $work/empty.gds {}
    rings --arrays 1 --rings 1 $work/empty.gds
} -result [list 1 "empty fail: $work/empty.gds is empty"]

test rings_file-3 {a text file fails} -body {
    write_file $work/text.gds "not a stream file\n"
    rings --arrays 1 --rings 1 $work/text.gds
} -result [list 1 "text fail: $work/text.gds is not a GDS file"]

test rings_file-4 {a GDS cut short fails} -body {
    set handle [open [drawn clean] rb]
    set head [read $handle 3000]
    close $handle
    set handle [open $work/short.gds wb]
    puts -nonewline $handle $head
    close $handle
    rings --arrays 1 --rings 1 $work/short.gds
} -match glob -result [list 1 "short fail: $work/short.gds could not be read (Unexpected end-of-file *)"]

test rings_file-5 {a GDS header followed by garbage fails} -body {
    set handle [open $work/garbled.gds wb]
    puts -nonewline $handle [binary format H* 000600020258]
    puts -nonewline $handle "garbage after the header"
    close $handle
    rings --arrays 1 --rings 1 $work/garbled.gds
} -match glob -result [list 1 "garbled fail: $work/garbled.gds could not be read (*)"]

test rings_file-6 {a GDS without a cell fails} -body {
    rings --arrays 0 --rings 0 [drawn no_top]
} -result [list 1 "no_top fail: $work/drawn/no_top.gds has no top cell"]

test rings_file-7 {a GDS with two top cells fails} -body {
    rings --arrays 1 --rings 1 [drawn two_tops]
} -result [list 1 "two_tops fail: $work/drawn/two_tops.gds has 2 top cells (array, stray)"]

test rings_file-8 {a folder in place of the GDS fails} -body {
    file mkdir $work/folder.gds
    rings --arrays 1 --rings 1 $work/folder.gds
} -result [list 1 "folder fail: $work/folder.gds is not a file"]

# usage

test rings_usage-1 {no argument is a usage error} -body {
    list [rings] [string match "usage: rings.py*required*" [read_file $work/stderr.txt]]
} -result {{2 {}} 1}

test rings_usage-2 {a count that is no number is a usage error} -body {
    list [rings --arrays one --rings 1 [drawn clean]] [string match "*'one' is not a whole number*" [read_file $work/stderr.txt]]
} -result {{2 {}} 1}

test rings_usage-3 {a negative count is a usage error} -body {
    list [rings --arrays 1 --rings -1 [drawn clean]] [string match "*'-1' is negative*" [read_file $work/stderr.txt]]
} -result {{2 {}} 1}

test rings_usage-4 {a missing ring count is a usage error} -body {
    lindex [rings --arrays 1 [drawn clean]] 0
} -result 2

test rings_usage-5 {two files are a usage error} -body {
    lindex [rings --arrays 1 --rings 1 [drawn clean] [drawn clean]] 0
} -result 2

# tolerances of check/rings.py

test rings_tolerance-1 {arrays 10 um apart are one array} -body {
    rings --arrays 2 --rings 0 [drawn apart_10]
} -result {1 {apart fail: expected 2 mirror arrays, found 1 at (2, 1.34)-(52, 13.22) um}}

test rings_tolerance-2 {arrays 10.01 um apart are two} -body {
    rings --arrays 2 --rings 0 [drawn apart_10.01]
} -result {0 {apart pass: 2 mirror arrays (4 active, 20 dummy cells) with full dummy rings, no guard ring}}

test rings_tolerance-3 {ring contacts 0.40 um apart make a closed row} -body {
    rings --arrays 0 --rings 1 [drawn spacing_0.40]
} -result {0 {spaced pass: no mirror array, 1 closed guard ring}}

test rings_tolerance-4 {ring contacts 0.41 um apart leave the row open} -body {
    rings --arrays 0 --rings 1 [drawn spacing_0.41]
} -result {1 {spaced fail: guard ring at (-0.5, -0.5)-(21.09, 21.09) um is open: gap in the contact row at (0.035, -0.25) um}}

# legs of 0.05 um along the top and bottom rows and the rest along the sides
test rings_tolerance-5 {a contact gap of 0.55 um around a corner is closed} -body {
    rings --arrays 0 --rings 1 [drawn corner_0.55]
} -result {0 {cornered pass: no mirror array, 1 closed guard ring}}

test rings_tolerance-6 {a contact gap of 0.56 um around a corner is open} -body {
    rings --arrays 0 --rings 1 [drawn corner_0.56]
} -result {1 {cornered fail: guard ring at (-0.5, -0.5)-(20.32, 20.56) um is open: gap in the contact row at (20.07, -0.25) um}}

# legs of 0.26 um along the sides and the given one along the rows
test rings_tolerance-7 {a corner with a leg of 0.17 um is closed} -body {
    rings --arrays 0 --rings 1 [drawn reach_0.17]
} -result {0 {cornered pass: no mirror array, 1 closed guard ring}}

test rings_tolerance-8 {a corner with both legs of 0.18 um or more is open} -body {
    rings --arrays 0 --rings 1 [drawn reach_0.18]
} -result {1 {cornered fail: guard ring at (-0.5, -0.5)-(20.58, 20.06) um is open: gap in the contact row at (20.33, -0.25) um}}

test rings_tolerance-9 {an open tap shape filling half its box is no ring} -body {
    rings --arrays 0 --rings 0 [drawn fill_1.875]
} -result {0 {loop pass: no mirror array, no guard ring}}

test rings_tolerance-10 {an open tap shape filling less than half its box is a broken ring} -body {
    rings --arrays 0 --rings 0 [drawn fill_1.87]
} -result {1 {loop fail: guard ring at (0, 0)-(10, 10) um is open: gap in the tap diffusion at (9.043, 5) um}}

# the spare is 4 um wide, so its centre stays in its column up to a 2 um shift
test rings_tolerance-11 {a spare shifted 1.95 um still fills its slot} -body {
    rings --arrays 1 --rings 1 [drawn shift_1.95]
} -result {0 {array pass: 1 mirror array (8 active, 17 dummy cells) with full dummy rings, 1 closed guard ring}}

test rings_tolerance-12 {a spare shifted 2.05 um leaves its slot} -body {
    rings --arrays 1 --rings 1 [drawn shift_2.05]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy in the left slot next to the active cell at (12, 8.48) um}}

# columns 2 um wide and 4 um apart: a gap of 10 um holds one more column
test rings_tolerance-13 {a column gap of 9.99 um holds no empty column} -body {
    rings --arrays 1 --rings 1 [drawn stretch_5.99]
} -result {0 {small pass: 1 mirror array (2 active, 10 dummy cells) with full dummy rings, 1 closed guard ring}}

test rings_tolerance-14 {a column gap of 10 um holds an empty column} -body {
    rings --arrays 1 --rings 1 [drawn stretch_6]
} -result {1 {small fail: mirror array at (2, 1.34)-(28, 13.22) um: no dummy in the right slot next to the active cell at (15, 7.28) um}}

test rings_tolerance-15 {a missing inner column of cells fails} -body {
    rings --arrays 1 --rings 1 [drawn column]
} -result {1 {small fail: mirror array at (2, 1.34)-(22, 13.22) um: no dummy in the left slot next to the active cell at (15, 7.28) um}}

# cells drawn by the Magic generators

test rings_magic-1 {the default mirror array passes} -body {
    rings --arrays 1 --rings 1 [magic_drawn mirror_array]
} -match glob -result {0 {mirror_array pass: 1 mirror array (* active, * dummy cells) with full dummy rings, 1 closed guard ring}}

test rings_magic-2 {the mirror array without its upper left corner dummy fails} -body {
    rings --arrays 1 --rings 1 [planted mirror_array corner]
} -match glob -result {1 {mirror_array fail: mirror array at * um: no dummy in the upper left slot next to the active cell at * um}}

test rings_magic-3 {the mirror array without a dummy stack on its left side fails} -body {
    rings --arrays 1 --rings 1 [planted mirror_array side]
} -match glob -result {1 {mirror_array fail: mirror array at * um: no dummy in the * slot next to the active cell at * um}}

test rings_magic-4 {the mirror array ring with a gap in its diffusion fails} -body {
    rings --arrays 1 --rings 1 [planted mirror_array activ]
} -match glob -result {1 {mirror_array fail: guard ring at * um is open: gap in the tap diffusion at (*) um}}

test rings_magic-5 {the mirror array ring without one contact fails} -body {
    rings --arrays 1 --rings 1 [planted mirror_array cont]
} -match glob -result {1 {mirror_array fail: guard ring at * um is open: gap in the contact row at (*) um}}

test rings_magic-6 {the mirror array ring with a gap in its metal1 fails} -body {
    rings --arrays 1 --rings 1 [planted mirror_array metal1]
} -match glob -result {1 {mirror_array fail: guard ring at * um is open: gap in Metal1 at (*) um}}

test rings_magic-7 {the mirror array ring without its upper left corner contact fails} -body {
    rings --arrays 1 --rings 1 [planted mirror_array corner_cont]
} -match glob -result {1 {mirror_array fail: guard ring at * um is open: gap in the contact row at (*) um}}

test rings_magic-8 {a stand-alone ring without its upper left corner contact fails} -body {
    rings --arrays 0 --rings 1 [planted guard_ring corner_cont]
} -result {1 {guard_ring fail: guard ring at (-0.5, -0.5)-(20.5, 20.5) um is open: gap in the contact row at (-0.25, 20.25) um}}

test rings_magic-9 {both stand-alone rings pass} -body {
    list [rings --arrays 0 --rings 1 [magic_drawn guard_ring]] [rings --arrays 0 --rings 1 [magic_drawn guard_ring_ptap]]
} -result {{0 {guard_ring pass: no mirror array, 1 closed guard ring}} {0 {guard_ring_ptap pass: no mirror array, 1 closed guard ring}}}

test rings_magic-10 {a unit cell holds no mirror array} -body {
    list [rings --arrays 0 --rings 0 [magic_drawn unit_cell]] [rings --arrays 1 --rings 0 [magic_drawn unit_cell]]
} -match glob -result {{0 {unit_cell pass: no mirror array, no guard ring}} {1 {unit_cell fail: expected 1 mirror array, found none (the cells at * um form no grid of two columns and two rows)}}}

# run time

test rings_time-1 {an array of 1840 transistors under a metal mesh passes within a minute} -body {
    set path [drawn large]
    set start [clock milliseconds]
    set result [rings --arrays 1 --rings 1 $path]
    list $result [expr {[clock milliseconds] - $start < 60000}]
} -result {{0 {large pass: 1 mirror array (270 active, 70 dummy cells) with full dummy rings, 1 closed guard ring}} 1}

# the folder stays for a look after a failure
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $work
}

cleanupTests
