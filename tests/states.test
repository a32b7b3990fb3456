package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
source $root/bench/raw.tcl

set cases $root/tests/cases/states
set work [scratch states]

# a bench script with its output, without SIGNOFF_DIR unless one is given
proc run_bench {script args} {
    set environment [list -u SIGNOFF_DIR]
    if {[lindex $args 0] eq "-signoff_dir"} {
        set environment [list SIGNOFF_DIR=[lindex $args 1]]
        set args [lrange $args 2 end]
    }
    set status [catch {exec env {*}$environment tclsh $::root/bench/$script {*}$args \
        > $::work/stdout.txt 2> $::work/stderr.txt} message options]
    set code 0
    if {$status} {
        set code -1
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        }
    }
    set output [string trimright [read_file $::work/stdout.txt] \n]
    return [dict create code $code out $output err [read_file $::work/stderr.txt]]
}

proc post {args} {
    return [run_bench states_post.tcl {*}$args]
}

proc agree {args} {
    return [run_bench states_agree.tcl {*}$args]
}

# every stdout line must be one figure
proc figures {result} {
    if {[dict get $result code] != 0} {
        error "exit [dict get $result code]: [dict get $result err]"
    }
    set figures {}
    foreach line [split [dict get $result out] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "not a figure line: '$line'"
        }
        lappend figures $name $value
    }
    return $figures
}

proc values {result name} {
    set values {}
    foreach {key value} [figures $result] {
        if {$key eq $name} {
            lappend values $value
        }
    }
    return $values
}

# expected is a list of name, value and tolerance
proc check {result expected} {
    set misses {}
    foreach {name want tolerance} $expected {
        set got [values $result $name]
        if {[llength $got] != [llength $want]} {
            lappend misses "$name printed {$got}, not {$want}"
            continue
        }
        foreach value $got wanted $want {
            if {abs($value - $wanted) > $tolerance} {
                lappend misses "$name = $value, not within $tolerance of $wanted"
            }
        }
    }
    if {[llength $misses]} {
        return [join $misses \n]
    }
    return ok
}

# a failure prints nothing on stdout, exits 1 and says why
proc fails {result} {
    if {[dict get $result code] != 1} {
        return "exit [dict get $result code], not 1"
    }
    if {[dict get $result out] ne ""} {
        return "printed '[dict get $result out]'"
    }
    return [string trim [dict get $result err]]
}

# a judged disagreement prints its report, exits 1 and gives its reasons
proc refused {result} {
    if {[dict get $result code] != 1} {
        return "exit [dict get $result code], not 1"
    }
    if {[dict get $result out] eq ""} {
        return "printed no report"
    }
    return [string trim [dict get $result err]]
}

# one report line of states_agree by its label
proc report {result label} {
    foreach line [split [dict get $result out] \n] {
        if {[string match "$label*" $line]} {
            return $line
        }
    }
    return "no line '$label'"
}

proc limit {row key} {
    set text [read_file $::root/signoff/bank.limits.toml]
    foreach block [regexp -all -inline -indices {\[\[spec\]\]} $text] {
        set start [lindex $block 1]
        set next [string first {[[} $text $start]
        set body [string range $text $start [expr {$next < 0 ? "end" : $next - 1}]]
        if {[regexp -line "^name = \"$row\"$" $body] && [regexp -line "^$key = (\\S+)$" $body -> value]} {
            return $value
        }
    }
    error "no $key in row $row"
}

proc side {value row} {
    if {![catch {limit $row max} max] && $value > $max} {
        return above
    }
    if {![catch {limit $row min} min] && $value < $min} {
        return below
    }
    return inside
}

# raw files

proc entries_text {entries} {
    set text ""
    dict for {name value} $entries {
        append text [format "%s = %.12e\n" $name $value]
    }
    return $text
}

proc raw_case {name file text} {
    set folder [file join $::work $name]
    file delete -force $folder
    write_file [file join $folder $file] $text
    return [file join $folder $file]
}

# replace, drop or add lines of a raw file by entry name
proc edited {text changes} {
    foreach {name line} $changes {
        if {[regexp -line -indices "^$name = .*\n" $text where]} {
            set text [string replace $text [lindex $where 0] [lindex $where 1] [expr {$line eq "" ? "" : "$line\n"}]]
        } else {
            append text $line\n
        }
    }
    return $text
}

# a dc raw file from unit currents at the cold voltage; each unit at the hot voltage is scaled by hot,
# and every off cascode leaks leak_hot or leak_cold into its output
proc dc_entries {cold args} {
    set options [dict merge {hot 0.9999 states {1 2 3 4 5 6} alone 1.0 vdd 1.2 iref 0.55 leak_hot 0.0 leak_cold 0.0 code 32} $args]
    set leak_hot [dict get $options leak_hot]
    set leak_cold [dict get $options leak_cold]
    set cold_total [tcl::mathop::+ {*}$cold]
    set hot [lmap current $cold {expr {$current * [dict get $options hot]}}]
    set hot_total [tcl::mathop::+ {*}$hot]
    set entries [dict create v_vdd [dict get $options vdd] code [dict get $options code] states [llength [dict get $options states]]]
    foreach unit {1 2 3 4 5 6} {
        dict set entries v_x$unit [expr {0.712 + $unit * 1e-4}]
    }
    dict set entries v_xref 0.701
    dict set entries v_line 0.405
    dict set entries v_iref [dict get $options iref]
    dict set entries v_sink 0.287
    set state 0
    foreach unit [dict get $options states] {
        incr state
        dict set entries unit_$state $unit
        dict set entries cold_$state [expr {[lindex $cold $unit-1] + 5 * $leak_cold}]
        dict set entries hot_$state [expr {$hot_total - [lindex $hot $unit-1] + $leak_hot}]
        dict set entries vcold_$state 0.0551
        dict set entries vhot_$state 0.2933
    }
    dict set entries v_hold_cold 0.0551
    dict set entries v_hold_hot 0.2933
    foreach unit {1 2 3 4 5 6} {
        dict set entries alone_$unit [expr {[lindex $hot $unit-1] * [dict get $options alone] + 5 * $leak_hot}]
        dict set entries others_$unit [expr {$cold_total - [lindex $cold $unit-1] + $leak_cold}]
    }
    dict set entries allhot_hot $hot_total
    dict set entries allhot_cold [expr {6 * $leak_cold}]
    dict set entries allcold_hot [expr {6 * $leak_hot}]
    dict set entries allcold_cold $cold_total
    return $entries
}

# the states of a dc raw file alone, as the states and fullscale benches write them
proc states_entries {cold args} {
    set entries [dc_entries $cold {*}$args]
    foreach name [dict keys $entries] {
        if {[regexp {^(v_hold_(cold|hot)|alone_[0-9]+|others_[0-9]+|allhot_(hot|cold)|allcold_(hot|cold))$} $name]} {
            dict unset entries $name
        }
    }
    return $entries
}

proc states_case {name entries} {
    return [raw_case $name states.txt [entries_text $entries]]
}

proc dc_case {name entries} {
    return [raw_case $name dc.txt [entries_text $entries]]
}

# in uA: 500.05 500.2 499.8 500.1 499.9 499.95
set base_cold {5.0005e-4 5.002e-4 4.998e-4 5.001e-4 4.999e-4 4.9995e-4}
set states_text [read_file $cases/states.txt]

# states_post

# the output voltages carry no figure, and the generator holds them constant
test states-post-1 {the generator reproduces the hand-made file} -body {
    set made [states_entries $base_cold]
    set hand [raw::load $cases/states.txt]
    set misses {}
    dict for {name value} $made {
        if {[regexp {^v(cold|hot)_[0-9]+$} $name]} continue
        if {![dict exists $hand $name] || abs([dict get $hand $name] - $value) > 1e-12 * abs($value)} {
            lappend misses $name
        }
    }
    list [dict size $made] [dict size $hand] $misses
} -result {43 43 {}}

# units at the cold voltage 500.05 500.2 499.8 500.1 499.9 499.95 uA sum to 3 mA, and the state of unit k
# carries 0.9999 x (3 mA - unit k) on the hot output, so the hot states sum to 0.9999 x 15 mA:
# ih = 2.49975 mA, ratio 14.9985 / 3 = 4.9995, error -0.01 %;
# dev k = unit k / ((3 mA - unit k) / 5) - 1 = (6 x unit k - 3 mA) / (3 mA - unit k), so
# dev1 = 0.3 / 2499.95 = +0.0120002 %, dev2 = 1.2 / 2499.8 = +0.0480038 %, dev3 = -1.2 / 2500.2 = -0.0479962 %,
# dev4 = 0.6 / 2499.9 = +0.0240010 %, dev5 = -0.6 / 2500.1 = -0.0239990 %, dev6 = -0.3 / 2500.05 = -0.0119998 %
test states-post-2 {every figure of the hand-made file} -body {
    check [post -raw $cases/states.txt] {
        ic_ma 0.5 1e-6 ih_ma 2.49975 1e-6 ratio_err_pct -0.01 1e-6
        dev1_pct 0.0120002 1e-6 dev2_pct 0.0480038 1e-6 dev3_pct -0.0479962 1e-6
        dev4_pct 0.0240010 1e-6 dev5_pct -0.0239990 1e-6 dev6_pct -0.0119998 1e-6
        iref_headroom_mv 650 1e-3 x1_mv 712.1 1e-3 x2_mv 712.2 1e-3 x3_mv 712.3 1e-3
        x4_mv 712.4 1e-3 x5_mv 712.5 1e-3 x6_mv 712.6 1e-3 xref_mv 701 1e-3 line_mv 405 1e-3 sink_vds_mv 287 1e-3
    }
} -result ok

test states-post-3 {exactly nineteen figures in order} -body {
    dict keys [figures [post -raw $cases/states.txt]]
} -result {ic_ma ih_ma ratio_err_pct dev1_pct dev2_pct dev3_pct dev4_pct dev5_pct dev6_pct iref_headroom_mv x1_mv x2_mv x3_mv x4_mv x5_mv x6_mv xref_mv line_mv sink_vds_mv}

test states-post-4 {the raw file from SIGNOFF_DIR} -body {
    set path [raw_case states_signoff states.txt $states_text]
    check [post -signoff_dir [file dirname $path]] {ic_ma 0.5 1e-6 ratio_err_pct -0.01 1e-6 dev1_pct 0.0120002 1e-6}
} -result ok

test states-post-5 {the same file in reverse line order} -body {
    set path [raw_case states_reversed states.txt [join [lreverse [split [string trim $states_text] \n]] \n]\n]
    check [post -raw $path] {ratio_err_pct -0.01 1e-6 dev1_pct 0.0120002 1e-6 dev6_pct -0.0119998 1e-6}
} -result ok

# the figures of states-post-2, each found under its own unit
test states-post-order {states in the order 3 1 4 6 2 5} -body {
    check [post -raw [states_case states_order [states_entries $base_cold states {3 1 4 6 2 5}]]] {
        ic_ma 0.5 1e-6 ih_ma 2.49975 1e-6 ratio_err_pct -0.01 1e-6
        dev1_pct 0.0120002 1e-6 dev2_pct 0.0480038 1e-6 dev3_pct -0.0479962 1e-6
        dev4_pct 0.0240010 1e-6 dev5_pct -0.0239990 1e-6 dev6_pct -0.0119998 1e-6
    }
} -result ok

test states-post-order-labels {relabelled states move the figures with their labels} -body {
    set text [edited $states_text {unit_1 {unit_1 = 3.000000000000e+00} unit_3 {unit_3 = 1.000000000000e+00}}]
    check [post -raw [raw_case states_relabelled states.txt $text]] \
        {dev1_pct -0.0479962 1e-6 dev3_pct 0.0120002 1e-6 dev2_pct 0.0480038 1e-6}
} -result ok

test states-post-five {a deck of five states leaves unit 6 without a figure} -body {
    fails [post -raw [states_case states_five [states_entries $base_cold states {1 2 3 4 5}]]]
} -match glob -result "states_post: unit 6 is never cold in the states of '*states_five/states.txt', so it has no figure"

test states-post-first-missing {unit 1 never cold} -body {
    fails [post -raw [states_case states_no_first [states_entries $base_cold states {2 3 4 5 6}]]]
} -match glob -result "states_post: unit 1 is never cold in the states of '*states.txt', so it has no figure"

test states-post-two-missing {units 5 and 6 never cold} -body {
    fails [post -raw [states_case states_four [states_entries $base_cold states {1 2 3 4}]]]
} -match glob -result "states_post: units 5 and 6 are never cold in the states of '*states.txt', so they have no figures"

test states-post-six-of-five {a unit repeated in place of another} -body {
    fails [post -raw [states_case states_repeat_in_place [states_entries $base_cold states {1 2 3 4 5 5}]]]
} -match glob -result "states_post: unit 6 is never cold in *"

# unit 3 cold twice, at 499.7 and 499.9 uA: its mean 499.8 uA gives dev3 of states-post-2;
# ic = (3000 - 499.8 + 499.7 + 499.9) / 7 = 499.971429 uA
test states-post-repeated {a unit cold in two states counts with its mean} -body {
    set entries [states_entries $base_cold states {1 2 3 4 5 6 3}]
    dict set entries cold_3 4.997e-4
    dict set entries cold_7 4.999e-4
    check [post -raw [states_case states_repeated $entries]] \
        {ic_ma 0.499971 1e-6 dev3_pct -0.0479962 1e-6 dev2_pct 0.0480038 1e-6 dev6_pct -0.0119998 1e-6}
} -result ok

# unit 3 at 500 uA x (1 +- 0.002003) against five of 500 uA: dev3 = +-0.2003 %
foreach {name current dev} {
    high 5.010015e-4 0.2003
    high_inside 5.009985e-4 0.1997
    low 4.989985e-4 -0.2003
    low_inside 4.990015e-4 -0.1997
} {
    test states-post-dev-$name "a dev of $dev % is a figure, judged by its sigma" -body {
        set result [post -raw [states_case states_dev_$name [states_entries [list 5e-4 5e-4 $current 5e-4 5e-4 5e-4]]]]
        list [check $result [list dev3_pct $dev 1e-6]] [limit unit_mismatch_3_extreme statistic] [limit unit_mismatch_3_extreme max]
    } -result {ok {"sigma"} 0.2}
}

# every unit 0.0605 % higher at the hot voltage: ratio 5 x 1.000605, error +0.0605 %
foreach {name factor error where} {
    high 1.000605 0.0605 above
    high_inside 1.000595 0.0595 inside
    low 0.999395 -0.0605 below
    low_inside 0.999405 -0.0595 inside
} {
    test states-post-ratio-$name "ratio error of $error %" -body {
        set result [post -raw [states_case states_ratio_$name [states_entries $base_cold hot $factor]]]
        list [check $result [list ratio_err_pct $error 1e-6]] [side [values $result ratio_err_pct] dem_ratio_mc_extreme]
    } -result [list ok $where]

    test states-post-fullscale-$name "ratio error of $error % at code 63" -body {
        set result [post -raw [states_case states_fullscale_$name [states_entries $base_cold hot $factor code 63]]]
        list [check $result [list ratio_err_pct $error 1e-6]] [side [values $result ratio_err_pct] dem_ratio_fullscale]
    } -result [list ok $where]
}

# 1.08 V - 0.6305 V = 449.5 mV
test states-post-headroom-past {iref headroom just below 450 mV} -body {
    set result [post -raw [states_case states_headroom [states_entries $base_cold vdd 1.08 iref 0.6305]]]
    list [check $result {iref_headroom_mv 449.5 1e-3}] [side [values $result iref_headroom_mv] iref_headroom]
} -result {ok below}

test states-post-headroom-inside {iref headroom just above 450 mV} -body {
    set result [post -raw [states_case states_headroom_inside [states_entries $base_cold vdd 1.08 iref 0.6295]]]
    list [check $result {iref_headroom_mv 450.5 1e-3}] [side [values $result iref_headroom_mv] iref_headroom]
} -result {ok inside}

foreach {name changes message} {
    garbled {cold_2 {cold_2: 5.002000000000e-04}} {*line 20 is garbled: 'cold_2: 5.002000000000e-04'}
    unknown_line {zz {Error: no such vector hot_7}} {*line 44 is garbled: 'Error: no such vector hot_7'}
    nan {cold_3 {cold_3 = nan}} {*'nan' of cold_3 is not a number}
    word {hot_4 {hot_4 = high}} {*'high' of hot_4 is not a number}
    unit_word {unit_2 {unit_2 = two}} {*'two' of unit_2 is not a number}
    duplicate {zz {cold_1 = 5.000500000000e-04}} {*line 44 repeats cold_1 of line 15}
    missing_entry {hot_3 {}} {*has no entry hot_3}
    missing_voltage {vcold_5 {}} {*has no entry vcold_5}
    missing_code {code {}} {*has no entry code}
    missing_states {states {}} {*has no entry states}
    missing_node {v_x4 {}} {*has no entry v_x4}
    missing_state {unit_6 {} cold_6 {} hot_6 {} vcold_6 {} vhot_6 {}} {*has no entry unit_6}
    extra_state {states {states = 5.000000000000e+00}} {*has an unexpected entry unit_6}
    unknown_name {zz {v_spare = 1.0}} {*has an unexpected entry v_spare}
    dc_entry {zz {alone_1 = 4.999500000000e-04}} {*has an unexpected entry alone_1}
    zero_states {states {states = 0.000000000000e+00}} {states is 0.000000000000e+00, not a whole number from 1 to 1000}
    zero_current {cold_2 {cold_2 = 0.000000000000e+00}} {cold_2 is 0.000000000000e+00, where a positive value is needed}
    zero_hot {hot_6 {hot_6 = 0.000000000000e+00}} {hot_6 is 0.000000000000e+00, where a positive value is needed}
    negative_current {hot_4 {hot_4 = -2.499650010000e-03}} {hot_4 is -2.499650010000e-03, where a positive value is needed}
    fraction_unit {unit_2 {unit_2 = 2.500000000000e+00}} {unit_2 is 2.500000000000e+00, not a whole number from 1 to 6}
    unit_zero {unit_1 {unit_1 = 0.000000000000e+00}} {unit_1 is 0.000000000000e+00, not a whole number from 1 to 6}
    unit_seven {unit_6 {unit_6 = 7.000000000000e+00}} {unit_6 is 7.000000000000e+00, not a whole number from 1 to 6}
    code_past {code {code = 6.400000000000e+01}} {code is 6.400000000000e+01, not a whole number from 0 to 63}
    zero_vdd {v_vdd {v_vdd = 0.0}} {v_vdd is 0.0, where a positive value is needed}
} {
    test states-post-garbled-$name "states fails on $name" -body {
        fails [post -raw [raw_case states_$name states.txt [edited $states_text $changes]]]
    } -match glob -result "states_post: $message"
}

test states-post-dc-file {a dc raw file is not a states file} -body {
    fails [post -raw [dc_case states_given_dc [dc_entries $base_cold]]]
} -match glob -result "states_post: '*dc.txt' has an unexpected entry v_hold_cold"

test states-post-missing {a missing raw file fails} -body {
    fails [post -raw $work/none/states.txt]
} -match glob -result "states_post: cannot read '*none/states.txt'"

test states-post-empty {an empty raw file fails} -body {
    fails [post -raw [raw_case states_empty states.txt ""]]
} -match glob -result "states_post: '*states.txt' is empty"

test states-post-no-folder {no -raw and no SIGNOFF_DIR fails} -body {
    fails [post]
} -result "states_post: SIGNOFF_DIR is not set and no -raw FILE was given"

test states-post-folder-without-raw {a SIGNOFF_DIR without states.txt fails} -body {
    fails [post -signoff_dir [scratch states_no_raw]]
} -match glob -result "states_post: cannot read '*states_no_raw/states.txt'"

test states-post-unknown-option {an unknown option fails} -body {
    fails [post -raw $cases/states.txt -sequence $root/bench/sequence.tcl]
} -result "states_post: unknown option '-sequence'"

test states-post-odd-arguments {an option without its value fails} -body {
    fails [post -raw]
} -result "states_post: usage: ?-raw FILE?"

# states_agree

# a states file and a dc file, each from its own unit currents and generator options
proc agree_pair {name states_cold dc_cold args} {
    set options [dict merge {states {} dc {}} $args]
    set states [states_case ${name}_states [states_entries $states_cold {*}[dict get $options states]]]
    set dc [dc_case ${name}_dc [dc_entries $dc_cold {*}[dict get $options dc]]]
    return [list $states $dc]
}

# off cascodes leaking 1 nA into out_hot and 2 nA into out_cold: the dc bench takes the leakage out of its
# units-alone points, while the states file keeps 10 nA in every cold state, which moves a deviation by
# about 2e-5 of itself: 0.0000010 % at units 2 and 3, 0.0000005 % at units 4 and 5, so units 5 and 6 end
# up 0.0119990 % apart against 0.0119998 % without leakage
test states-agree-1 {a states file and a dc file of the same units agree} -body {
    set result [agree {*}[agree_pair agree_leak $base_cold $base_cold \
        states {leak_hot 1e-9 leak_cold 2e-9} dc {leak_hot 1e-9 leak_cold 2e-9}]]
    list [dict get $result code] [dict get $result err] [llength [split [dict get $result out] \n]] \
        [report $result "unit 2:"] [report $result ratio_err_pct] \
        [report $result largest] [report $result smallest] [lindex [split [dict get $result out] \n] end]
} -result {0 {} 10 {unit 2: states 0.048003 %, dc 0.048004 %, difference -0.0000010 %} {ratio_err_pct: states -0.011960 %, dc -0.011960 %, difference +0.0000000 %} {largest difference: 0.0000010 % at unit 2, allowed 0.0002 %} {smallest separation: 0.0119990 % between units 5 and 6, needed 0.0008 %} {states and dc agree}}

# the states file calls the state of unit 5 that of unit 2 and the other way round
test states-agree-swapped-units {units 2 and 5 swapped in the states file} -body {
    lassign [agree_pair agree_swap $base_cold $base_cold] states dc
    set text [edited [read_file $states] {unit_2 {unit_2 = 5.000000000000e+00} unit_5 {unit_5 = 2.000000000000e+00}}]
    write_file $states $text
    refused [agree $states $dc]
} -result {states_agree: unit 2 deviates -0.023999 % in the states file and 0.048004 % in the dc file, 0.0720029 % apart, more than 0.0002 %
states_agree: unit 5 deviates 0.048004 % in the states file and -0.023999 % in the dc file, 0.0720029 % apart, more than 0.0002 %
states_agree: units 2 and 5 look swapped in the states file}

# cold and hot exchanged: the ratio is 3 / 14.9985 = 0.200020, an error of -95.999600 %
test states-agree-swapped-outputs {cold and hot outputs exchanged in the states file} -body {
    set entries [states_entries $base_cold]
    foreach state {1 2 3 4 5 6} {
        set cold [dict get $entries cold_$state]
        dict set entries cold_$state [dict get $entries hot_$state]
        dict set entries hot_$state $cold
    }
    set result [agree [states_case agree_outputs_states $entries] [dc_case agree_outputs_dc [dc_entries $base_cold]]]
    set reasons [split [refused $result] \n]
    list [llength $reasons] [lsearch -all -inline -glob $reasons "*ratio_err_pct*"] [llength [lsearch -all $reasons "states_agree: unit ?*"]]
} -result {7 {{states_agree: ratio_err_pct is -95.999600 % in the states file and -0.010000 % in the dc file, 95.9896000 % apart, more than 0.0001 %}} 6}

# unit k of the states file scaled by 1 + e moves dev k by e x (1 + dev k), because the other five
# keep their sum, and every other dev by about -e / 5
foreach {name scales difference unit verdict} {
    past_late {6 1.00000205} 0.0002050 6 refused
    past_early {1 0.99999795} 0.0002050 1 refused
    inside_early {1 1.00000195} 0.0001950 1 agree
    inside_late {6 0.99999805} 0.0001950 6 agree
} {
    test states-agree-dev-$name "a dev difference of $difference % at unit $unit" -body {
        set scaled $base_cold
        foreach {index scale} $scales {
            lset scaled $index-1 [expr {[lindex $scaled $index-1] * $scale}]
        }
        set result [agree {*}[agree_pair agree_dev_$name $scaled $base_cold]]
        set reasons [expr {[dict get $result code] ? [split [refused $result] \n] : {}}]
        list [dict get $result code] [report $result largest] [llength $reasons] \
            [string match "states_agree: unit $unit deviates *, $difference % apart, more than 0.0002 %" [lindex $reasons 0]]
    } -result [list [expr {$verdict eq "refused"}] "largest difference: $difference % at unit $unit, allowed 0.0002 %" \
        [expr {$verdict eq "refused"}] [expr {$verdict eq "refused"}]]
}

# the ratio error is (hot - 1) x 100 %, against -0.01 % in the dc file
foreach {name hot difference code} {
    past_high 0.999901005 +0.0001005 1
    past_low 0.999898995 -0.0001005 1
    inside 0.999900995 +0.0000995 0
} {
    test states-agree-ratio-$name "a ratio difference of $difference %" -body {
        set result [agree {*}[agree_pair agree_ratio_$name $base_cold $base_cold states [list hot $hot]]]
        list [dict get $result code] [string match "*difference $difference %" [report $result ratio_err_pct]] \
            [expr {$code ? [string match "*ratio_err_pct is * more than 0.0001 %" [refused $result]] : 1}]
    } -result [list $code 1 1]
}

# two units delta apart lie 5 T delta / ((T - a) (T - b)) apart in dev: 3.3 nA on units of 500.05 uA
# gives 0.0007921 %, 3.4 nA 0.0008161 %
test states-agree-close-early {units 1 and 2 too close to tell apart} -body {
    set cold [lreplace $base_cold 1 1 [expr {5.0005e-4 + 3.3e-9}]]
    set result [agree {*}[agree_pair agree_close_early $cold $cold]]
    list [refused $result] [report $result smallest]
} -result {{states_agree: undecided: units 1 and 2 of the states file lie 0.0007921 % apart, less than 4 x 0.0002 %, so a swap of the two would not be seen} {smallest separation: 0.0007921 % between units 1 and 2, needed 0.0008 %}}

test states-agree-close-late {units 5 and 6 too close to tell apart} -body {
    set cold [lreplace $base_cold 4 4 [expr {4.9995e-4 + 3.3e-9}]]
    set result [agree {*}[agree_pair agree_close_late $cold $cold]]
    list [refused $result] [report $result smallest]
} -result {{states_agree: undecided: units 5 and 6 of the states file lie 0.0007919 % apart, less than 4 x 0.0002 %, so a swap of the two would not be seen} {smallest separation: 0.0007919 % between units 5 and 6, needed 0.0008 %}}

test states-agree-close-inside {units 1 and 2 just far enough apart} -body {
    set cold [lreplace $base_cold 1 1 [expr {5.0005e-4 + 3.4e-9}]]
    set result [agree {*}[agree_pair agree_close_inside $cold $cold]]
    list [dict get $result code] [report $result smallest]
} -result {0 {smallest separation: 0.0008161 % between units 1 and 2, needed 0.0008 %}}

test states-agree-codes {a fullscale file against a dc file fails} -body {
    fails [agree {*}[agree_pair agree_codes $base_cold $base_cold states {code 63}]]
} -match glob -result "states_agree: '*agree_codes_states/states.txt' is at trim code 63 and '*agree_codes_dc/dc.txt' at code 32, so their figures cannot be compared"

test states-agree-missing {a missing states file fails} -body {
    lassign [agree_pair agree_missing $base_cold $base_cold] states dc
    fails [agree $work/none/states.txt $dc]
} -match glob -result "states_agree: cannot read '*none/states.txt'"

test states-agree-garbled {a garbled dc file fails} -body {
    lassign [agree_pair agree_garbled $base_cold $base_cold] states dc
    write_file $dc [edited [read_file $dc] {others_3 {others_3 = ?}}]
    fails [agree $states $dc]
} -match glob -result "states_agree: '*dc.txt' line * '?' of others_3 is not a number"

test states-agree-empty {an empty dc file fails} -body {
    lassign [agree_pair agree_empty $base_cold $base_cold] states dc
    write_file $dc ""
    fails [agree $states $dc]
} -match glob -result "states_agree: '*dc.txt' is empty"

test states-agree-wrong-order {the files in the wrong order fail} -body {
    fails [agree {*}[lreverse [agree_pair agree_order $base_cold $base_cold]]]
} -match glob -result "states_agree: '*dc.txt' has an unexpected entry v_hold_cold"

test states-agree-one-file {one file alone fails} -body {
    fails [agree $cases/states.txt]
} -result "states_agree: usage: tclsh bench/states_agree.tcl STATES_RAW DC_RAW"

cleanupTests
