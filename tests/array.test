package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
set magicrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
if {![info exists env(PYTHON_EXE)]} {
    set env(PYTHON_EXE) /opt/eda/bin/python3
}

source lib/bank.tcl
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

test mirror_array_check-21 {a rail mesh other than top or edge is refused} -body {
    prim::mirror_array_check {mesh grid}
} -returnCodes error -result "mirror_array: mesh must be top or edge, not 'grid'"

test mirror_array_check-22 {both rail meshes are accepted} -body {
    list [dict get [prim::mirror_array_check {mesh top}] mesh] [dict get [prim::mirror_array_check {mesh edge}] mesh]
} -result {top edge}

test mirror_array_check-23 {labels other than 0 or 1 are refused} -body {
    prim::mirror_array_check {labels yes}
} -returnCodes error -result "mirror_array: labels must be 0 or 1, not 'yes'"

test mirror_array_check-24 {the bank arrays take the top mesh for the units and the edge mesh for the nmos side} -body {
    list [dict get [prim::mirror_array_check [prim::bank_unit_array $sizes]] mesh] \
        [dict get [prim::mirror_array_check [prim::bank_nmos_array $sizes]] mesh]
} -result {top edge}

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

# series cell generator

proc series_nets {args} {
    set nets [dict create A {s vss g gate x - d gate} B {s vss g gate x - d out}]
    foreach {device port net} $args {
        dict set nets $device $port $net
    }
    return $nets
}

proc series_array {args} {
    return [dict merge [list generator series_cell cell {type nmos w 1 l 6.5} nets [series_nets]] $args]
}

# 1 um column plus 1.20 um on each side
test mirror_array_generator-1 {series cells are accepted at a pitch of w + 2.40 um} -body {
    set checked [prim::mirror_array_check [series_array]]
    list [dict get $checked generator] [dict get $checked cell] [dict get $checked pitch] [dict get $checked rail]
} -result {series_cell {type nmos w 1 l 6.5 labels 0} 3.4 vss}

test mirror_array_generator-2 {an unknown generator is refused} -body {
    prim::mirror_array_check [series_array generator tile_cell]
} -returnCodes error -result "mirror_array: generator must be unit_cell or series_cell, not 'tile_cell'"

test mirror_array_generator-3 {the unit cell stays the default generator} -body {
    dict get [prim::mirror_array_check {}] generator
} -result unit_cell

test mirror_array_generator-4 {unit cell parameters under the series generator are refused} -body {
    prim::mirror_array_check {generator series_cell nets {A {s vss g gate x - d gate} B {s vss g gate x - d out}}}
} -returnCodes error -result "series_cell: unknown parameter 'lc'"

test mirror_array_generator-5 {the cell is checked as a series cell} -body {
    prim::mirror_array_check [series_array cell {type nmos w 0.99 l 6.5}]
} -returnCodes error -result "series_cell: w = 0.99 is below 1.00 um, which two metal2 straps need"

test mirror_array_generator-6 {series cells have the ports s g x d} -body {
    prim::mirror_array_ports [prim::mirror_array_check [series_array]]
} -result {s g x d}

test mirror_array_generator-7 {a unit cell port on a series cell is refused} -body {
    prim::mirror_array_check [series_array nets [series_nets A ga gate]]
} -returnCodes error -result "mirror_array: device A has no port 'ga' (ports: s g x d)"

test mirror_array_generator-8 {a series cell without a net for x is refused} -body {
    prim::mirror_array_check [series_array nets {A {s vss g gate d gate} B {s vss g gate x - d out}}]
} -returnCodes error -result "mirror_array: port x of device A has no net"

test mirror_array_generator-9 {a pitch 0.01 um below the series cell is refused} -body {
    prim::mirror_array_check [series_array pitch 3.39]
} -returnCodes error -result "mirror_array: pitch '3.39' is below the widest cell, 3.40 um"

# the wider of 1.5 and 1.2 um sets the pitch to 1.5 + 2.40 um
test mirror_array_generator-10 {the wider series device sets the pitch when it comes first} -body {
    dict get [prim::mirror_array_check [series_array widths {A 1.5 B 1.2}]] pitch
} -result 3.9

test mirror_array_generator-11 {the wider series device sets the pitch when it comes second} -body {
    dict get [prim::mirror_array_check [series_array widths {A 1.2 B 1.5}]] pitch
} -result 3.9

# open inner nodes and net names

test mirror_array_open-1 {an open x is accepted on a cascoded unit cell} -body {
    set cell {type nmos w 6 l 2 lc 0.5 fingers 2 cascode_fingers 2 cascodes 1}
    set nets {A {s vss g gate x - ga bias da gate} B {s vss g gate x - ga bias da out}}
    dict get [prim::mirror_array_check [list cell $cell nets $nets]] nets A x
} -result -

test mirror_array_open-2 {an open d is refused} -body {
    prim::mirror_array_check [series_array nets [series_nets B d -]]
} -returnCodes error -result "mirror_array: only the inner node x may be left open, not d of B"

test mirror_array_open-3 {an open g is refused} -body {
    prim::mirror_array_check [series_array nets [series_nets A g -]]
} -returnCodes error -result "mirror_array: only the inner node x may be left open, not g of A"

test mirror_array_open-4 {an open s is refused} -body {
    prim::mirror_array_check [series_array nets [series_nets A s -]]
} -returnCodes error -result "mirror_array: only the inner node x may be left open, not s of A"

test mirror_array_open-5 {a double dash is no open pin and no net name} -body {
    prim::mirror_array_check [series_array nets [series_nets A x --]]
} -returnCodes error -result "mirror_array: net '--' of A x is not a plain label name"

test mirror_array_open-6 {a net name with a space is refused} -body {
    prim::mirror_array_check [series_array nets [series_nets B d {out put}]]
} -returnCodes error -result "mirror_array: net 'out put' of B d is not a plain label name"

test mirror_array_open-7 {a net name that starts with a digit is refused} -body {
    prim::mirror_array_check [series_array nets [series_nets B d 1out]]
} -returnCodes error -result "mirror_array: net '1out' of B d is not a plain label name"

test mirror_array_open-8 {an open pin cannot be an internal net} -body {
    prim::mirror_array_check [series_array internal -]
} -returnCodes error -result "mirror_array: internal net '-' is no net of a device, or is the rail"

test mirror_array_open-9 {an open pin gets no bus and no spine} -body {
    set plan [plan_of [series_array]]
    list [lsort [dict keys [dict get $plan buses]]] [lsort [dict keys [dict get $plan spines]]]
} -result {{gate out} {gate out}}

# the nmos array of the bank

proc nmos_pattern {sizes} {
    return [dict get [prim::bank_nmos_array $sizes] pattern]
}

# 200 + 168 + 63 = 431 cells on 15 x 29 = 435 positions
test bank_nmos_array-1 {the pattern holds every cell of sizing/sizes.tcl} -body {
    set expected [dict create diode [dict get $sizes input_units] sink [dict get $sizes sink_units]]
    for {set bit 0} {$bit < [dict get $sizes trim_bits]} {incr bit} {
        dict set expected b$bit [expr {2 ** $bit}]
    }
    set total [tcl::mathop::+ {*}[dict values $expected]]
    dict set expected - [expr {15 * 29 - $total}]
    set counts [counts_of [nmos_pattern $sizes]]
    list [expr {$counts eq [lsort -stride 2 $expected]}] $counts
} -result {1 {- 4 b0 1 b1 2 b2 4 b3 8 b4 16 b5 32 diode 200 sink 168}}

test bank_nmos_array-2 {the unit of bit 0 takes the centre and the spares the corners} -body {
    set pattern [nmos_pattern $sizes]
    list [llength $pattern] [llength [lindex $pattern 0]] [lindex $pattern 7 14] \
        [lindex $pattern 0 0] [lindex $pattern 0 28] [lindex $pattern 14 0] [lindex $pattern 14 28]
} -result {15 29 b0 - - - -}

test bank_nmos_array-3 {the pattern is point-symmetric with every centroid on the centre} -body {
    set pattern [nmos_pattern $sizes]
    set centroids [prim::pattern_check $pattern 1e-9]
    list [point_symmetric $pattern] [lsort [dict keys $centroids]]
} -result {1 {b0 b1 b2 b3 b4 b5 diode sink}}

test bank_nmos_array-4 {the parameters pass the check as series cells of the trim unit} -body {
    set checked [prim::mirror_array_check [prim::bank_nmos_array $sizes]]
    list [dict get $checked generator] [dict get $checked cell] [dict get $checked pitch] [dict get $checked rail]
} -result {series_cell {type nmos w 1 l 6.5 labels 0} 3.4 vss}

test bank_nmos_array-5 {the trim units leave x open and the diode and sink join theirs} -body {
    set nets [dict get [prim::bank_nmos_array $sizes] nets]
    list [dict get $nets diode] [dict get $nets sink] [dict get $nets b0] [dict get $nets b5]
} -result {{s vss g iref x diode_x d iref} {s vss g iref x sink_x d line} {s vss g iref x - d d0} {s vss g iref x - d d5}}

test bank_nmos_array-6 {the plan gives buses and spines to the drains, the gate line and the joined nodes only} -body {
    set plan [plan_of [prim::bank_nmos_array $sizes]]
    list [lsort -dictionary [dict keys [dict get $plan buses]]] [lsort -dictionary [dict keys [dict get $plan spines]]] \
        [dict get $plan rows] [dict get $plan columns]
} -result {{d0 d1 d2 d3 d4 d5 diode_x iref line sink_x} {d0 d1 d2 d3 d4 d5 diode_x iref line sink_x} 15 29}

# buses of 0.40 um at a 0.70 um step between the reach 1.46 to 16.02 um less 0.10 um
# and the rail band of 2 um about 8.74 um less 0.30 um
test bank_nmos_array-7 {the ten buses lie inside the pin reach, clear of the band and of each other} -body {
    set plan [plan_of [prim::bank_nmos_array $sizes]]
    lassign [dict get $plan band_span] low high
    set centres [lsort -real [dict values [dict get $plan buses]]]
    set faults {}
    foreach centre $centres {
        if {$centre - 0.2 < 1.56 - 1e-9 || $centre + 0.2 > 15.92 + 1e-9} {
            lappend faults "outside the reach at $centre"
        }
        if {$centre + 0.2 > $low - 0.3 + 1e-9 && $centre - 0.2 < $high + 0.3 - 1e-9} {
            lappend faults "in the band at $centre"
        }
    }
    foreach lower [lrange $centres 0 end-1] upper [lrange $centres 1 end] {
        if {$upper - $lower < 0.7 - 1e-9} {
            lappend faults "$lower and $upper closer than 0.70 um"
        }
    }
    list [llength $centres] [format %.2f $low] [format %.2f $high] $faults
} -result {10 7.74 9.74 {}}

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
    exec make -s build/gds/mirror_array.gds build/gds/unit_array.gds build/gds/nmos_array.gds \
        build/netlist/mirror_array.spice build/netlist/unit_array.spice build/netlist/nmos_array.spice 2>@1
    foreach path {build/gds/mirror_array.gds build/gds/unit_array.gds build/gds/nmos_array.gds \
            build/netlist/mirror_array.spice build/netlist/unit_array.spice build/netlist/nmos_array.spice} {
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

# exit code and stdout of check/rings.py
proc rings {args} {
    set code [catch {exec $::env(PYTHON_EXE) check/rings.py {*}$args 2>@1} output options]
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

# 431 active cells of 2 gates, and 96 dummies from the 92 ring positions of 17 x 31
# less 15 x 29 and the 4 spares
test built-4 {the built nmos array has full dummy rings and a closed guard ring} -body {
    foreach path {build/gds/nmos_array.gds build/netlist/nmos_array.spice} {
        if {![file isfile $path]} {
            error "$path is missing"
        }
    }
    rings --arrays 1 --rings 1 --netlist build/netlist/nmos_array.spice build/gds/nmos_array.gds
} -result {0 {nmos_array pass: 1 mirror array (431 active, 96 dummy cells) with full dummy rings on pitch, 862 active gates as in the schematic, 1 closed guard ring}}

# TopMetal2 stripe spans of a small array drawn in Magic, at half its height
proc stripes {name parameters} {
    set folder $::work/stripes
    file mkdir $folder
    write_file $folder/$name.tcl [join [list \
        "crashbackups stop" "source lib/mirror_array.tcl" "drc off" "load $name" \
        "set drawn \[prim::mirror_array_draw {$parameters}\]" \
        "puts \"height \[dict get \$drawn height\]\"" \
        "gds write $folder/$name.gds" "quit -noprompt"] \n]\n
    set log [magic_script $folder/$name.tcl]
    if {![regexp -line {^height ([0-9.]+)$} $log -> height]} {
        error "no height in the Magic log of $name"
    }
    set output [exec $::env(PYTHON_EXE) tests/cases/top_stripes.py $folder/$name.gds [expr {$height / 2.0}]]
    return [split [string trim $output] \n]
}

proc top_stripes {args} {
    set code [catch {exec $::env(PYTHON_EXE) tests/cases/top_stripes.py {*}$args 2>@1} output options]
    if {!$code} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind process status
    if {$kind ne "CHILDSTATUS"} {
        error $output
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

proc five_series {pitch} {
    set nets [dict create A {s vss g gate x - d gate} B {s vss g gate x - d out} C {s vss g gate x - d trim}]
    return [list generator series_cell cell {type nmos w 1 l 6.5} pattern {{A B C B A}} nets $nets pitch $pitch]
}

# a stripe spans whole columns less top2_space 2.00 um, two columns on each side, or more
# where two are narrower than top2_width + top2_space = 4.00 um. The ring makes 7 columns.
test built-5 {series cells at a pitch of 3.4 um take a rail stripe over the two outer columns on each side} -body {
    stripes series_340 [five_series 3.4]
} -result {{1.000 5.800} {18.000 22.800}}

test built-6 {at a pitch of 3.99 um the side stripes span two columns} -body {
    stripes series_399 [five_series 3.99]
} -result {{1.000 6.980} {20.950 26.930}}

test built-7 {at a pitch of 4.00 um the side stripes still span two columns} -body {
    stripes series_400 [five_series 4.0]
} -result {{1.000 7.000} {21.000 27.000}}

test built-8 {unit cells at the unit array pitch of 14.4 um take side stripes of two columns} -body {
    stripes unit_1440 {pitch 14.4}
} -result {{1.000 27.800} {58.600 85.400}}

test built-8a {side stripes that do not fit the columns are refused} -body {
    set folder $::work/stripes
    file mkdir $folder
    write_file $folder/narrow.tcl [join [list \
        "crashbackups stop" "source lib/mirror_array.tcl" "drc off" "load narrow" \
        "if {\[catch {prim::mirror_array_draw {pattern {{A}} nets {A {s vss g gate d gate}}}} message\]} {puts \"refused \$message\"}" \
        "quit -noprompt"] \n]\n
    regexp -line -inline {^refused .*$} [magic_script $folder/narrow.tcl]
} -result {{refused mirror_array: the two rail stripes of 2 columns each do not fit 3 columns}}

test built-9 {the stripe reader fails on a missing GDS} -body {
    top_stripes $work/stripes/none.gds 1
} -result [list 1 "top_stripes: $work/stripes/none.gds is missing"]

test built-10 {the stripe reader fails on a file that is no GDS} -body {
    write_file $work/stripes/garbled.gds "not a stream file\n"
    top_stripes $work/stripes/garbled.gds 1
} -match glob -result {1 {RuntimeError: Stream has unknown format*}}

test built-11 {the stripe reader fails on a GDS without TopMetal2} -body {
    exec make -s build/gds/guard_ring.gds 2>@1
    top_stripes build/gds/guard_ring.gds 1
} -result {1 {top_stripes: build/gds/guard_ring.gds has no TopMetal2 layer}}

test built-12 {the stripe reader fails where no stripe crosses} -body {
    top_stripes $work/stripes/series_340.gds -100
} -result {1 {top_stripes: no TopMetal2 at y = -100.0 um}}

# stack instances of an extracted array as {d g x s}, an x inside its own cell shown as open
proc stack_nets {spice} {
    set subckts {}
    set current ""
    foreach line [split [read_file $spice] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set subckts $current [dict create ports [lrange $words 2 end] lines {}]
            }
            .ends {set current ""}
            X* {
                if {$current eq ""} {
                    error "instance outside a subcircuit: $line"
                }
                dict with subckts $current {
                    lappend lines $words
                }
            }
        }
    }

    # the two devices of the stack share x, and their other channel ends are s (also the body) and d
    set stacks [lsearch -all -inline -glob [dict keys $subckts] *_stack0]
    if {[llength $stacks] != 1} {
        error "[llength $stacks] stack subcircuits in $spice"
    }
    set stack [lindex $stacks 0]
    set devices [dict get $subckts $stack lines]
    if {[llength $devices] != 2} {
        error "the stack holds [llength $devices] devices"
    }
    lassign $devices first second
    set body [lindex $first 4]
    set gate [lindex $first 2]
    set ends [concat [lmap index {1 3} {lindex $first $index}] [lmap index {1 3} {lindex $second $index}]]
    set inner {}
    foreach node $ends {
        if {[llength [lsearch -all -exact $ends $node]] == 2} {
            set inner $node
        }
    }
    set outer [lsearch -all -inline -not -exact $ends $inner]
    set drain [lsearch -all -inline -not -exact $outer $body]
    if {$inner eq "" || [llength $outer] != 2 || [llength $drain] != 1} {
        error "the stack devices are not two in series from the body: $devices"
    }
    set roles [dict create $drain d $gate g $inner x $body s]
    set ports [dict get $subckts $stack ports]

    set found {}
    dict for {name subckt} $subckts {
        foreach words [dict get $subckt lines] {
            if {[lindex $words end] ne $stack} {
                continue
            }
            set nets {}
            foreach port $ports node [lrange $words 1 end-1] {
                dict set nets [dict get $roles $port] [expr {[string first / $node] >= 0 ? "open" : $node}]
            }
            lappend found [list [dict get $nets d] [dict get $nets g] [dict get $nets x] [dict get $nets s]]
        }
    }
    return [lsort $found]
}

# A and C leave x open, B brings it out as xb; the ring columns are all on the rail
test built-13 {an extracted series array leaves open x pins unconnected} -body {
    set folder [file normalize $work/open]
    file mkdir $folder
    set nets {A {s vss g gate x - d gate} B {s vss g gate x xb d out} C {s vss g gate x - d trim}}
    set parameters [list generator series_cell cell {type nmos w 1 l 6.5} pattern {{A B C B A}} nets $nets pitch 3.4]
    write_file $folder/open.tcl [join [list \
        "crashbackups stop" "source lib/mirror_array.tcl" "drc off" "load open" \
        "prim::mirror_array_draw {$parameters}" \
        "cd $folder" "extract all" "ext2spice lvs" "ext2spice -o open.spice" "quit -noprompt"] \n]\n
    magic_script $folder/open.tcl
    if {![file isfile $folder/open.spice]} {
        error "no extracted netlist in $folder"
    }
    stack_nets $folder/open.spice
} -result {{gate gate open vss} {gate gate open vss} {out gate xb vss} {out gate xb vss} {trim gate open vss} {vss vss vss vss} {vss vss vss vss}}

# the folder stays for a look after a failure
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $work
}

cleanupTests
