package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
set magicrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

source lib/unit_cell.tcl
source lib/guard_ring.tcl
source sizing/sizes.tcl
set stack [dict get $sizes stack]

# one folder for each run, because two runs can share the work tree
set work build/tests/layout.[pid]
file delete -force $work

proc close_to {value expected} {
    return [expr {abs($value - $expected) < 1e-9}]
}

proc magic_script {path} {
    exec magic -dnull -noconsole -rcfile $::magicrc $path < /dev/null 2>@1
}

# exit code and printed lines of the stand-in
proc tap_lvs {args} {
    set code [catch {exec tclsh check/tap_lvs.tcl -work $::work/tap_lvs {*}$args 2>@1} output options]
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

proc planted_layout {variant} {
    set folder $::work/planted/$variant
    file delete -force $folder
    write_file $folder.tcl "set folder $folder\nset variant $variant\nsource tests/cases/planted_layout.tcl\n"
    magic_script $folder.tcl
    return $folder
}

# values such as 50u or 0.1012m in um
proc in_um {text} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]?)$} $text -> number unit]} {
        error "'$text' is not a SPICE value"
    }
    set scale [dict get {{} 1e6 m 1e3 u 1 n 1e-3 p 1e-6} [string tolower $unit]]
    return [expr {double($number) * $scale}]
}

# generators in plain tclsh

test sourcing-1 {the generators source from another folder without Magic} -body {
    set script "cd /\n"
    append script "source [file normalize lib/unit_cell.tcl]\n"
    append script "source [file normalize lib/guard_ring.tcl]\n"
    append script "puts \[prim::unit_cell_extent {}\]\n"
    append script "puts \[prim::snap 1.2526\]\n"
    exec tclsh << $script
} -result "left -2.0 width 14.0 height 10.879999999999999\n1.255"

test sourcing-2 {each helper is defined once, in lib/common.tcl} -body {
    set found {}
    foreach path [lsort [glob lib/*.tcl]] {
        foreach name {snap paint_rect port_label} {
            if {[regexp "proc prim::$name " [read_file $path]]} {
                lappend found [file tail $path] $name
            }
        }
    }
    set found
} -result {common.tcl snap common.tcl paint_rect common.tcl port_label}

# unit_cell_check

test unit_cell_check-1 {defaults are accepted} -body {
    prim::unit_cell_check {}
} -result [prim::unit_cell_defaults]

test unit_cell_check-2 {the drawn sizes are accepted} -body {
    expr {[prim::unit_cell_check $stack] eq [dict merge [prim::unit_cell_defaults] $stack]}
} -result 1

test unit_cell_check-3 {nmos is accepted} -body {
    dict get [prim::unit_cell_check {type nmos}] type
} -result nmos

test unit_cell_check-4 {an unknown type is refused} -body {
    prim::unit_cell_check {type nfet}
} -returnCodes error -match glob -result "unit_cell: type must be pmos or nmos, not 'nfet'"

test unit_cell_check-5 {an unknown parameter is refused} -body {
    prim::unit_cell_check {width 10}
} -returnCodes error -match glob -result "unit_cell: unknown parameter 'width'"

test unit_cell_check-6 {l of 0.13 um is accepted} -body {
    dict get [prim::unit_cell_check {l 0.13}] l
} -result 0.13

test unit_cell_check-7 {l of 0.12 um is below the minimum} -body {
    prim::unit_cell_check {l 0.12}
} -returnCodes error -match glob -result "unit_cell: l = 0.12 is below the minimum gate length of 0.13 um*"

test unit_cell_check-8 {l of 0.125 um is refused as off the 10 nm grid} -body {
    prim::unit_cell_check {l 0.125}
} -returnCodes error -match glob -result "unit_cell: l = 0.125 is not a multiple of 0.01 um"

test unit_cell_check-9 {lc of 0.13 um is accepted} -body {
    dict get [prim::unit_cell_check {lc 0.13}] lc
} -result 0.13

test unit_cell_check-10 {lc of 0.12 um is below the minimum} -body {
    prim::unit_cell_check {lc 0.12}
} -returnCodes error -match glob -result "unit_cell: lc = 0.12 is below the minimum gate length*"

test unit_cell_check-11 {an off-grid w is refused} -body {
    prim::unit_cell_check {w 10.005}
} -returnCodes error -match glob -result "unit_cell: w = 10.005 is not a multiple of 0.01 um"

test unit_cell_check-12 {a w that is no number is refused} -body {
    prim::unit_cell_check {w ten}
} -returnCodes error -match glob -result "unit_cell: w must be a positive number in um, not 'ten'"

test unit_cell_check-13 {a zero w is refused} -body {
    prim::unit_cell_check {w 0}
} -returnCodes error -match glob -result "unit_cell: w must be a positive number in um, not '0'"

test unit_cell_check-14 {a negative l is refused} -body {
    prim::unit_cell_check {l -1}
} -returnCodes error -match glob -result "unit_cell: l must be a positive number in um, not '-1'"

test unit_cell_check-15 {two and four fingers are accepted} -body {
    list [dict get [prim::unit_cell_check {fingers 2}] fingers] \
        [dict get [prim::unit_cell_check {fingers 4}] fingers]
} -result {2 4}

test unit_cell_check-16 {an odd finger count is refused} -body {
    prim::unit_cell_check {fingers 3}
} -returnCodes error -match glob -result "unit_cell: fingers must be an even integer of at least 2, not '3'"

test unit_cell_check-17 {a zero finger count is refused} -body {
    prim::unit_cell_check {fingers 0}
} -returnCodes error -match glob -result "unit_cell: fingers must be an even integer of at least 2, not '0'"

test unit_cell_check-18 {a finger count that is no integer is refused} -body {
    prim::unit_cell_check {fingers 2.0}
} -returnCodes error -match glob -result "unit_cell: fingers must be an even integer*"

test unit_cell_check-19 {an odd cascode finger count is refused} -body {
    prim::unit_cell_check {cascode_fingers 1}
} -returnCodes error -match glob -result "unit_cell: cascode_fingers must be an even integer of at least 2, not '1'"

test unit_cell_check-20 {four cascode fingers are accepted} -body {
    dict get [prim::unit_cell_check {cascode_fingers 4}] cascode_fingers
} -result 4

test unit_cell_check-21 {one or two cascodes are accepted} -body {
    list [dict get [prim::unit_cell_check {cascodes 1}] cascodes] \
        [dict get [prim::unit_cell_check {cascodes 2}] cascodes]
} -result {1 2}

test unit_cell_check-22 {three cascodes are refused} -body {
    prim::unit_cell_check {cascodes 3}
} -returnCodes error -match glob -result "unit_cell: cascodes must be 0, 1 or 2, not '3'"

# three strap slots of w/3 with 0.50 um between them
test unit_cell_check-23 {w of 2.40 um leaves straps of 0.30 um} -body {
    list [dict get [prim::unit_cell_straps [prim::unit_cell_check {w 2.4 cascodes 0}]] width]
} -result 0.3

test unit_cell_check-24 {w of 2.39 um leaves straps below 0.30 um} -body {
    prim::unit_cell_check {w 2.39 cascodes 0}
} -returnCodes error -match glob -result "unit_cell: w = 2.39 um leaves Metal2 straps of 0.29 um, below 0.30 um"

# with lone cascode drains each gap also holds a 0.30 um stub and two 0.21 um spaces
test unit_cell_check-24a {w of 3.06 um leaves straps of 0.30 um beside the drain stubs} -body {
    list [dict get [prim::unit_cell_straps [prim::unit_cell_check {w 3.06}]] width]
} -result 0.3

test unit_cell_check-24b {w of 3.05 um leaves straps below 0.30 um beside the drain stubs} -body {
    prim::unit_cell_check {w 3.05}
} -returnCodes error -match glob -result "unit_cell: w = 3.05 um leaves Metal2 straps of 0.29 um, below 0.30 um"

test unit_cell_check-24c {zero cascodes make a plain device with its drain named d} -body {
    prim::unit_cell_sequence [prim::unit_cell_check {cascodes 0 fingers 4}]
} -result {{d s d s d} {g g g g}}

test unit_cell_check-24d {labels must be 0 or 1} -body {
    prim::unit_cell_check {labels 2}
} -returnCodes error -match glob -result "unit_cell: labels must be 0 or 1, not '2'"

# column of 7 x 0.60 + 4 x 0.50 + 2 l, centre at half of it plus the 0.50 um tap gap
test unit_cell_check-25 {a column centre 19.99 um from the taps is accepted} -body {
    set checked [prim::unit_cell_check {l 16.39 lc 0.5}]
    expr {[prim::unit_cell_column_height $checked] / 2.0 + 0.5}
} -match glob -result 19.99*

test unit_cell_check-26 {a column centre 20.01 um from the taps is refused} -body {
    prim::unit_cell_check {l 16.41 lc 0.5}
} -returnCodes error -match glob -result "unit_cell: the column centre is 20.0* um from the end taps, more than 20 um*"

# unit_cell_extent

# width is w plus on each side track_clear 0.40, two tracks of 0.50, track_gap
# 0.30 and edge_clear 0.30; height is the column of 7 regions of 0.60, 2 l and
# 4 lc, plus on each end well_tap 0.24, tap 0.60 and tap_gap 0.50
test unit_cell_extent-1 {the drawn stack against the rule pitches} -body {
    set extent [prim::unit_cell_extent $stack]
    set side [expr {0.40 + 0.50 + 0.50 + 0.30 + 0.30}]
    set width [expr {[dict get $stack w] + 2 * $side}]
    set height [expr {7 * 0.60 + 2 * [dict get $stack l] + 4 * [dict get $stack lc] + 2 * (0.24 + 0.60 + 0.50)}]
    list [close_to [dict get $extent left] -$side] [close_to [dict get $extent width] $width] \
        [close_to [dict get $extent height] $height] [close_to $width 14.0] [close_to $height 22.88]
} -result {1 1 1 1 1}

# nmos, four fingers, one cascode of four fingers: 9 regions, 4 l and 4 lc
test unit_cell_extent-2 {a second parameter set against the rule pitches} -body {
    set extent [prim::unit_cell_extent {type nmos w 10 l 0.5 lc 0.35 fingers 4 cascode_fingers 4 cascodes 1}]
    set height [expr {9 * 0.60 + 4 * 0.5 + 4 * 0.35 + 2 * (0.24 + 0.60 + 0.50)}]
    list [close_to [dict get $extent left] -2.0] [close_to [dict get $extent width] 14.0] \
        [close_to [dict get $extent height] $height] [close_to $height 11.48]
} -result {1 1 1 1}

test unit_cell_extent-3 {the extent refuses what the check refuses} -body {
    prim::unit_cell_extent {fingers 3}
} -returnCodes error -match glob -result "unit_cell: fingers must be an even integer*"

# guard_ring_check

test guard_ring_check-1 {defaults are accepted with the vdd net} -body {
    prim::guard_ring_check {}
} -result {type ntap box {0 0 20 20} width 0.5 net vdd labels 1}

test guard_ring_check-2 {a ptap ring takes the vss net} -body {
    dict get [prim::guard_ring_check {type ptap}] net
} -result vss

test guard_ring_check-3 {an unknown type is refused} -body {
    prim::guard_ring_check {type nwell}
} -returnCodes error -match glob -result "guard_ring: type must be ntap or ptap, not 'nwell'"

test guard_ring_check-4 {an unknown parameter is refused} -body {
    prim::guard_ring_check {layer m1}
} -returnCodes error -match glob -result "guard_ring: unknown parameter 'layer'"

test guard_ring_check-5 {a box of three values is refused} -body {
    prim::guard_ring_check {box {0 0 20}}
} -returnCodes error -match glob -result "guard_ring: box must be {llx lly urx ury} in um, not '0 0 20'"

test guard_ring_check-6 {a box corner that is no number is refused} -body {
    prim::guard_ring_check {box {0 0 twenty 20}}
} -returnCodes error -match glob -result "guard_ring: 'twenty' is not a number"

test guard_ring_check-7 {a width that is no number is refused} -body {
    prim::guard_ring_check {width wide}
} -returnCodes error -match glob -result "guard_ring: 'wide' is not a number"

test guard_ring_check-8 {a box corner on the 5 nm grid is accepted} -body {
    dict get [prim::guard_ring_check {box {0 0 20.005 20}}] box
} -result {0 0 20.005 20}

test guard_ring_check-9 {a box corner off the 5 nm grid is refused} -body {
    prim::guard_ring_check {box {0 0 20.002 20}}
} -returnCodes error -match glob -result "guard_ring: 20.002 um is off the 5 nm grid"

test guard_ring_check-10 {an off-grid width is refused} -body {
    prim::guard_ring_check {width 0.502}
} -returnCodes error -match glob -result "guard_ring: 0.502 um is off the 5 nm grid"

test guard_ring_check-11 {a box of zero width is empty} -body {
    prim::guard_ring_check {type ptap box {0 0 0 20}}
} -returnCodes error -match glob -result "guard_ring: box '0 0 0 20' is empty"

test guard_ring_check-12 {an inverted box is empty} -body {
    prim::guard_ring_check {type ptap box {0 20 20 0}}
} -returnCodes error -match glob -result "guard_ring: box '0 20 20 0' is empty"

test guard_ring_check-13 {a ptap ring around a 5 nm box is accepted} -body {
    dict get [prim::guard_ring_check {type ptap box {0 0 0.005 0.005}}] box
} -result {0 0 0.005 0.005}

test guard_ring_check-14 {a ring 0.30 um wide is accepted} -body {
    dict get [prim::guard_ring_check {width 0.3}] width
} -result 0.3

test guard_ring_check-15 {a ring 0.295 um wide is refused} -body {
    prim::guard_ring_check {width 0.295}
} -returnCodes error -match glob -result "guard_ring: width = 0.295 um is below 0.30 um*"

test guard_ring_check-16 {an ntap hole of 1.10 um is accepted} -body {
    dict get [prim::guard_ring_check {box {0 0 1.1 20}}] box
} -result {0 0 1.1 20}

test guard_ring_check-17 {an ntap hole of 1.095 um is refused} -body {
    prim::guard_ring_check {box {0 0 20 1.095}}
} -returnCodes error -match glob -result "guard_ring: the hole of an ntap ring must be at least 1.10 um wide*"

test guard_ring_check-18 {a plain net name is kept} -body {
    dict get [prim::guard_ring_check {net vdd_ring}] net
} -result vdd_ring

test guard_ring_check-19 {a net name with a space is refused} -body {
    prim::guard_ring_check {net {vdd ring}}
} -returnCodes error -match glob -result "guard_ring: net 'vdd ring' is not a plain label name"

test guard_ring_check-20 {a net name that starts with a digit is refused} -body {
    prim::guard_ring_check {net 1vdd}
} -returnCodes error -match glob -result "guard_ring: net '1vdd' is not a plain label name"

# built cells

test build-1 {the cells and their netlists build} -body {
    exec make -s gds netlists 2>@1
    foreach cell {unit_cell guard_ring guard_ring_ptap} {
        foreach path [list build/gds/$cell.gds build/netlist/$cell.spice] {
            if {![file isfile $path] || [file size $path] == 0} {
                error "$path is missing or empty"
            }
        }
    }
} -result {}

test extract-1 {the unit_cell GDS holds the drawn devices and outline} -body {
    set folder $work/unit_cell_extract
    file delete -force $folder
    write_file $folder/extract.tcl [join [list \
        "crashbackups stop" "drc off" \
        "gds read [file normalize build/gds/unit_cell.gds]" \
        "load unit_cell" "select top cell" "puts \"outline \[box values\]\"" \
        "cd $folder" "extract all" "ext2spice lvs" "ext2spice -o unit_cell.spice" \
        "quit -noprompt"] \n]\n
    set log [magic_script $folder/extract.tcl]
    if {![regexp {outline ([-0-9. ]+)} $log -> outline]} {
        error "no outline in the Magic log"
    }

    set model [expr {[dict get $stack type] eq "pmos" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set found {}
    foreach line [split [read_file $folder/unit_cell.spice] \n] {
        if {![string match X* $line]} {
            continue
        }
        if {[lsearch -exact $line $model] < 0} {
            error "unexpected device '$line'"
        }
        regexp {\sw=(\S+)} $line -> w
        regexp {\sl=(\S+)} $line -> l
        dict incr found "w [in_um $w] l [in_um $l]"
    }

    dict with stack {}
    set expected [dict create "w [expr {double($w)}] l [expr {double($l)}]" $fingers]
    dict set expected "w [expr {double($w)}] l [expr {double($lc)}]" [expr {$cascodes * $cascode_fingers}]
    set extent [prim::unit_cell_extent $stack]
    set left [dict get $extent left]
    list [expr {[lsort -stride 2 $found] eq [lsort -stride 2 $expected]}] [expr {[llength $found] / 2}] \
        [expr {$fingers + 2 * $cascode_fingers}] [tcl::mathop::+ {*}[dict values $found]] \
        [close_to [lindex $outline 0] $left] [close_to [lindex $outline 1] 0] \
        [close_to [lindex $outline 2] [expr {$left + [dict get $extent width]}]] \
        [close_to [lindex $outline 3] [dict get $extent height]]
} -result {1 2 6 6 1 1 1 1}

# tap_lvs stand-in

test tap_lvs-1 {both guard rings pass} -body {
    tap_lvs guard_ring guard_ring_ptap
} -result [list 0 "guard_ring pass: vdd on the ring, no device, netgen circuits and pins match
guard_ring_ptap pass: vss on the ring, no device, netgen circuits and pins match"]

test tap_lvs-2 {a misnamed schematic port fails} -body {
    tap_lvs -netlist tests/cases/misnamed_port guard_ring
} -result {1 {guard_ring fail: schematic port vdd_ring has no label in the layout (labels: vdd)}}

test tap_lvs-3 {a schematic device fails in netgen} -body {
    tap_lvs -netlist tests/cases/extra_device guard_ring
} -result {1 {guard_ring fail: netgen: Netlists do not match.}}

test tap_lvs-4 {a label on a detached metal piece fails} -body {
    tap_lvs -gds [planted_layout detached_label] guard_ring
} -result {1 {guard_ring fail: label vdd is on a piece of metal1 not connected to the ring}}

test tap_lvs-5 {a layout label that is no schematic port fails} -body {
    tap_lvs -gds [planted_layout extra_port] guard_ring
} -result {1 {guard_ring fail: layout label vdd_aux is no port of the schematic (ports: vdd)}}

test tap_lvs-6 {a transistor in the layout fails} -body {
    tap_lvs -gds [planted_layout extra_device] guard_ring_ptap
} -match glob -result {1 {guard_ring_ptap fail: the layout holds 1 device(s), first '* sg13_lv_nmos *'}}

test tap_lvs-7 {a missing GDS fails and the other cell still passes} -body {
    file mkdir $work/no_gds
    file copy build/gds/guard_ring.gds $work/no_gds
    tap_lvs -gds $work/no_gds guard_ring guard_ring_ptap
} -match glob -result {1 {guard_ring pass: *
guard_ring_ptap fail: layout */no_gds/guard_ring_ptap.gds is missing}}

test tap_lvs-8 {an empty GDS fails} -body {
    write_file $work/empty/guard_ring.gds {}
    tap_lvs -gds $work/empty guard_ring
} -match glob -result {1 {guard_ring fail: layout */empty/guard_ring.gds is empty}}

test tap_lvs-9 {a file that is no GDS fails in Magic} -body {
    write_file $work/not_gds/guard_ring.gds "not a stream file\n"
    tap_lvs -gds $work/not_gds guard_ring
} -match glob -result {1 {guard_ring fail: Magic *}}

test tap_lvs-10 {a missing netlist fails} -body {
    tap_lvs -netlist $work/no_netlist guard_ring
} -match glob -result {1 {guard_ring fail: netlist */no_netlist/guard_ring.spice is missing}}

test tap_lvs-11 {an empty netlist fails} -body {
    write_file $work/empty/guard_ring.spice {}
    tap_lvs -netlist $work/empty guard_ring
} -match glob -result {1 {guard_ring fail: netlist */empty/guard_ring.spice is empty}}

test tap_lvs-12 {a garbled netgen result fails} -body {
    set netgen [list tclsh [file normalize tests/cases/fake_netgen.tcl] [file normalize tests/cases/garbled_netgen.out]]
    tap_lvs -netgen $netgen guard_ring
} -result [list 1 "guard_ring fail: the netgen result in $work/tap_lvs/guard_ring/netgen.out could not be parsed"]

test tap_lvs-13 {a netgen result cut before its final line fails} -body {
    set netgen [list tclsh [file normalize tests/cases/fake_netgen.tcl] [file normalize tests/cases/truncated_netgen.out]]
    tap_lvs -netgen $netgen guard_ring
} -result [list 1 "guard_ring fail: the netgen result in $work/tap_lvs/guard_ring/netgen.out could not be parsed"]

test tap_lvs-14 {a netgen that exits with an error fails} -body {
    tap_lvs -netgen false guard_ring
} -match glob -result {1 {guard_ring fail: false crashed or could not start*}}

test tap_lvs-15 {a netgen that is not installed fails} -body {
    tap_lvs -netgen nonetgen guard_ring
} -result {1 {guard_ring fail: nonetgen could not be started}}

test tap_lvs-16 {no cell is a usage error} -body {
    tap_lvs
} -result {2 {tap_lvs: no cell given}}

# the folder stays for a look after a failure
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $work
}

cleanupTests
