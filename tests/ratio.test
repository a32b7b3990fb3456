package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
source $root/bench/sequence.tcl
source $root/bench/ratio.tcl

set cases $root/tests/cases/sequence

# unit currents in A, with one unit scaled
proc units {current {scaled 0} {factor 1.0}} {
    set currents {}
    foreach unit {1 2 3 4 5 6} {
        dict set currents $unit [expr {$unit == $scaled ? $current * $factor : $current}]
    }
    return $currents
}

proc rounded {value {digits 4}} {
    return [format %.${digits}f $value]
}

# sequence list

test ratio-sequence-1 {the design list} -body {
    sequence::load
} -result {1 2 3 4 5 6}

test ratio-sequence-2 {the same list by its path} -body {
    sequence::load $root/bench/sequence.tcl
} -result {1 2 3 4 5 6}

test ratio-sequence-3 {a list that skips state 6 loads} -body {
    sequence::load $cases/five.tcl
} -result {1 2 3 4 5}

test ratio-sequence-4 {an empty list fails} -body {
    sequence::load $cases/empty.tcl
} -returnCodes error -match glob -result "sequence: * holds no list of states"

test ratio-sequence-5 {unit 0 fails} -body {
    sequence::load $cases/zero.tcl
} -returnCodes error -match glob -result "sequence: state '0' in * is not a unit from 1 to 6"

test ratio-sequence-6 {unit 7 fails} -body {
    sequence::load $cases/seven.tcl
} -returnCodes error -match glob -result "sequence: state '7' in * is not a unit from 1 to 6"

test ratio-sequence-7 {a word fails} -body {
    sequence::load $cases/word.tcl
} -returnCodes error -match glob -result "sequence: state 'three' in * is not a unit from 1 to 6"

test ratio-sequence-8 {a fraction fails} -body {
    sequence::load $cases/fraction.tcl
} -returnCodes error -match glob -result "sequence: state '3.0' in * is not a unit from 1 to 6"

test ratio-sequence-9 {a nested entry fails} -body {
    sequence::load $cases/nested.tcl
} -returnCodes error -match glob -result "sequence: state '2 3' in * is not a unit from 1 to 6"

test ratio-sequence-10 {unbalanced braces fail} -body {
    sequence::load $cases/unbalanced.tcl
} -returnCodes error -match glob -result "sequence: * does not set the states: *"

test ratio-sequence-11 {a value that is no list fails} -body {
    sequence::load $cases/notlist.tcl
} -returnCodes error -match glob -result "sequence: * holds no list of states"

test ratio-sequence-12 {a file without the list fails} -body {
    sequence::load $cases/unset.tcl
} -returnCodes error -match glob -result "sequence: * does not set the states: *"

test ratio-sequence-13 {a file that runs a program fails} -body {
    sequence::load $cases/exec.tcl
} -returnCodes error -match glob -result "sequence: * does not set the states: *exec*"

test ratio-sequence-14 {a missing file fails} -body {
    sequence::load $root/build/tests/ratio/none.tcl
} -returnCodes error -match glob -result "sequence: cannot read *none.tcl'"

# averaged ratio against hand values

test ratio-averaged-1 {equal units of binary exact current give exactly 5} -body {
    set currents [units 1.0]
    set ratio [ratio::averaged {1 2 3 4 5 6} $currents $currents]
    list $ratio [ratio::error_pct $ratio [ratio::nominal $currents]]
} -result {5.0 0.0}

# 0.5 mA has no exact binary form, and the sums leave about 1e-15
test ratio-averaged-2 {equal units of 0.5 mA give 5} -body {
    set currents [units 0.5e-3]
    set ratio [ratio::averaged {1 2 3 4 5 6} $currents $currents]
    list [rounded $ratio 12] [rounded [ratio::error_pct $ratio 5] 10]
} -result {5.000000000000 0.0000000000}

# hot 5 x 6.02 - 5 = 25.1, cold 5, ratio 5.02
test ratio-averaged-3 {state 6 skipped and unit 6 widened 2 %} -body {
    set currents [units 0.5e-3 6 1.02]
    set ratio [ratio::averaged {1 2 3 4 5} $currents $currents]
    list [rounded $ratio 6] [rounded [ratio::error_pct $ratio 5]]
} -result {5.020000 0.4000}

# hot 5 x 6.02 - 5.02 = 25.08, cold 5.02, ratio 4.996016
test ratio-averaged-4 {state 6 skipped and unit 1 widened 2 %} -body {
    set currents [units 0.5e-3 1 1.02]
    set ratio [ratio::averaged {1 2 3 4 5} $currents $currents]
    list [rounded $ratio 6] [rounded [ratio::error_pct $ratio 5]]
} -result {4.996016 -0.0797}

test ratio-averaged-5 {a full sequence cancels a wide unit} -body {
    set currents [units 0.5e-3 3 1.02]
    rounded [ratio::averaged {1 2 3 4 5 6} $currents $currents] 12
} -result 5.000000000000

# every unit 0.005 % lower at the hot voltage, with mismatch between units
set cold {}
set hot {}
foreach {unit deviation} {1 0.003 2 -0.001 3 0.002 4 -0.0025 5 0.0005 6 -0.002} {
    dict set cold $unit [expr {0.5e-3 * (1 + $deviation)}]
    dict set hot $unit [expr {0.5e-3 * (1 + $deviation) * (1 - 5e-5)}]
}

# the states as the dc bench sees them
set hot_states 0.0
set cold_states 0.0
foreach state {1 2 3 4 5 6} {
    dict for {unit current} $hot {
        if {$unit != $state} {
            set hot_states [expr {$hot_states + $current}]
        }
    }
    set cold_states [expr {$cold_states + [dict get $cold $state]}]
}
set measured [expr {$hot_states / $cold_states}]

test ratio-agree-1 {the bench ratio is 5 less 0.005 %} -body {
    rounded $measured 6
} -result 4.999750

test ratio-agree-2 {unswapped currents agree within 0.01 ppm} -body {
    set agreement [ratio::agreement_ppm $measured [ratio::averaged {1 2 3 4 5 6} $hot $cold]]
    expr {$agreement < 0.01 ? "ok" : $agreement}
} -result ok

# swapped, the routine reads 5 x 1.00005 against 5 x 0.99995, some 100 ppm
test ratio-agree-3 {swapped hot and cold exceed the 10 ppm limit} -body {
    set agreement [ratio::agreement_ppm $measured [ratio::averaged {1 2 3 4 5 6} $cold $hot]]
    list [expr {$agreement > 10}] [rounded $agreement 1]
} -result {1 100.0}

test ratio-agree-4 {a recomputed ratio above the measured one} -body {
    rounded [ratio::agreement_ppm 5.0 5.0001] 4
} -result 20.0000

test ratio-agree-5 {a recomputed ratio below the measured one} -body {
    rounded [ratio::agreement_ppm 5.0001 5.0] 4
} -result 19.9996

test ratio-agree-6 {a zero measured ratio fails} -body {
    ratio::agreement_ppm 0 5.0
} -returnCodes error -result "ratio: '0' is not a positive ratio"

test ratio-agree-7 {a negative recomputed ratio fails} -body {
    ratio::agreement_ppm 5.0 -5.0
} -returnCodes error -result "ratio: '-5.0' is not a positive ratio"

test ratio-agree-8 {a garbled ratio fails} -body {
    ratio::agreement_ppm 5.0 five
} -returnCodes error -result "ratio: 'five' is not a positive ratio"

# nominal ratio and error

test ratio-nominal-1 {six units} -body {
    ratio::nominal [units 0.5e-3]
} -result 5

test ratio-nominal-2 {two units} -body {
    ratio::nominal {1 0.5e-3 2 0.5e-3}
} -result 1

test ratio-nominal-3 {one unit fails} -body {
    ratio::nominal {1 0.5e-3}
} -returnCodes error -result "ratio: need two units or more, not 1"

test ratio-nominal-4 {an odd list fails} -body {
    ratio::nominal {1 0.5e-3 2}
} -returnCodes error -result "ratio: the hot currents are not a dictionary of units"

test ratio-error-1 {a ratio above nominal} -body {
    rounded [ratio::error_pct 5.003 5]
} -result 0.0600

test ratio-error-2 {a ratio below nominal} -body {
    rounded [ratio::error_pct 4.997 5]
} -result -0.0600

test ratio-error-3 {a garbled ratio fails} -body {
    ratio::error_pct 5.0x 5
} -returnCodes error -result "ratio: '5.0x' is not a positive ratio"

test ratio-error-4 {a zero nominal fails} -body {
    ratio::error_pct 5.0 0
} -returnCodes error -result "ratio: '0' is not a positive ratio"

# inputs the routine refuses

test ratio-refuse-1 {an empty sequence fails} -body {
    ratio::averaged {} [units 0.5e-3] [units 0.5e-3]
} -returnCodes error -result "ratio: the sequence is empty"

test ratio-refuse-2 {a state unit without a current fails} -body {
    ratio::averaged {1 2 3 4 5 7} [units 0.5e-3] [units 0.5e-3]
} -returnCodes error -result "ratio: state unit '7' has no current"

test ratio-refuse-3 {a hot unit missing from cold fails} -body {
    ratio::averaged {1 2 3 4 5} [units 0.5e-3] [dict remove [units 0.5e-3] 6]
} -returnCodes error -result "ratio: hot units {1 2 3 4 5 6} differ from cold units {1 2 3 4 5}"

test ratio-refuse-4 {a cold unit missing from hot fails} -body {
    ratio::averaged {1 2 3 4 5} [dict remove [units 0.5e-3] 6] [units 0.5e-3]
} -returnCodes error -result "ratio: hot units {1 2 3 4 5} differ from cold units {1 2 3 4 5 6}"

test ratio-refuse-5 {one unit fails} -body {
    ratio::averaged {1} {1 0.5e-3} {1 0.5e-3}
} -returnCodes error -result "ratio: need two units or more, not 1 hot"

test ratio-refuse-6 {a garbled hot current fails} -body {
    ratio::averaged {1 2 3 4 5 6} [dict replace [units 0.5e-3] 4 0.5m] [units 0.5e-3]
} -returnCodes error -result "ratio: current '0.5m' is not a positive number"

test ratio-refuse-7 {a zero cold current fails} -body {
    ratio::averaged {1 2 3 4 5 6} [units 0.5e-3] [dict replace [units 0.5e-3] 2 0]
} -returnCodes error -result "ratio: current '0' is not a positive number"

test ratio-refuse-8 {a negative hot current fails} -body {
    ratio::averaged {1 2 3 4 5 6} [dict replace [units 0.5e-3] 5 -0.5e-3] [units 0.5e-3]
} -returnCodes error -result "ratio: current '-0.5e-3' is not a positive number"

test ratio-refuse-9 {cold currents that are no dictionary fail} -body {
    ratio::averaged {1 2 3 4 5 6} [units 0.5e-3] {1 0.5e-3 2}
} -returnCodes error -result "ratio: the cold currents are not a dictionary of units"

test ratio-refuse-10 {a sequence that is no list fails} -body {
    ratio::averaged "1 \{2" [units 0.5e-3] [units 0.5e-3]
} -returnCodes error -result "ratio: the sequence is not a list"

# leakage of off cascodes: hot gains the leak of the cold unit, cold gains the leaks of the other five
test ratio-leak-1 {a hot-side leak of 0.1 a unit gives 5.1 with unit currents of 1} -body {
    set ones [units 1.0]
    set none [units 0.0]
    ratio::averaged {1 2 3 4 5 6} $ones $ones [units 0.1] $none
} -result 5.1000000000000005

test ratio-leak-2 {a cold-side leak of 0.1 a unit gives 5 / 1.5} -body {
    set ones [units 1.0]
    rounded [ratio::averaged {1 2 3 4 5 6} $ones $ones [units 0.0] [units 0.1]] 6
} -result 3.333333

test ratio-leak-3 {zero leaks give the ratio without leaks} -body {
    set wide [units 1.0 6 1.02]
    expr {[ratio::averaged {1 2 3 4 5} $wide $wide [units 0.0] [units 0.0]] == [ratio::averaged {1 2 3 4 5} $wide $wide]}
} -result 1

test ratio-leak-4 {a leak of the skipped unit enters only the states it is cold in} -body {
    set ones [units 1.0]
    set leak [dict create 1 0 2 0 3 0 4 0 5 0 6 0.5]
    ratio::averaged {1 2 3 4 5} $ones $ones $leak [units 0.0]
} -result 5.0

test ratio-leak-5 {a leak dict without unit 6 fails} -body {
    set ones [units 1.0]
    ratio::averaged {1 2 3 4 5 6} $ones $ones {1 0 2 0 3 0 4 0 5 0} [units 0.0]
} -returnCodes error -match glob -result {*hot leakage does not name the units*}

test ratio-leak-6 {a leak out of the cold output lowers the cold sum} -body {
    set ones [units 1.0]
    rounded [ratio::averaged {1 2 3 4 5 6} $ones $ones [units 0.0] [units -0.1]] 6
} -result 10.000000

test ratio-leak-7 {a garbled leak fails} -body {
    set ones [units 1.0]
    ratio::averaged {1 2 3 4 5 6} $ones $ones [units 0.0] [dict create 1 x 2 0 3 0 4 0 5 0 6 0]
} -returnCodes error -match glob -result {*leakage 'x' is not a number*}

cleanupTests
