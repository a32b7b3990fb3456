package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
set magicrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
if {![info exists env(PYTHON_EXE)]} {
    set env(PYTHON_EXE) /opt/eda/bin/python3
}

source lib/mirror_array.tcl
source sizing/sizes.tcl

set work build/tests/array.[pid]
file delete -force $work

proc unit_counts {sizes} {
    set counts {}
    for {set unit 1} {$unit <= [dict get $sizes units]} {incr unit} {
        dict set counts u$unit [dict get $sizes stacks_per_unit]
    }
    dict set counts ref [dict get $sizes stacks_reference]
    return $counts
}

proc counts_of {pattern} {
    set counts {}
    foreach row $pattern {
        foreach name $row {
            dict incr counts $name
        }
    }
    return [lsort -stride 2 $counts]
}

proc point_symmetric {pattern} {
    set rows [llength $pattern]
    set columns [llength [lindex $pattern 0]]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[lindex $pattern $row $column] ne [lindex $pattern [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]} {
                return 0
            }
        }
    }
    return 1
}

# pattern_size and pattern_centroids

test pattern-1 {a pattern with no rows is refused} -body {
    prim::pattern_size {}
} -returnCodes error -result "pattern: no rows"

test pattern-2 {rows of unequal length are refused} -body {
    prim::pattern_size {{A B} {A}}
} -returnCodes error -result "pattern: row 'A' has 1 positions, not 2"

test pattern-3 {a name that is no device name is refused} -body {
    prim::pattern_size {{A 1B}}
} -returnCodes error -result "pattern: '1B' is not a device name"

test pattern-4 {centroids in grid steps from the centre, spares left out} -body {
    prim::pattern_centroids {{A B -} {A - B}}
} -result {A {2 -1.0 0.0} B {2 0.5 0.0}}

test pattern-5 {a row above the centre counts upwards} -body {
    prim::pattern_centroids {{A A} {B B}}
} -result {A {2 0.0 0.5} B {2 0.0 -0.5}}

# pattern_check

test pattern_check-1 {ABBA has both centroids on the centre} -body {
    prim::pattern_check {{A B B A}} 0
} -result {A {2 0.0 0.0} B {2 0.0 0.0}}

# A at columns 0 and 2 of 0..3: 0.5 steps left of the centre
test pattern_check-2 {an offset of 0.5 steps passes a tolerance of 0.5} -body {
    dict get [prim::pattern_check {{A B A B}} 0.5] A
} -result {2 -0.5 0.0}

test pattern_check-3 {an offset of 0.5 steps fails a tolerance of 0.49} -body {
    prim::pattern_check {{A B A B}} 0.49
} -returnCodes error -result "pattern: the centroid of A lies 0.500 grid steps from the array centre (-0.500 across, +0.000 up), more than 0.49"

test pattern_check-4 {the device that is off is named when it comes first} -body {
    prim::pattern_check {{A B B -}} 0.01
} -returnCodes error -result "pattern: the centroid of A lies 1.500 grid steps from the array centre (-1.500 across, +0.000 up), more than 0.01"

test pattern_check-5 {the device that is off is named when it comes second} -body {
    prim::pattern_check {{- B B A}} 0.01
} -returnCodes error -result "pattern: the centroid of A lies 1.500 grid steps from the array centre (+1.500 across, +0.000 up), more than 0.01"

test pattern_check-6 {a vertical offset is caught as well} -body {
    prim::pattern_check {{A A} {B B}} 0.1
} -returnCodes error -match glob -result "pattern: the centroid of A lies 0.500 grid steps * (+0.000 across, +0.500 up), more than 0.1"

test pattern_check-7 {a negative tolerance is refused} -body {
    prim::pattern_check {{A B B A}} -1
} -returnCodes error -result "pattern: tolerance must be a number of grid steps of at least 0, not '-1'"

test pattern_check-8 {a pattern of spares only is refused} -body {
    prim::pattern_check {{- -}} 0
} -returnCodes error -result "pattern: no device"

# common_centroid

test common_centroid-1 {two devices of two cells in a row give ABBA} -body {
    prim::common_centroid {A 2 B 2} 1 4
} -result {{A B B A}}

test common_centroid-2 {an odd count takes the centre of an odd grid} -body {
    prim::common_centroid {A 3 B 2} 1 5
} -result {{A B A B A}}

test common_centroid-3 {two odd counts are refused} -body {
    prim::common_centroid {A 3 B 3} 1 6
} -returnCodes error -result "common_centroid: A, B need the centre position, and a 1 x 6 grid has 0"

test common_centroid-4 {more cells than positions are refused} -body {
    prim::common_centroid {A 4 B 4} 2 3
} -returnCodes error -result "common_centroid: 8 cells do not fit 2 x 3 positions"

test common_centroid-5 {a count of zero is refused} -body {
    prim::common_centroid {A 0} 2 2
} -returnCodes error -result "common_centroid: the count of A must be a positive integer, not '0'"

test common_centroid-6 {a centre device without a count is refused} -body {
    prim::common_centroid {A 2} 1 2 R
} -returnCodes error -result "common_centroid: centre device 'R' has no count"

test common_centroid-7 {rows that are no integer are refused} -body {
    prim::common_centroid {A 2} 1.5 2
} -returnCodes error -result "common_centroid: rows must be a positive integer, not '1.5'"

test common_centroid-8 {an odd number of spares takes the centre} -body {
    prim::common_centroid {A 2 B 2} 1 5
} -result {{A B - B A}}

# the drawn unit array: 6 units of 40 stacks and the reference of 4 on 14 x 18
test common_centroid-9 {the unit array pattern holds every stack of sizing/sizes.tcl} -body {
    set pattern [prim::common_centroid [unit_counts $sizes] 14 18 ref]
    counts_of $pattern
} -result [lsort -stride 2 [concat - 8 [unit_counts $sizes]]]

test common_centroid-10 {the unit array pattern is point-symmetric with every centroid on the centre} -body {
    set pattern [prim::common_centroid [unit_counts $sizes] 14 18 ref]
    set centroids [prim::pattern_check $pattern 1e-9]
    list [point_symmetric $pattern] [dict size $centroids]
} -result {1 7}

test common_centroid-11 {the reference takes the middle 2 x 2 and the spares the corners} -body {
    set pattern [prim::common_centroid [unit_counts $sizes] 14 18 ref]
    list [lrange [lindex $pattern 6] 8 9] [lrange [lindex $pattern 7] 8 9] \
        [lindex $pattern 0 0] [lindex $pattern 0 17] [lindex $pattern 13 0] [lindex $pattern 13 17]
} -result {{ref ref} {ref ref} - - - -}

test common_centroid-12 {every unit holds 3 positions of a full row} -body {
    set pattern [prim::common_centroid [unit_counts $sizes] 14 18 ref]
    set spread {}
    foreach row [lrange $pattern 2 5] {
        dict set spread [counts_of $row] 1
    }
    dict keys $spread
} -result {{u1 3 u2 3 u3 3 u4 3 u5 3 u6 3}}

# mirror_array_check

test mirror_array_check-1 {the defaults are accepted with the rail and pitch filled in} -body {
    set checked [prim::mirror_array_check {}]
    list [dict get $checked rail] [dict get $checked pitch] [dict get $checked cell labels]
} -result {vss 10.0 0}

test mirror_array_check-2 {a pmos cell takes vdd as its rail} -body {
    set cell [dict merge [dict get [prim::mirror_array_defaults] cell] {type pmos}]
    dict get [prim::mirror_array_check [list cell $cell]] rail
} -result vdd

test mirror_array_check-3 {an unknown parameter is refused} -body {
    prim::mirror_array_check {rows 2}
} -returnCodes error -result "mirror_array: unknown parameter 'rows'"

test mirror_array_check-4 {a device of the pattern without nets is refused} -body {
    prim::mirror_array_check {pattern {{A B C B A}}}
} -returnCodes error -result "mirror_array: device C has no nets"

test mirror_array_check-5 {nets of a device the pattern does not place are refused} -body {
    prim::mirror_array_check {pattern {{A A}} nets {A {s vss g g d g} B {s vss g g d out}}}
} -returnCodes error -result "mirror_array: nets are given for B, which the pattern does not place"

test mirror_array_check-6 {a port without a net is refused} -body {
    prim::mirror_array_check {nets {A {s vss g g} B {s vss g g d out}}}
} -returnCodes error -result "mirror_array: port d of device A has no net"

test mirror_array_check-7 {a port the cell does not have is refused} -body {
    prim::mirror_array_check {nets {A {s vss g g d g x n1} B {s vss g g d out}}}
} -returnCodes error -result "mirror_array: device A has no port 'x' (ports: s g d)"

test mirror_array_check-8 {a pattern off its centroid is refused} -body {
    prim::mirror_array_check {pattern {{A B A B}}}
} -returnCodes error -match glob -result "pattern: the centroid of A lies 0.500 grid steps *"

test mirror_array_check-9 {the tolerance lets an interdigitated pattern through} -body {
    dict get [prim::mirror_array_check {pattern {{A B A B}} tolerance 0.5}] pattern
} -result {{A B A B}}

test mirror_array_check-10 {the pitch of the widest cell is accepted} -body {
    dict get [prim::mirror_array_check {pitch 10.0}] pitch
} -result 10.0

test mirror_array_check-11 {a pitch 0.01 um below the widest cell is refused} -body {
    prim::mirror_array_check {pitch 9.99}
} -returnCodes error -result "mirror_array: pitch '9.99' is below the widest cell, 10.00 um"

test mirror_array_check-12 {a wider device sets the default pitch} -body {
    dict get [prim::mirror_array_check {widths {B 6.12}}] pitch
} -result 10.12

test mirror_array_check-13 {a wider device within the given pitch is accepted} -body {
    dict get [prim::mirror_array_check {widths {B 6.12} pitch 10.2}] widths
} -result {B 6.12}

test mirror_array_check-14 {a wider device past the given pitch is refused} -body {
    prim::mirror_array_check {widths {B 6.12} pitch 10.1}
} -returnCodes error -result "mirror_array: pitch '10.1' is below the widest cell, 10.12 um"

test mirror_array_check-15 {a width of a device the pattern does not place is refused} -body {
    prim::mirror_array_check {widths {C 6.12}}
} -returnCodes error -result "mirror_array: a width is given for C, which the pattern does not place"

test mirror_array_check-16 {a wide net that no device has is refused} -body {
    prim::mirror_array_check {wide {output}}
} -returnCodes error -result "mirror_array: wide net 'output' is no net of a device, or is the rail"

test mirror_array_check-17 {the rail cannot be internal} -body {
    prim::mirror_array_check {internal {vss}}
} -returnCodes error -result "mirror_array: internal net 'vss' is no net of a device, or is the rail"

test mirror_array_check-18 {stack cells with four cascode fingers are refused} -body {
    prim::mirror_array_check [list cell [dict merge [dict get $sizes stack] {cascode_fingers 4}]]
} -returnCodes error -result "mirror_array: stack cells need cascode_fingers 2, so that every drain has a full-height pin"

test mirror_array_check-19 {the cell is checked as a unit cell} -body {
    prim::mirror_array_check {cell {type nmos w 6 l 0.12 lc 0.5 fingers 2 cascode_fingers 2 cascodes 0}}
} -returnCodes error -match glob -result "unit_cell: l = 0.12 is below the minimum gate length*"

test mirror_array_check-20 {an off-grid pitch is refused} -body {
    prim::mirror_array_check {pitch 10.005}
} -returnCodes error -result "mirror_array: pitch = 10.005 is not a multiple of 0.01 um"

proc plan_of {parameters} {
    return [prim::mirror_array_plan [prim::mirror_array_check $parameters]]
}

test mirror_array_plan-1 {every net of the default gets a bus and a spine} -body {
    set plan [plan_of {}]
    list [lsort [dict keys [dict get $plan buses]]] [lsort [dict keys [dict get $plan spines]]] \
        [dict get $plan rows] [dict get $plan columns]
} -result {{gate out} {gate out} 1 4}

test mirror_array_plan-2 {buses lie clear of the rail band} -body {
    set plan [plan_of {}]
    lassign [dict get $plan band_span] low high
    set clear 1
    dict for {net centre} [dict get $plan buses] {
        if {$centre + 0.2 > $low - 0.3 + 1e-9 && $centre - 0.2 < $high + 0.3 - 1e-9} {
            set clear 0
        }
    }
    set clear
} -result 1

test mirror_array_plan-3 {a wide net gets a spine in every column} -body {
    set plan [plan_of {wide out}]
    list [llength [dict get $plan spines out]] [llength [dict get $plan spines gate]]
} -result {4 1}

test mirror_array_plan-4 {more nets than a row holds are refused} -body {
    set nets {}
    foreach device {A B} {
        dict set nets $device [list s vss g g$device d d$device]
    }
    plan_of [list cell {type nmos w 6 l 0.5 lc 0.5 fingers 2 cascode_fingers 2 cascodes 0} nets $nets]
} -returnCodes error -match glob -result "mirror_array: 4 nets need buses, and a row holds *"

# built arrays

proc magic_script {path} {
    exec magic -dnull -noconsole -rcfile $::magicrc $path < /dev/null 2>@1
}

# gate centres and widths of a GDS, in um, from KLayout
proc gates {gds} {
    set output [exec $::env(PYTHON_EXE) tests/cases/gates.py $gds]
    set gates {}
    foreach line [split [string trim $output] \n] {
        lappend gates $line
    }
    return $gates
}

test built-1 {the arrays and their netlists build} -body {
    exec make -s build/gds/mirror_array.gds build/gds/unit_array.gds \
        build/netlist/mirror_array.spice build/netlist/unit_array.spice 2>@1
    foreach path {build/gds/mirror_array.gds build/gds/unit_array.gds build/netlist/mirror_array.spice \
            build/netlist/unit_array.spice} {
        if {![file isfile $path] || [file size $path] == 0} {
            error "$path is missing or empty"
        }
    }
} -result {}

test built-2 {the unit array schematic holds the units and the reference of sizing/sizes.tcl} -body {
    set found {}
    foreach line [split [read_file build/netlist/unit_array.spice] \n] {
        if {[regexp {^(x\S+) .* unit_cell m=(\d+)$} $line -> name m]} {
            dict set found $name $m
        }
    }
    set expected [dict create xref [dict get $sizes stacks_reference]]
    for {set unit 1} {$unit <= [dict get $sizes units]} {incr unit} {
        dict set expected xu$unit [dict get $sizes stacks_per_unit]
    }
    expr {[lsort -stride 2 $found] eq [lsort -stride 2 $expected]}
} -result 1

# device B drawn 2 % wider must leave every gate of A where it was
test built-3 {a wider device moves no other cell} -body {
    set folder $work/widths
    file mkdir $folder
    foreach {name widths} {nominal {} wide {B 6.12}} {
        write_file $folder/$name.tcl [join [list \
            "source lib/mirror_array.tcl" "drc off" "load $name" \
            "prim::mirror_array_draw {widths {$widths} pitch 10.2}" \
            "gds write $folder/$name.gds" "quit -noprompt"] \n]\n
        magic_script $folder/$name.tcl
    }
    set nominal [gates $folder/nominal.gds]
    set wide [gates $folder/wide.gds]
    set same 0
    set wider 0
    foreach before $nominal after $wide {
        lassign $before x y width height
        lassign $after x2 y2 width2 height2
        if {$x == $x2 && $y == $y2 && $width == $width2 && $height == $height2} {
            incr same
        } elseif {$x == $x2 && $y == $y2 && abs($width2 - 6.12) < 1e-6 && abs($width - 6.0) < 1e-6} {
            incr wider
        }
    }
    # 4 cells and 2 ring columns of 4 fingers and 2 ring rows of 6 fingers; B holds 8
    list [llength $nominal] $same $wider
} -result {36 28 8}

# the folder stays for a look after a failure
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $work
}

cleanupTests
