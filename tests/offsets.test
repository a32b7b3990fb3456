package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
source bench/unit_offsets.tcl

set work build/tests/offsets.[pid]
file delete -force $work

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc rounded {values} {
    return [lmap value $values {format %.4f $value}]
}

# deviations against the mean of the other units

# 1.006 against 1: +0.6 %; 1 against (4 + 1.006) / 5 = 1.0012: -0.1199 %
test offsets-deviations-1 {one high unit, last} -body {
    rounded [offsets::deviations {1 1 1 1 1 1.006}]
} -result {-0.1199 -0.1199 -0.1199 -0.1199 -0.1199 0.6000}

test offsets-deviations-2 {one high unit, first} -body {
    rounded [offsets::deviations {1.006 1 1 1 1 1}]
} -result {0.6000 -0.1199 -0.1199 -0.1199 -0.1199 -0.1199}

test offsets-deviations-3 {a current that is no number fails} -body {
    offsets::deviations {1 1 one 1 1 1}
} -returnCodes error -result "offsets: unit current 'one' is not a positive number"

test offsets-deviations-4 {a negative current fails} -body {
    offsets::deviations {1 1 -1 1 1 1}
} -returnCodes error -result "offsets: unit current '-1' is not a positive number"

test offsets-deviations-5 {one unit alone fails} -body {
    offsets::deviations {1}
} -returnCodes error -result "offsets: need two units or more, not 1"

test offsets-worst-1 {the larger size wins when it comes last} -body {
    offsets::worst {0.01 -0.02 0.05 -0.07}
} -result {4 -0.07}

test offsets-worst-2 {the larger size wins when it comes first} -body {
    offsets::worst {-0.07 0.05 -0.02 0.01}
} -result {1 -0.07}

# ngspice logs

proc log_of {currents {times 6}} {
    set text ""
    set unit 0
    foreach current $currents {
        incr unit
        append text "unit$unit = $current\n"
        if {$unit <= $times} {
            append text "Total analysis time (seconds) = [expr {$unit * 2.5}]\n"
        }
    }
    return $text
}

test offsets-parse-1 {currents and seconds of every point} -body {
    set result [offsets::parse [log_of {5e-4 5.01e-4 5e-4 5e-4 5e-4 4.99e-4}]]
    list [dict get $result currents] [dict get $result seconds]
} -result {{5e-4 5.01e-4 5e-4 5e-4 5e-4 4.99e-4} {2.5 2.5 2.5 2.5 2.5 2.5}}

test offsets-parse-2 {a missing unit fails} -body {
    offsets::parse [log_of {5e-4 5e-4 5e-4 5e-4 5e-4}]
} -returnCodes error -result "offsets: the log holds no current of unit 6"

test offsets-parse-3 {a garbled current fails} -body {
    offsets::parse [log_of {5e-4 5e-4 nan? 5e-4 5e-4 5e-4}]
} -returnCodes error -result "offsets: unit 3 has no current in the log ('nan?')"

test offsets-parse-4 {missing analysis times fail} -body {
    offsets::parse [log_of {5e-4 5e-4 5e-4 5e-4 5e-4 5e-4} 4]
} -returnCodes error -result "offsets: the log holds 4 analysis times, fewer than 6"

test offsets-parse-5 {an empty log fails} -body {
    offsets::parse ""
} -returnCodes error -result "offsets: the log holds no current of unit 1"

# netlists

test offsets-ports-1 {a missing netlist fails} -body {
    offsets::ports $work/none.spice
} -returnCodes error -result "offsets: netlist '$work/none.spice' is missing or empty"

test offsets-ports-2 {a netlist without the array fails} -body {
    write_file $work/other.spice ".subckt unit_cell s g x\n.ends\n"
    offsets::ports $work/other.spice
} -returnCodes error -result "offsets: '$work/other.spice' holds no unit_array subcircuit"

test offsets-ports-3 {an array without its hot port fails} -body {
    write_file $work/cold_only.spice ".subckt unit_array vdd vss line cold\n.ends\n"
    offsets::ports $work/cold_only.spice
} -returnCodes error -result "offsets: unit_array in '$work/cold_only.spice' has no port hot"

test offsets-ports-4 {continuation lines are read} -body {
    write_file $work/split.spice ".subckt unit_array vdd line vss\n+ cold hot ga1\n.ends\n"
    offsets::ports $work/split.spice
} -result {vdd line vss cold hot ga1}

# simulations of the schematic netlist

test offsets-run-1 {equal units in the schematic give no offset} -body {
    exec make -s build/netlist/unit_array.spice 2>@1
    set result [offsets::run build/netlist/unit_array.spice -work $work/schematic]
    lassign [dict get $result worst] unit worst
    near $worst 0 1e-3
} -output {*} -match glob -result ok

# a resistor R in the supply of unit 3 moves its current by -gm R / (1 + gm R),
# with gm from the gm/ID of the unit mirror at tt
test offsets-run-2 {a resistor in one unit's supply against a hand calculation} -body {
    set text [read_file build/netlist/unit_array.spice]
    set resistance 0.5
    regsub {\nxu3 vdd } $text "\nrdegenerate vdd vdd_u3 $resistance\nxu3 vdd_u3 " text
    write_file $work/degenerated.spice $text
    set result [offsets::run $work/degenerated.spice -work $work/degenerated]

    set sizes [budget::load_sizes sizing/sizes.tcl]
    set table [gmid::load sizing/tables/tt.tbl]
    set point [budget::operating_point $table $sizes 1.2 [dict get [budget::plan $sizes] nominal_code]]
    set gm [expr {[dict get $point m1 gm_id] * [dict get $point unit_current]}]
    set expected [expr {-100.0 * $gm * $resistance / (1 + $gm * $resistance)}]
    set deviations [dict get $result deviations]
    list [near [lindex $deviations 2] $expected [expr {0.15 * abs($expected)}]] \
        [near [lindex $deviations 0] [expr {-$expected / 5}] [expr {0.15 * abs($expected) / 5}]] \
        [lindex [dict get $result worst] 0]
} -output {*} -match glob -result {ok ok 3}

test offsets-run-3 {a simulator that cannot start fails} -body {
    offsets::run build/netlist/unit_array.spice -work $work/no_simulator -ngspice nongspice
} -returnCodes error -match glob -result "offsets: ngspice failed in $work/no_simulator: *"

test offsets-run-4 {an unknown option fails} -body {
    offsets::run build/netlist/unit_array.spice -corner tt
} -returnCodes error -result "offsets: unknown option '-corner'"

# the folder stays for a look after a failure
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $work
}

cleanupTests
