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

proc case {name} {
    return tests/cases/rings/$name.spice
}

proc planted {variant fault} {
    set path $::work/magic/${variant}_$fault.gds
    exec $::python tests/cases/rings/plant.py [magic_drawn $variant] $path $fault
    return $path
}

# one pmos array of 3 x 3 stacks with a spare in the middle, its dummy ring and an ntap ring

test rings_array-1 {a clean array passes} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn clean]
} -result {0 {array pass: 1 mirror array (8 active, 17 dummy cells) with full dummy rings on pitch, 48 active gates as in the schematic, 1 closed guard ring}}

test rings_array-2 {a missing corner dummy fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn corner]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy at the upper left corner position (4, 34.53) um}}

test rings_array-3 {a missing dummy on the top edge next to the corner fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn edge]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy at the upper edge position (12, 34.53) um}}

test rings_array-4 {a missing dummy in the middle of the left side fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn side]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy at the left side position (4, 18.36) um}}

test rings_array-5 {a missing right side of dummy stacks fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn whole_side]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy at the right side position (36, 8.48) um}}

test rings_array-6 {a missing spare dummy inside the array fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn spare]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy at the spare position (20, 18.36) um}}

test rings_array-7 {a missing lower right corner dummy fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn lower_corner]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy at the lower right corner position (36, 2.19) um}}

# the side stack becomes an active cell of the outer column
test rings_array-8 {a side dummy with its gates off the rail fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn untied]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy at the lower left corner position (-4, 2.19) um}}

test rings_array-9 {a clean nmos array of two-finger devices in a ptap ring passes} -body {
    rings --arrays 1 --rings 1 --netlist [case small] [drawn small]
} -result {0 {small pass: 1 mirror array (2 active, 10 dummy cells) with full dummy rings on pitch, 4 active gates as in the schematic, 1 closed guard ring}}

test rings_array-10 {a lone column of a dummy, an active cell and a dummy is no array} -body {
    rings --arrays 0 --rings 1 [drawn lone_column]
} -result {0 {small pass: no mirror array, 1 closed guard ring}}

test rings_array-11 {a lone column fails where an array is expected} -body {
    rings --arrays 1 --rings 1 --netlist [case small] [drawn lone_column]
} -result {1 {small fail: expected 1 mirror array, found none (the cells at (8, 1.34)-(10, 13.22) um form no grid of two columns and two rows)}}

# guard rings

test rings_ring-1 {a gap of one contact width in the ring diffusion fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn ring_activ]
} -result {1 {array fail: guard ring at (-1, -1)-(41, 37.72) um is open: gap in the tap diffusion at (20.17, 37.47) um}}

test rings_ring-2 {a missing contact in the ring fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn ring_cont]
} -result {1 {array fail: guard ring at (-1, -1)-(41, 37.72) um is open: gap in the contact row at (-0.75, 18.36) um}}

test rings_ring-3 {a gap of one contact width in the ring metal1 fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn ring_metal1]
} -result {1 {array fail: guard ring at (-1, -1)-(41, 37.72) um is open: gap in Metal1 at (40.75, 18.44) um}}

test rings_ring-4 {a missing corner contact in the ring fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn ring_corner]
} -result {1 {array fail: guard ring at (-1, -1)-(41, 37.72) um is open: gap in the contact row at (-0.75, 37.47) um}}

# a ring that is no rectangle has its contacts merged within 0.40 um in every direction
test rings_ring-5 {a ring with a spur of tap diffusion passes} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn spur]
} -result {0 {array pass: 1 mirror array (8 active, 17 dummy cells) with full dummy rings on pitch, 48 active gates as in the schematic, 1 closed guard ring}}

test rings_ring-6 {a missing contact in a ring with a spur fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn spur_cont]
} -result {1 {array fail: guard ring at (-1, -1)-(42, 37.72) um is open: gap in the contact row at (-0.75, 18.36) um}}

test rings_ring-7 {a closed ring beside the array fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn ring_apart]
} -result {1 {array fail: guard ring at (49, -1)-(91, 37.72) um encloses no mirror array}}

test rings_ring-8 {an array without a ring passes when no ring is expected} -body {
    rings --arrays 1 --rings 0 --netlist [case array] [drawn no_ring]
} -result {0 {array pass: 1 mirror array (8 active, 17 dummy cells) with full dummy rings on pitch, 48 active gates as in the schematic, no guard ring}}

test rings_ring-9 {an array without a ring fails when a ring is expected} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn no_ring]
} -result {1 {array fail: expected 1 guard ring, found none}}

test rings_ring-10 {an active device outside every ring fails} -body {
    rings --arrays 2 --rings 1 --netlist [case pair] [drawn half_ring]
} -result {1 {pair fail: active device at (69, 6.48) um lies outside every guard ring}}

test rings_ring-11 {a ring without an array passes when no array is expected} -body {
    rings --arrays 0 --rings 1 [drawn no_array]
} -result {0 {ring pass: no mirror array, 1 closed guard ring}}

test rings_ring-12 {a ring without an array fails when an array is expected} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn no_array]
} -result {1 {ring fail: expected 1 mirror array, found none}}

# two unequal arrays: placed A then B or B then A, written in either order, faults at a corner

set pair_pass {pair pass: 2 mirror arrays (10 active, 27 dummy cells) with full dummy rings on pitch, 52 active gates as in the schematic, 2 closed guard rings}
set pair_fail {
    ab_a {pair fail: mirror array at (2, 1.34)-(38, 35.38) um: no dummy at the upper left corner position (4, 34.53) um}
    ab_b {pair fail: mirror array at (62, 1.34)-(82, 13.22) um: no dummy at the upper left corner position (63, 12.12) um}
    ba_a {pair fail: mirror array at (46, 1.34)-(82, 35.38) um: no dummy at the upper left corner position (48, 34.53) um}
    ba_b {pair fail: mirror array at (2, 1.34)-(22, 13.22) um: no dummy at the upper left corner position (3, 12.12) um}
}
set index 0
foreach placement {ab ba} {
    foreach order {ab ba} {
        test rings_pair-[incr index] "placed $placement, written $order: both clean pass" -body {
            rings --arrays 2 --rings 2 --netlist [case pair] [drawn pair_${placement}_${order}_clean]
        } -result [list 0 $pair_pass]
        foreach fault {a b} {
            test rings_pair-[incr index] "placed $placement, written $order: a fault in $fault fails" -body {
                rings --arrays 2 --rings 2 --netlist [case pair] [drawn pair_${placement}_${order}_$fault]
            } -result [list 1 [dict get $pair_fail ${placement}_$fault]]
        }
    }
}

# expected counts one past what the cell holds

test rings_count-1 {one array more than drawn fails} -body {
    rings --arrays 3 --rings 2 --netlist [case pair] [drawn pair_ab_ab_clean]
} -result {1 {pair fail: expected 3 mirror arrays, found 2 at (2, 1.34)-(38, 35.38) um, (62, 1.34)-(82, 13.22) um}}

test rings_count-2 {one array fewer than drawn fails} -body {
    rings --arrays 1 --rings 2 --netlist [case pair] [drawn pair_ab_ab_clean]
} -result {1 {pair fail: expected 1 mirror array, found 2 at (2, 1.34)-(38, 35.38) um, (62, 1.34)-(82, 13.22) um}}

test rings_count-3 {one ring more than drawn fails} -body {
    rings --arrays 2 --rings 3 --netlist [case pair] [drawn pair_ab_ab_clean]
} -result {1 {pair fail: expected 3 guard rings, found 2 at (-1, -1)-(41, 37.72) um, (59, -1)-(85, 15.56) um}}

test rings_count-4 {one ring fewer than drawn fails} -body {
    rings --arrays 2 --rings 1 --netlist [case pair] [drawn pair_ab_ab_clean]
} -result {1 {pair fail: expected 1 guard ring, found 2 at (-1, -1)-(41, 37.72) um, (59, -1)-(85, 15.56) um}}

test rings_count-5 {no array expected where one is drawn fails} -body {
    rings --arrays 0 --rings 1 [drawn clean]
} -result {1 {array fail: expected no mirror array, found 1 at (2, 1.34)-(38, 35.38) um}}

test rings_count-6 {no ring expected where one is drawn fails} -body {
    rings --arrays 1 --rings 0 --netlist [case array] [drawn clean]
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
    rings --arrays 1 --rings 1 --netlist [case array] [drawn two_tops]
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
    list [rings --arrays one --rings 1 --netlist [case array] [drawn clean]] [string match "*'one' is not a whole number*" [read_file $work/stderr.txt]]
} -result {{2 {}} 1}

test rings_usage-3 {a negative count is a usage error} -body {
    list [rings --arrays 1 --rings -1 --netlist [case array] [drawn clean]] [string match "*'-1' is negative*" [read_file $work/stderr.txt]]
} -result {{2 {}} 1}

test rings_usage-4 {a missing ring count is a usage error} -body {
    lindex [rings --arrays 1 [drawn clean]] 0
} -result 2

test rings_usage-5 {two files are a usage error} -body {
    lindex [rings --arrays 1 --rings 1 --netlist [case array] [drawn clean] [drawn clean]] 0
} -result 2

# tolerances of check/rings.py

test rings_tolerance-1 {arrays 10 um apart are one array} -body {
    rings --arrays 2 --rings 0 --netlist [case apart] [drawn apart_10]
} -result {1 {apart fail: expected 2 mirror arrays, found 1 at (2, 1.34)-(52, 13.22) um}}

test rings_tolerance-2 {arrays 10.01 um apart are two} -body {
    rings --arrays 2 --rings 0 --netlist [case apart] [drawn apart_10.01]
} -result {0 {apart pass: 2 mirror arrays (4 active, 20 dummy cells) with full dummy rings on pitch, 16 active gates as in the schematic, no guard ring}}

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

# cells on a 0.005 um grid: 0.01 um is the tolerance, 0.015 the next step past it
test rings_tolerance-11 {a spare shifted 0.01 um stays on its column} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn shift_0.01]
} -result {0 {array pass: 1 mirror array (8 active, 17 dummy cells) with full dummy rings on pitch, 48 active gates as in the schematic, 1 closed guard ring}}

test rings_tolerance-12 {a spare shifted 0.015 um stands off its column} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn shift_0.015]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: the cell at (19.985, 18.36) um stands 0.015 um off its column}}

test rings_tolerance-16 {a spare shifted 1.95 um stands off its column} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn shift_1.95]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: the cell at (18.05, 18.36) um stands 1.95 um off its column}}

# the spare is 4 um wide, so a shift past 2 um takes its centre out of its
# column; its island still overlaps the column
test rings_tolerance-17 {a spare shifted 2.05 um stands off its column} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn shift_2.05]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: the cell at (17.95, 18.36) um stands 2.05 um off its column}}

test rings_tolerance-18 {a ring row finger raised 0.01 um stays on its row} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn lift_0.01]
} -result {0 {array pass: 1 mirror array (8 active, 17 dummy cells) with full dummy rings on pitch, 48 active gates as in the schematic, 1 closed guard ring}}

test rings_tolerance-19 {a ring row finger raised 0.015 um stands off its row} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn lift_0.015]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.395) um: the cell at (20, 34.545) um stands 0.015 um off its row}}

test rings_tolerance-20 {a side column shifted 0.01 um stays on the pitch} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn sidecolumn_0.01]
} -result {0 {array pass: 1 mirror array (8 active, 17 dummy cells) with full dummy rings on pitch, 48 active gates as in the schematic, 1 closed guard ring}}

test rings_tolerance-21 {a side column shifted 0.015 um stands off the pitch} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn sidecolumn_0.015]
} -result {1 {array fail: mirror array at (2, 1.34)-(38.015, 35.38) um: the column at x = 36.015 um stands 0.015 um off the 8 um pitch of the columns}}

test rings_tolerance-22 {a stack row raised 0.01 um stays on the pitch} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn stackrow_0.01]
} -result {0 {array pass: 1 mirror array (8 active, 17 dummy cells) with full dummy rings on pitch, 48 active gates as in the schematic, 1 closed guard ring}}

test rings_tolerance-23 {a stack row raised 0.015 um stands off the pitch} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn stackrow_0.015]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: the stack row at y = 18.375 um stands 0.015 um off the 9.88 um pitch of the stack rows}}

test rings_tolerance-24 {the top ring row raised 0.01 um stays in place} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn ringrow_0.01]
} -result {0 {array pass: 1 mirror array (8 active, 17 dummy cells) with full dummy rings on pitch, 48 active gates as in the schematic, 1 closed guard ring}}

test rings_tolerance-25 {the top ring row raised 0.015 um stands off} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn ringrow_0.015]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.395) um: the ring rows stand 6.29 um below and 6.305 um above the stack rows next to them}}

# two cells off their columns by unequal amounts, in both orders: the larger is named
test rings_tolerance-26 {a side dummy 0.05 um and a side dummy 0.1 um off: the second is named} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn shifts_0.05_0.1]
} -result {1 {array fail: mirror array at (1.95, 1.34)-(38.1, 35.38) um: the cell at (36.1, 8.48) um stands 0.1 um off its column}}

test rings_tolerance-27 {a side dummy 0.1 um and a side dummy 0.05 um off: the first is named} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn shifts_0.1_0.05]
} -result {1 {array fail: mirror array at (1.9, 1.34)-(38.05, 35.38) um: the cell at (3.9, 18.36) um stands 0.1 um off its column}}

# columns 2 um wide and 4 um apart: a gap of 10 um holds one more column
test rings_tolerance-13 {a column gap of 9.99 um holds no empty column, and the last column stands off the pitch} -body {
    rings --arrays 1 --rings 1 --netlist [case small] [drawn stretch_5.99]
} -result {1 {small fail: mirror array at (2, 1.34)-(27.99, 13.22) um: the column at x = 26.99 um stands 5.99 um off the 6 um pitch of the columns}}

test rings_tolerance-14 {a column gap of 10 um holds an empty column} -body {
    rings --arrays 1 --rings 1 --netlist [case small] [drawn stretch_6]
} -result {1 {small fail: mirror array at (2, 1.34)-(28, 13.22) um: no dummy at the lower right corner position (21, 2.44) um}}

test rings_tolerance-15 {a missing inner column of cells fails} -body {
    rings --arrays 1 --rings 1 --netlist [case small] [drawn column]
} -result {1 {small fail: mirror array at (2, 1.34)-(22, 13.22) um: no dummy at the lower left corner position (9, 2.44) um}}

# gates of each dummy

test rings_kind-1 {a side stack with one finger fewer fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn short_side]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: the dummy at the left side position (4, 18.25) um holds 5 gates, where an active stack holds 6}}

test rings_kind-2 {a spare with one finger fewer fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn short_spare]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: the dummy at the spare position (20, 18.25) um holds 5 gates, where an active stack holds 6}}

test rings_kind-3 {a spare with longer gates fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn long_spare]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: the dummy at the spare position (20, 18.47) um holds a gate of W 4 um and L 0.6 um, unlike the gates of the most common active stack}}

test rings_kind-4 {a ring row dummy of two fingers fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn doubled_edge]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 36.48) um: the dummy at the upper edge position (20, 34.64) um holds 2 gates, where a ring row holds one}}

test rings_kind-5 {a corner dummy with a longer gate fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn long_corner]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: the dummy at the lower left corner position (4, 2.2) um holds a gate of W 4 um and L 0.6 um, unlike the gates of the most common active stack}}

# the most common active stack is the reference, whichever kind is more common
test rings_kind-6 {three narrow stacks among five wide ones: the dummies match the wide ones} -body {
    rings --arrays 1 --rings 1 --netlist [case array_narrow_3] [drawn narrow_3]
} -result {0 {array pass: 1 mirror array (8 active, 17 dummy cells) with full dummy rings on pitch, 48 active gates as in the schematic, 1 closed guard ring}}

test rings_kind-7 {five narrow stacks among three wide ones: the wide dummies fail} -body {
    rings --arrays 1 --rings 1 --netlist [case array_narrow_5] [drawn narrow_5]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: the dummy at the lower left corner position (4, 2.19) um holds a gate of W 4 um and L 0.5 um, unlike the gates of the most common active stack}}

# two side columns off the pitch by unequal amounts, in both orders: the larger is named
test rings_tolerance-28 {the left column 0.05 um out and the right 0.1 um out: the right is named} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn sidecolumns_0.05_0.1]
} -result {1 {array fail: mirror array at (1.95, 1.34)-(38.1, 35.38) um: the column at x = 36.1 um stands 0.1 um off the 8 um pitch of the columns}}

test rings_tolerance-29 {the left column 0.1 um out and the right 0.05 um out: the left is named} -body {
    rings --arrays 1 --rings 1 --netlist [case array] [drawn sidecolumns_0.1_0.05]
} -result {1 {array fail: mirror array at (1.9, 1.34)-(38.05, 35.38) um: the column at x = 3.9 um stands 0.1 um off the 8 um pitch of the columns}}

# active gates against the schematic netlist

test rings_netlist-1 {a netlist in two subcircuits with a continued line passes} -body {
    rings --arrays 1 --rings 1 --netlist [case array_split] [drawn clean]
} -result {0 {array pass: 1 mirror array (8 active, 17 dummy cells) with full dummy rings on pitch, 48 active gates as in the schematic, 1 closed guard ring}}

test rings_netlist-2 {a schematic of one stack fewer fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array_fewer] [drawn clean]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: 48 active pmos gates of W 4 um and L 0.5 um are drawn in the cell, where its schematic netlist holds 42}}

test rings_netlist-3 {a schematic of one stack more fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array_more] [drawn clean]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: 48 active pmos gates of W 4 um and L 0.5 um are drawn in the cell, where its schematic netlist holds 54}}

test rings_netlist-4 {a schematic of another gate length fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array_length] [drawn clean]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: 48 active pmos gates of W 4 um and L 0.5 um are drawn in the cell, where its schematic netlist holds 0}}

test rings_netlist-5 {a schematic of nmos in place of pmos fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array_nmos] [drawn clean]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: 48 active pmos gates of W 4 um and L 0.5 um are drawn in the cell, where its schematic netlist holds 0}}

test rings_netlist-6 {a missing netlist fails} -body {
    rings --arrays 1 --rings 1 --netlist $work/missing.spice [drawn clean]
} -result [list 1 "array fail: netlist $work/missing.spice is missing"]

test rings_netlist-7 {an empty netlist fails} -body {
    write_file $work/empty.spice {}
    rings --arrays 1 --rings 1 --netlist $work/empty.spice [drawn clean]
} -result [list 1 "array fail: netlist $work/empty.spice is empty"]

test rings_netlist-8 {no netlist where an array is found fails} -body {
    rings --arrays 1 --rings 1 [drawn clean]
} -result {1 {array fail: no schematic netlist was given to count the active gates of the mirror arrays against}}

test rings_netlist-9 {a line of another element fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array_garbled] [drawn clean]
} -result {1 {array fail: netlist tests/cases/rings/array_garbled.spice line 4 is not understood: R1 d s 1k}}

test rings_netlist-10 {a model that is no transistor and no subcircuit fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array_model] [drawn clean]
} -result {1 {array fail: netlist tests/cases/rings/array_model.spice line 4: model nokit_pmos is no kit transistor and no subcircuit}}

test rings_netlist-11 {a width that is no number fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array_number] [drawn clean]
} -result {1 {array fail: netlist tests/cases/rings/array_number.spice line 3: w=wide is no positive number}}

test rings_netlist-12 {a netlist without the cell's subcircuit fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array_other] [drawn clean]
} -result {1 {array fail: netlist tests/cases/rings/array_other.spice has no subcircuit array}}

test rings_netlist-13 {a subcircuit without its end fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array_open] [drawn clean]
} -result {1 {array fail: netlist tests/cases/rings/array_open.spice ends inside a subcircuit}}

test rings_netlist-14 {a subcircuit that calls itself fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array_loop] [drawn clean]
} -result {1 {array fail: netlist tests/cases/rings/array_loop.spice: subcircuit array calls itself}}

test rings_netlist-15 {a schematic with the stack gates on the body net fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array_railed] [drawn clean]
} -result {1 {array fail: mirror array at (2, 1.34)-(38, 35.38) um: 0 active pmos gates of W 4 um and L 0.5 um have their gate on a rail in the cell, where its schematic netlist has 48}}

test rings_netlist-16 {an instance with fewer nodes than its subcircuit has ports fails} -body {
    rings --arrays 1 --rings 1 --netlist [case array_ports] [drawn clean]
} -result {1 {array fail: netlist tests/cases/rings/array_ports.spice line 3: 3 nodes for the 4 ports of half}}

# cells drawn by the Magic generators

test rings_magic-1 {the default mirror array passes} -body {
    rings --arrays 1 --rings 1 --netlist build/netlist/mirror_array.spice [magic_drawn mirror_array]
} -match glob -result {0 {mirror_array pass: 1 mirror array (4 active, 14 dummy cells) with full dummy rings on pitch, 16 active gates as in the schematic, 1 closed guard ring}}

test rings_magic-2 {the mirror array without its upper left corner dummy fails} -body {
    rings --arrays 1 --rings 1 --netlist build/netlist/mirror_array.spice [planted mirror_array corner]
} -match glob -result {1 {mirror_array fail: mirror array at (2, 0.5)-(58, 21.58) um: no dummy at the upper left corner position (5, 19.98) um}}

test rings_magic-3 {the mirror array without a dummy stack on its left side fails} -body {
    rings --arrays 1 --rings 1 --netlist build/netlist/mirror_array.spice [planted mirror_array side]
} -match glob -result {1 {mirror_array fail: mirror array at (2, 0.5)-(58, 21.58) um: no dummy at the left side position (5, 11.04) um}}

test rings_magic-4 {the mirror array ring with a gap in its diffusion fails} -body {
    rings --arrays 1 --rings 1 --netlist build/netlist/mirror_array.spice [planted mirror_array activ]
} -match glob -result {1 {mirror_array fail: guard ring at * um is open: gap in the tap diffusion at (*) um}}

test rings_magic-5 {the mirror array ring without one contact fails} -body {
    rings --arrays 1 --rings 1 --netlist build/netlist/mirror_array.spice [planted mirror_array cont]
} -match glob -result {1 {mirror_array fail: guard ring at * um is open: gap in the contact row at (*) um}}

test rings_magic-6 {the mirror array ring with a gap in its metal1 fails} -body {
    rings --arrays 1 --rings 1 --netlist build/netlist/mirror_array.spice [planted mirror_array metal1]
} -match glob -result {1 {mirror_array fail: guard ring at * um is open: gap in Metal1 at (*) um}}

test rings_magic-7 {the mirror array ring without its upper left corner contact fails} -body {
    rings --arrays 1 --rings 1 --netlist build/netlist/mirror_array.spice [planted mirror_array corner_cont]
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

# faults drawn by tests/cases/rings/edit.py on copies of the built cells: side stacks
# with gates cut, outer dummies removed, ring row fingers moved toward the ring and
# the gate line strapped to a dummy gate; each must fail

proc edited {cell variant array} {
    set path $::work/edited/$cell.$variant[expr {$array eq {} ? {} : ".$array"}].gds
    file mkdir $::work/edited
    exec $::python tests/cases/rings/edit.py build/gds/$cell.gds $path $variant {*}$array
    return $path
}

set built_faults {
    {mirror_array fingers_side_lower_left {} {mirror array at (2, 0.5)-(58, 21.58) um: the dummy at the left side position (5, 11.04) um holds 3 gates, where an active stack holds 4}}
    {mirror_array fingers_side_left {} {mirror array at (2, 0.5)-(58, 21.58) um: the dummy at the left side position (5, 11.04) um holds 3 gates, where an active stack holds 4}}
    {mirror_array fingers_side_right {} {mirror array at (2, 0.5)-(58, 21.58) um: the dummy at the right side position (55, 11.04) um holds 3 gates, where an active stack holds 4}}
    {mirror_array fingers_side_left_lone {} {mirror array at (2, 0.5)-(58, 21.58) um: the dummy at the left side position (5, 11.04) um holds 1 gate, where an active stack holds 4}}
    {unit_array fingers_side_lower_left {} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: the dummy at the left side position (7.2, 17.64) um holds 5 gates, where an active stack holds 6}}
    {unit_array fingers_side_left {} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: the dummy at the left side position (7.2, 177.8) um holds 5 gates, where an active stack holds 6}}
    {unit_array fingers_side_right {} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: the dummy at the right side position (280.8, 177.8) um holds 5 gates, where an active stack holds 6}}
    {unit_array fingers_side_left_lone {} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: the dummy at the left side position (7.2, 177.8) um holds 1 gate, where an active stack holds 6}}
    {nmos_array fingers_side_lower_left {} {mirror array at (1.2, 0.5)-(104.2, 279.1) um: the dummy at the left side position (1.7, 17.44) um holds 1 gate, where an active stack holds 2}}
    {nmos_array fingers_side_left {} {mirror array at (1.2, 0.5)-(104.2, 279.1) um: the dummy at the left side position (1.7, 139.8) um holds 1 gate, where an active stack holds 2}}
    {nmos_array fingers_side_right {} {mirror array at (1.2, 0.5)-(104.2, 279.1) um: the dummy at the right side position (103.7, 139.8) um holds 1 gate, where an active stack holds 2}}
    {nmos_array fingers_side_left_lone {} {mirror array at (1.2, 0.5)-(104.2, 279.1) um: the dummy at the left side position (1.7, 139.8) um holds 1 gate, where an active stack holds 2}}
    {bank fingers_side_left {bank_units} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: the dummy at the left side position (7.2, 177.8) um holds 5 gates, where an active stack holds 6}}
    {bank fingers_side_left {bank_mirror} {mirror array at (297.2, 0.5)-(400.2, 279.1) um: the dummy at the left side position (297.7, 139.8) um holds 1 gate, where an active stack holds 2}}
    {mirror_array removed_corner_lower_left {} {mirror array at (2, 0.5)-(58, 21.58) um: no dummy at the lower left corner position (5, 2.1) um}}
    {mirror_array removed_corner_lower_right {} {mirror array at (2, 0.5)-(58, 21.58) um: no dummy at the lower right corner position (55, 2.1) um}}
    {mirror_array removed_corner_upper_left {} {mirror array at (2, 0.5)-(58, 21.58) um: no dummy at the upper left corner position (5, 19.98) um}}
    {mirror_array removed_corner_upper_right {} {mirror array at (2, 0.5)-(58, 21.58) um: no dummy at the upper right corner position (55, 19.98) um}}
    {unit_array removed_corner_lower_left {} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: no dummy at the lower left corner position (7.2, 3.1) um}}
    {unit_array removed_corner_lower_right {} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: no dummy at the lower right corner position (280.8, 3.1) um}}
    {unit_array removed_corner_upper_left {} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: no dummy at the upper left corner position (7.2, 329.62) um}}
    {unit_array removed_corner_upper_right {} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: no dummy at the upper right corner position (280.8, 329.62) um}}
    {unit_array removed_side_lower_left {} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: no dummy at the left side position (7.2, 17.64) um}}
    {unit_array removed_side_upper_right {} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: no dummy at the right side position (280.8, 315.08) um}}
    {nmos_array removed_corner_lower_left {} {mirror array at (1.2, 0.5)-(104.2, 279.1) um: no dummy at the lower left corner position (1.7, 4.35) um}}
    {nmos_array removed_corner_lower_right {} {mirror array at (1.2, 0.5)-(104.2, 279.1) um: no dummy at the lower right corner position (103.7, 4.35) um}}
    {nmos_array removed_corner_upper_left {} {mirror array at (1.2, 0.5)-(104.2, 279.1) um: no dummy at the upper left corner position (1.7, 275.25) um}}
    {nmos_array removed_corner_upper_right {} {mirror array at (1.2, 0.5)-(104.2, 279.1) um: no dummy at the upper right corner position (103.7, 275.25) um}}
    {bank removed_corner_lower_left {bank_units} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: no dummy at the lower left corner position (7.2, 3.1) um}}
    {bank removed_corner_lower_right {bank_units} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: no dummy at the lower right corner position (280.8, 3.1) um}}
    {bank removed_corner_upper_left {bank_units} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: no dummy at the upper left corner position (7.2, 329.62) um}}
    {bank removed_corner_upper_right {bank_units} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: no dummy at the upper right corner position (280.8, 329.62) um}}
    {bank removed_side_lower_left {bank_units} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: no dummy at the left side position (7.2, 17.64) um}}
    {bank removed_side_upper_right {bank_units} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: no dummy at the right side position (280.8, 315.08) um}}
    {bank removed_corner_lower_left {bank_mirror} {mirror array at (297.2, 0.5)-(400.2, 279.1) um: no dummy at the lower left corner position (297.7, 4.35) um}}
    {bank removed_corner_lower_right {bank_mirror} {mirror array at (297.2, 0.5)-(400.2, 279.1) um: no dummy at the lower right corner position (399.7, 4.35) um}}
    {bank removed_corner_upper_left {bank_mirror} {mirror array at (297.2, 0.5)-(400.2, 279.1) um: no dummy at the upper left corner position (297.7, 275.25) um}}
    {bank removed_corner_upper_right {bank_mirror} {mirror array at (297.2, 0.5)-(400.2, 279.1) um: no dummy at the upper right corner position (399.7, 275.25) um}}
    {mirror_array moved_corner_lower_left_0.9 {} {mirror array at (1.1, 0.5)-(58, 21.58) um: the cell at (4.1, 2.1) um stands 0.9 um off its column}}
    {mirror_array moved_corner_lower_left_0.02 {} {mirror array at (1.98, 0.5)-(58, 21.58) um: the cell at (4.98, 2.1) um stands 0.02 um off its column}}
    {mirror_array moved_top_middle_0.355 {} {mirror array at (2, 0.5)-(58, 21.935) um: the cell at (35, 20.335) um stands 0.355 um off its row}}
    {mirror_array moved_top_middle_0.02 {} {mirror array at (2, 0.5)-(58, 21.6) um: the cell at (35, 20) um stands 0.02 um off its row}}
    {unit_array moved_corner_lower_left_0.9 {} {mirror array at (1.3, 0.5)-(285.8, 332.22) um: the cell at (6.3, 3.1) um stands 0.9 um off its column}}
    {unit_array moved_corner_lower_left_0.02 {} {mirror array at (2.18, 0.5)-(285.8, 332.22) um: the cell at (7.18, 3.1) um stands 0.02 um off its column}}
    {unit_array moved_top_middle_0.355 {} {mirror array at (2.2, 0.5)-(285.8, 332.575) um: the cell at (151.2, 329.975) um stands 0.355 um off its row}}
    {unit_array moved_top_middle_0.02 {} {mirror array at (2.2, 0.5)-(285.8, 332.24) um: the cell at (151.2, 329.64) um stands 0.02 um off its row}}
    {nmos_array moved_corner_lower_left_0.9 {} {mirror array at (0.3, 0.5)-(104.2, 279.1) um: the cell at (0.8, 4.35) um stands 0.9 um off its column}}
    {nmos_array moved_corner_lower_left_0.02 {} {mirror array at (1.18, 0.5)-(104.2, 279.1) um: the cell at (1.68, 4.35) um stands 0.02 um off its column}}
    {nmos_array moved_top_middle_0.355 {} {mirror array at (1.2, 0.5)-(104.2, 279.455) um: the cell at (52.7, 275.605) um stands 0.355 um off its row}}
    {nmos_array moved_top_middle_0.02 {} {mirror array at (1.2, 0.5)-(104.2, 279.12) um: the cell at (52.7, 275.27) um stands 0.02 um off its row}}
    {mirror_array strap_side_left {} {mirror array at (2, 0.5)-(58, 21.58) um: 8 active nmos gates of W 6 um and L 2 um are drawn in the cell, where its schematic netlist holds 16}}
    {unit_array strap_side_left {} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: 488 active pmos gates of W 10 um and L 4 um have their gate on a rail in the cell, where its schematic netlist has 0}}
    {nmos_array strap_side_left {} {mirror array at (1.2, 0.5)-(104.2, 279.1) um: 862 active nmos gates of W 1 um and L 6.5 um have their gate on a rail in the cell, where its schematic netlist has 0}}
    {bank strap_side_left {bank_units} {mirror array at (2.2, 0.5)-(285.8, 332.22) um: 488 active pmos gates of W 10 um and L 4 um have their gate on a rail in the cell, where its schematic netlist has 0}}
    {bank strap_side_left {bank_mirror} {mirror array at (297.2, 0.5)-(400.2, 279.1) um: 862 active nmos gates of W 1 um and L 6.5 um have their gate on a rail in the cell, where its schematic netlist has 0}}
}

test rings_built-0 {the built unit array passes} -body {
    rings --arrays 1 --rings 1 --netlist build/netlist/unit_array.spice build/gds/unit_array.gds
} -result {0 {unit_array pass: 1 mirror array (244 active, 76 dummy cells) with full dummy rings on pitch, 1464 active gates as in the schematic, 1 closed guard ring}}

set index 0
foreach entry $built_faults {
    lassign $entry cell variant array says
    set count [expr {$cell eq "bank" ? 2 : 1}]
    test rings_built-[incr index] "$cell $variant $array fails" -body {
        rings --arrays $count --rings $count --netlist build/netlist/$cell.spice [edited $cell $variant $array]
    } -result [list 1 "$cell fail: $says"]
}

# run time

test rings_time-1 {an array of 1840 transistors under a metal mesh passes within a minute} -body {
    set path [drawn large]
    set start [clock milliseconds]
    set result [rings --arrays 1 --rings 1 --netlist [case large] $path]
    list $result [expr {[clock milliseconds] - $start < 60000}]
} -result {{0 {large pass: 1 mirror array (270 active, 70 dummy cells) with full dummy rings on pitch, 1620 active gates as in the schematic, 1 closed guard ring}} 1}

# the folder stays for a look after a failure
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $work
}

cleanupTests
