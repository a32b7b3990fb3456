package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
source $root/layout/rc_netlist.tcl

set cases $root/tests/cases/rc_netlist

proc convert_case {raw {lines {}}} {
    set ports [rc_netlist::ports [rc_netlist::read_lines $::cases/schematic.spice] bank schematic]
    return [rc_netlist::convert $raw $ports bank raw $lines {vdd vss}]
}

proc raw_case {replace with} {
    return [split [string map [list $replace $with] [string map [list "\n+" " "] [read_file $::cases/raw.spice]]] \n]
}

test rc-ports {the subcircuit takes the schematic's ports in its order, and the other labels become inner nodes} -body {
    lassign [convert_case [rc_netlist::read_lines $cases/raw.spice]] lines summary
    list [lindex $lines 0] [lindex $lines end]
} -result {{.subckt bank vdd iref out_cold out_hot} {.ends bank}}

test rc-dummy {a device with all four terminals on one net is left out, and counted} -body {
    lassign [convert_case [rc_netlist::read_lines $cases/raw.spice]] lines summary
    list [dict get $summary devices] [dict get $summary dropped] [llength [lsearch -all -glob $lines "X1 *"]]
} -result {5 1 0}

test rc-dummy-other-net {a device whose gate sits on another net stays} -body {
    lassign [convert_case [raw_case "X1 vdd.t3 vdd.t4 vdd.t5" "X1 vdd.t3 line.t1 vdd.t5"]] lines summary
    list [dict get $summary devices] [dict get $summary dropped]
} -result {6 0}

test rc-names {pieces of a net are named NET__PIECE, and the main node keeps the net's name} -body {
    lassign [convert_case [rc_netlist::read_lines $cases/raw.spice]] lines summary
    list [lindex $lines 1] [lsearch -inline -glob $lines "R5 *"]
} -result {{X0 x1__t0 line__t1 vdd__t2 vdd__t0 sg13_lv_pmos ad=6p pd=21.2u as=3p ps=10.6u w=10u l=4u pre_layout=0} {R5 x1 x1__t0 3.9}}

test rc-comment {magic's inline comment on a capacitor is dropped} -body {
    lassign [convert_case [rc_netlist::read_lines $cases/raw.spice]] lines summary
    list [lsearch -inline -glob $lines "C1 *"] [dict get $summary resistors] [dict get $summary capacitors]
} -result {{C1 a_60120_10420__t199 vdd 2.69515f} 20 5}

test rc-pre-layout-kept {a device that already names pre_layout keeps its own value} -body {
    lassign [convert_case [raw_case "w=10u l=2u" "w=10u l=2u pre_layout=1"]] lines summary
    lsearch -inline -glob $lines "X2 *"
} -result {X2 out_hot__t1 iref__t1 x1__t1 vdd__t0 sg13_lv_pmos ad=3p pd=10.6u as=3p ps=10.6u w=10u l=2u pre_layout=1}

test rc-missing-port {a schematic port that the layout does not have fails} -body {
    convert_case [raw_case ".subckt bank line x1 vdd iref" ".subckt bank line x1 vdd"]
} -returnCodes error -match glob -result "*has no port iref of the schematic*"

test rc-garbled-element {an element that is no device, resistor or capacitor fails} -body {
    convert_case [raw_case "R9 out_hot out_hot.t1 0.8" "Q9 out_hot out_hot.t1 vdd npn13G2"]
} -returnCodes error -match glob -result "*not a device, resistor or capacitor: Q9*"

test rc-garbled-value {a resistor without a value fails} -body {
    convert_case [raw_case "R8 iref iref.t1 7" "R8 iref iref.t1"]
} -returnCodes error -match glob -result "*not a two-node element with a value: R8*"

test rc-garbled-number {a resistor whose value is no number fails} -body {
    convert_case [raw_case "R8 iref iref.t1 7" "R8 iref iref.t1 seven"]
} -returnCodes error -match glob -result "*not a two-node element with a value: R8*"

test rc-short-device {a device line with too few fields fails} -body {
    convert_case [raw_case "X2 out_hot.t1 iref.t1 x1.t1 vdd.t0 sg13_lv_pmos ad=3p pd=10.6u as=3p ps=10.6u w=10u l=2u" "X2 out_hot.t1 iref.t1 x1.t1 vdd.t0"]
} -returnCodes error -match glob -result "*device line with too few fields*"

test rc-collision {two raw nodes that would share one name fail} -body {
    convert_case [raw_case "R9 out_hot out_hot.t1 0.8" "R9 out_hot out_hot__t1 0.8\nR10 out_hot__t1 out_hot.t1 0.1"]
} -returnCodes error -match glob -result "*would both be named out_hot__t1*"

test rc-no-device {a netlist without a device fails} -body {
    convert_case [lsearch -all -inline -not -glob [rc_netlist::read_lines $cases/raw.spice] X*]
} -returnCodes error -match glob -result "*holds no device in bank*"

test rc-no-cell {a netlist without the cell's subcircuit fails} -body {
    convert_case [raw_case ".subckt bank" ".subckt other"]
} -returnCodes error -match glob -result "*holds no subcircuit bank*"

test rc-missing-file {a missing raw netlist fails} -body {
    rc_netlist::read_lines $cases/none.spice
} -returnCodes error -match glob -result "*is missing or empty*"

test rc-main {the script writes the netlist and says what it left out} -body {
    set folder [scratch rc_main]
    set output [exec tclsh $root/layout/rc_netlist.tcl $cases/raw.spice $cases/schematic.spice bank $folder/bank.spice]
    list $output [lindex [split [read_file $folder/bank.spice] \n] 3]
} -result {{bank: 5 devices, 1 shorted dummies left out, 0 gate lines as one node, 20 resistors, 5 capacitors} {.subckt bank vdd iref out_cold out_hot}}

test rc-main-fails {the script exits non-zero on a bad input} -body {
    set folder [scratch rc_main_fails]
    catch {exec tclsh $root/layout/rc_netlist.tcl $cases/none.spice $cases/schematic.spice bank $folder/bank.spice} message
    list [file exists $folder/bank.spice] [string match "*is missing or empty*" $message]
} -result {0 1}

test rc-lines {a gate line becomes one node, and its own resistors and capacitors go} -body {
    lassign [convert_case [rc_netlist::read_lines $cases/raw.spice] ga1] lines summary
    list [lsearch -inline -glob $lines "X3 *"] [lsearch -inline -glob $lines "X5 *"] \
        [lsearch -all -inline -regexp $lines {^(R1[0-2]|C[34]) }] [dict get $summary resistors] [dict get $summary capacitors]
} -result {{X3 out_cold__t1 ga1 x1__t2 vdd__t0 sg13_lv_pmos ad=3p pd=10.6u as=3p ps=10.6u w=10u l=2u pre_layout=0} {X5 vss__t1 sel__t2 ga1 vss__t0 sg13_lv_nmos ad=6p pd=21.2u as=6p ps=21.2u w=20u l=0.13u pre_layout=0} {{C4 ga1 vss 2f}} 17 4}

test rc-lines-current {a net whose diffusion leads elsewhere than a supply is refused as a gate line} -body {
    convert_case [rc_netlist::read_lines $cases/raw.spice] x1
} -returnCodes error -match glob -result "*X2 ties gate line x1 to out_hot, which is no supply*"

test rc-lines-body {a net that holds a body is refused as a gate line} -body {
    convert_case [raw_case "X3 out_cold.t1 ga1.t1 x1.t2 vdd.t0" "X3 out_cold.t1 ga1.t1 x1.t2 ga1.t0"] ga1
} -returnCodes error -match glob -result "*X3 has its body on gate line ga1*"

test rc-lines-no-gate {a net without a gate is refused as a gate line} -body {
    convert_case [raw_case "X3 out_cold.t1 ga1.t1" "X3 out_cold.t1 line.t1"] ga1
} -returnCodes error -match glob -result "*has no gate on gate line ga1*"

test rc-lines-port {a port is refused as a gate line} -body {
    convert_case [rc_netlist::read_lines $cases/raw.spice] out_hot
} -returnCodes error -match glob -result "*gate line out_hot is a port of bank*"

test rc-main-lines {the script takes gate lines with the supplies of their drivers} -body {
    set folder [scratch rc_main_lines]
    exec tclsh $root/layout/rc_netlist.tcl -lines ga1 -supplies {vdd vss} $cases/raw.spice $cases/schematic.spice bank $folder/bank.spice
} -result {bank: 5 devices, 1 shorted dummies left out, 1 gate lines as one node, 17 resistors, 4 capacitors}

test rc-main-lines-supplies {gate lines without supplies fail} -body {
    set folder [scratch rc_main_supplies]
    exec tclsh $root/layout/rc_netlist.tcl -lines ga1 $cases/raw.spice $cases/schematic.spice bank $folder/bank.spice
} -returnCodes error -match glob -result "*gate lines need the supplies of their drivers*"

cleanupTests
