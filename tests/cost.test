package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
source $root/sizing/cost.tcl

test cost-count {devices, nodes, resistors and capacitors of a hand-made netlist} -body {
    # nodes x g s__1 s da ga; ground is not a node
    set counts [cost::count $root/tests/cases/small.spice]
    list [dict get $counts devices] [dict get $counts nodes] [dict get $counts resistors] \
        [dict get $counts capacitors] [dict get $counts ports]
} -result {2 6 1 2 {s g x ga da gb db}}

test cost-count-missing {a missing netlist fails} -body {
    cost::count $root/tests/cases/none.spice
} -returnCodes error -match glob -result "*is missing or empty*"

test cost-count-garbled {an unknown element fails} -body {
    set folder [scratch cost_garbled]
    write_file $folder/cell.spice ".subckt unit_cell s g\nX0 s g s s sg13_lv_pmos w=1u l=1u\nL1 s g 1n\n.ends\n"
    cost::count $folder/cell.spice
} -returnCodes error -match glob -result "*unparsed line*L1 s g 1n*"

test cost-count-foreign {a subcircuit that is no kit device fails} -body {
    set folder [scratch cost_foreign]
    write_file $folder/cell.spice ".subckt unit_cell s g\nX0 s g s s mystery w=1u\n.ends\n"
    cost::count $folder/cell.spice
} -returnCodes error -match glob -result "*unknown subcircuit 'mystery'*"

test cost-count-empty {a netlist without a device fails} -body {
    set folder [scratch cost_empty]
    write_file $folder/cell.spice ".subckt unit_cell s g\nR0 s g 1\n.ends\n"
    cost::count $folder/cell.spice
} -returnCodes error -match glob -result "*holds no device*"

test cost-time {the time a point read from ngspice, times the points, lies between a fifth of the wall time and the wall time} -body {
    set folder [scratch cost_time]
    set sizes [budget::load_sizes $root/sizing/sizes.tcl]
    set repeats 1000
    set deck [cost::deck [file normalize $root/tests/cases/small.spice] $sizes $repeats 1 0 0]
    # the hand-made cell has no mirror path, so a resistor keeps the gate line defined
    set deck [string map [list "vcold cold 0 0.055" "vcold cold 0 0.055\nrbias line 0 10k"] $deck]
    set start [clock microseconds]
    set seconds [expr {[cost::run $folder small $deck $repeats] * $repeats}]
    set wall [expr {([clock microseconds] - $start) * 1e-6}]
    list [expr {$seconds <= $wall}] [expr {$seconds >= 0.2 * $wall}]
} -result {1 1}

test cost-ngspice-fault {an ngspice fault in the log fails the run} -body {
    set folder [scratch cost_fault]
    cost::run $folder broken "broken deck\nX1 a b missing_model\n.control\nop\n.endc\n.end" 1
} -returnCodes error -match glob -result "cost: *"

cleanupTests
