package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
source $root/bench/raw.tcl

set cases $root/tests/cases/post
set work [scratch post]

# run a post script as signoff does, without SIGNOFF_DIR unless one is given
proc post {script args} {
    set environment [list -u SIGNOFF_DIR]
    if {[lindex $args 0] eq "-signoff_dir"} {
        set environment [list SIGNOFF_DIR=[lindex $args 1]]
        set args [lrange $args 2 end]
    }
    set status [catch {exec env {*}$environment tclsh $::root/bench/${script}_post.tcl {*}$args \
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

# the values printed under one name, in order
proc values {result name} {
    set values {}
    foreach {key value} [figures $result] {
        if {$key eq $name} {
            lappend values $value
        }
    }
    return $values
}

# expected is a list of name, value and tolerance; a name printed more than once takes a list of values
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

# a failure prints no figure, exits 1 and says why
proc fails {result} {
    if {[dict get $result code] != 1} {
        return "exit [dict get $result code], not 1"
    }
    if {[dict get $result out] ne ""} {
        return "printed '[dict get $result out]'"
    }
    return [string trim [dict get $result err]]
}

# min and max of a row of the specification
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
    set options [dict merge {hot 0.9999 states {1 2 3 4 5 6} alone 1.0 vdd 1.2 iref 0.55 leak_hot 0.0 leak_cold 0.0} $args]
    set leak_hot [dict get $options leak_hot]
    set leak_cold [dict get $options leak_cold]
    set cold_total [tcl::mathop::+ {*}$cold]
    set hot [lmap current $cold {expr {$current * [dict get $options hot]}}]
    set hot_total [tcl::mathop::+ {*}$hot]
    set entries [dict create v_vdd [dict get $options vdd] code 32 states [llength [dict get $options states]]]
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

proc dc_case {name entries} {
    return [raw_case $name dc.txt [entries_text $entries]]
}

# a trim raw file from steps in LSB; unlisted steps are 1 and code 32 sits at 500 uA
proc trim_case {name {steps {}} {lsb 2.5e-6}} {
    set cold [expr {500e-6 - 32 * $lsb}]
    set entries [dict create]
    for {set code 0} {$code < 64} {incr code} {
        if {$code} {
            set step [expr {[dict exists $steps $code] ? [dict get $steps $code] : 1.0}]
            set cold [expr {$cold + $step * $lsb}]
        }
        dict set entries cold_$code $cold
        dict set entries hot_$code [expr {5 * $cold}]
    }
    return [raw_case $name codes.txt [entries_text $entries]]
}

# a sweep folder from the hand-made points, with the knee sweep of one unit as knee.txt; files
# are then replaced or, for an empty text, deleted
proc sweep_case {name {unit 6} {files {}}} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    write_file $folder/sweep.txt "[read_file $::cases/sweep/sweep.txt]knee_unit = [format %.12e $unit]\n"
    file copy $::cases/sweep/knee_$unit.txt $folder/knee.txt
    dict for {file text} $files {
        if {$text eq ""} {
            file delete $folder/$file
        } else {
            write_file $folder/$file $text
        }
    }
    return $folder/sweep.txt
}

proc sweep_text {rows} {
    set text " v-sweep             i(vmcold)\n"
    foreach {voltage current} $rows {
        append text [format " %.12e  %.12e\n" $voltage $current]
    }
    return $text
}

set base_cold {5.000e-4 5.002e-4 4.998e-4 5.001e-4 4.999e-4 5.000e-4}
set dc_text [read_file $cases/dc.txt]

# reader

test post-raw-1 {entries in any order, with blank lines} -body {
    set path [raw_case raw_order raw.txt "\nb_2 = -2.72727272727e-03\n\n  a_1 = 5.000000000000e-04  \n"]
    set entries [raw::load $path]
    list [dict get $entries a_1] [dict get $entries b_2] [dict size $entries]
} -result {5.000000000000e-04 -2.72727272727e-03 2}

test post-raw-2 {a missing file fails} -body {
    raw::load $work/none/raw.txt
} -returnCodes error -match glob -result "cannot read '*none/raw.txt'"

test post-raw-3 {an empty file fails} -body {
    raw::load [raw_case raw_empty raw.txt ""]
} -returnCodes error -match glob -result "'*raw.txt' is empty"

test post-raw-4 {a file of blank lines fails} -body {
    raw::load [raw_case raw_blank raw.txt "\n   \n\n"]
} -returnCodes error -match glob -result "'*raw.txt' is empty"

test post-raw-5 {an ngspice error line fails} -body {
    raw::load [raw_case raw_error raw.txt "a_1 = 1e-3\nError: no such vector b_1\n"]
} -returnCodes error -match glob -result "'*raw.txt' line 2 is garbled: 'Error: no such vector b_1'"

test post-raw-6 {an upper-case name fails} -body {
    raw::load [raw_case raw_upper raw.txt "A_1 = 1e-3\n"]
} -returnCodes error -match glob -result "'*raw.txt' line 1 is garbled: 'A_1 = 1e-3'"

test post-raw-7 {two values on a line fail} -body {
    raw::load [raw_case raw_two raw.txt "a_1 = 1e-3 2e-3\n"]
} -returnCodes error -match glob -result "'*raw.txt' line 1 is garbled: *"

test post-raw-8 {nan fails} -body {
    raw::load [raw_case raw_nan raw.txt "a_1 = nan\n"]
} -returnCodes error -match glob -result "'*raw.txt' line 1: 'nan' of a_1 is not a number"

test post-raw-9 {an overflowing number fails} -body {
    raw::load [raw_case raw_overflow raw.txt "a_1 = 1e400\n"]
} -returnCodes error -match glob -result "'*raw.txt' line 1: '1e400' of a_1 is not a number"

test post-raw-10 {a hexadecimal value fails} -body {
    raw::load [raw_case raw_hex raw.txt "a_1 = 0x10\n"]
} -returnCodes error -match glob -result "'*raw.txt' line 1: '0x10' of a_1 is not a number"

test post-raw-11 {a repeated name fails} -body {
    raw::load [raw_case raw_twice raw.txt "a_1 = 1e-3\nb_1 = 2e-3\na_1 = 1e-3\n"]
} -returnCodes error -match glob -result "'*raw.txt' line 3 repeats a_1 of line 1"

test post-raw-12 {print and wrdata output of ngspice itself} -body {
    # 0.3 V on 110 ohm: i(v1) = -2.727272727273 mA; the sweep row at 0.2 V carries 1.818181818182 mA
    set folder [file join $work ngspice]
    file delete -force $folder
    file mkdir $folder
    file copy $cases/format.sp $folder
    exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b format.sp > format.log 2>&1"
    set entries [raw::load $folder/format.txt]
    set rows [raw::table $folder/sweep_1.txt]
    list [dict size $entries] [dict get $entries states] \
        [expr {abs([dict get $entries hot_1] + 0.3 / 110) < 1e-14}] \
        [expr {abs([dict get $entries cold_1] - 0.3 / 110) < 1e-14}] \
        [llength $rows] [lindex $rows 2 0] [expr {abs([lindex $rows 2 1] - 0.2 / 110) < 1e-14}]
} -result {3 6.000000000000e+00 1 1 7 0.2 1}

test post-raw-13 {a sweep without its header fails} -body {
    raw::table [raw_case table_header sweep.txt " 0.0 1e-3\n 0.1 1e-3\n"]
} -returnCodes error -match glob -result "'*sweep.txt' has no header line of two column names"

test post-raw-14 {a sweep row of three columns fails} -body {
    raw::table [raw_case table_three sweep.txt "v-sweep i(vmcold)\n0.0 1e-3\n0.1 1e-3 2e-3\n"]
} -returnCodes error -match glob -result "'*sweep.txt' line 3 is garbled: '0.1 1e-3 2e-3'"

test post-raw-15 {a sweep current that is no number fails} -body {
    raw::table [raw_case table_word sweep.txt "v-sweep i(vmcold)\n0.0 1e-3\n0.1 -nan\n"]
} -returnCodes error -match glob -result "'*sweep.txt' line 3 is garbled: '0.1 -nan'"

# dc and fullscale

# the output voltages of the states carry no figure, and the generator holds them constant
test post-dc-1 {the generator reproduces the hand-made file} -body {
    set made [dc_entries $base_cold]
    set hand [raw::load $cases/dc.txt]
    set misses {}
    dict for {name value} $made {
        if {[regexp {^v(cold|hot)_[0-9]+$} $name]} continue
        if {![dict exists $hand $name] || abs([dict get $hand $name] - $value) > 1e-12 * abs($value)} {
            lappend misses $name
        }
    }
    list [dict size $made] [dict size $hand] $misses
} -result {61 61 {}}

# units at the cold voltage 500.0 500.2 499.8 500.1 499.9 500.0 uA sum to 3 mA, each 0.01 % lower at the hot
# voltage, so the hot states sum to 5 x 2.9997 mA: ih = 2.49975 mA, ratio 4.9995, error -0.01 %;
# dev2 = 500.2 / (2499.8 / 5) - 1 = 0.24 / 499.96 = +0.0480038 %, dev3 = -0.24 / 500.04 = -0.0479962 %,
# dev4 = 0.12 / 499.98 = +0.0240010 %, dev5 = -0.12 / 500.02 = -0.0239990 %;
# the units-alone points give the same currents, so the recomputed ratio agrees
test post-dc-2 {every figure of the hand-made file} -body {
    check [post dc -raw $cases/dc.txt] {
        ic_ma 0.5 1e-6 ih_ma 2.49975 1e-6 ratio_err_pct -0.01 1e-6 ratio_agree_ppm 0 1e-3
        dev1_pct 0 1e-6 dev2_pct 0.0480038 1e-6 dev3_pct -0.0479962 1e-6
        dev4_pct 0.0240010 1e-6 dev5_pct -0.0239990 1e-6 dev6_pct 0 1e-6
        iref_headroom_mv 650 1e-3 x1_mv 712.1 1e-3 x2_mv 712.2 1e-3 x3_mv 712.3 1e-3
        x4_mv 712.4 1e-3 x5_mv 712.5 1e-3 x6_mv 712.6 1e-3 xref_mv 701 1e-3 line_mv 405 1e-3 sink_vds_mv 287 1e-3
    }
} -result ok

test post-dc-3 {exactly twenty-two figures} -body {
    llength [figures [post dc -raw $cases/dc.txt]]
} -result 44

# off cascodes leaking 1 nA into out_hot and 2 nA into out_cold each: the states see the cold unit's
# 1 nA on hot and five times 2 nA on cold, so the measured ratio error is
# (5 x 2.9997 mA + 6 nA) / (3 mA + 60 nA) / 5 - 1 = -0.011960 %; the leakage taken out of the units-alone points and put back by state gives exact agreement,
# while the points taken as they are (alone high by 5 nA, others high by 2 nA) would disagree
test post-dc-leak-1 {leakage of off cascodes in both outputs} -body {
    set path [dc_case dc_leak [dc_entries $base_cold leak_hot 1e-9 leak_cold 2e-9]]
    check [post dc -raw $path] [list ratio_err_pct -0.0119598 1e-6 ratio_agree_ppm 0 1e-3 \
        leak_hot_na 1 1e-6 leak_cold_na 2 1e-6 dev2_pct 0.0480038 1e-6 dev3_pct -0.0479962 1e-6]
} -result ok

test post-dc-leak-2 {leakage left in the units-alone points disagrees} -body {
    set entries [dc_entries $base_cold leak_hot 1e-9 leak_cold 2e-9]
    dict set entries allcold_hot 0.0
    dict set entries allhot_cold 0.0
    set figures [figures [post dc -raw [dc_case dc_leak_ignored $entries]]]
    expr {[dict get $figures ratio_agree_ppm] > 10}
} -result 1

test post-dc-4 {the same file in reverse line order} -body {
    set lines [lreverse [split [string trim $dc_text] \n]]
    set path [raw_case dc_reversed dc.txt [join $lines \n]\n]
    check [post dc -raw $path] {ratio_err_pct -0.01 1e-6 dev2_pct 0.0480038 1e-6 dev3_pct -0.0479962 1e-6}
} -result ok

test post-dc-5 {the raw file from SIGNOFF_DIR} -body {
    set path [raw_case dc_signoff dc.txt $dc_text]
    check [post dc -signoff_dir [file dirname $path]] {ic_ma 0.5 1e-6 ratio_err_pct -0.01 1e-6}
} -result ok

# units 2 and 3 swapped: the deviations swap with them
test post-dc-6 {deviations follow their units in the other order} -body {
    set path [dc_case dc_swapped [dc_entries {5.000e-4 4.998e-4 5.002e-4 5.001e-4 4.999e-4 5.000e-4}]]
    check [post dc -raw $path] {dev2_pct -0.0479962 1e-6 dev3_pct 0.0480038 1e-6 dev4_pct 0.0240010 1e-6}
} -result ok

# unit 3 at 500 uA x (1 - 0.001003): dev3 = -0.1003 %; the others see 2.5 / 2.4994985 - 1 = +0.0200641 %
test post-dc-7 {a unit just past the offset row} -body {
    set result [post dc -raw [dc_case dc_offset_low [dc_entries {5e-4 5e-4 4.994985e-4 5e-4 5e-4 5e-4}]]]
    list [check $result {dev3_pct -0.1003 1e-6 dev1_pct 0.0200641 1e-6}] [side [values $result dev3_pct] unit_offset_3]
} -result {ok below}

test post-dc-8 {a unit just inside the offset row} -body {
    set result [post dc -raw [dc_case dc_offset_low_inside [dc_entries {5e-4 5e-4 4.995015e-4 5e-4 5e-4 5e-4}]]]
    list [check $result {dev3_pct -0.0997 1e-6}] [side [values $result dev3_pct] unit_offset_3]
} -result {ok inside}

test post-dc-9 {a high unit just past the offset row} -body {
    set result [post dc -raw [dc_case dc_offset_high [dc_entries {5e-4 5e-4 5e-4 5e-4 5.005015e-4 5e-4}]]]
    list [check $result {dev5_pct 0.1003 1e-6}] [side [values $result dev5_pct] unit_offset_5]
} -result {ok above}

test post-dc-10 {a high unit just inside the offset row} -body {
    set result [post dc -raw [dc_case dc_offset_high_inside [dc_entries {5e-4 5e-4 5e-4 5e-4 5.004985e-4 5e-4}]]]
    list [check $result {dev5_pct 0.0997 1e-6}] [side [values $result dev5_pct] unit_offset_5]
} -result {ok inside}

# every unit 0.0605 % higher at the hot voltage: ratio 5 x 1.000605, error +0.0605 %
foreach {name factor error where} {
    high 1.000605 0.0605 above
    high_inside 1.000595 0.0595 inside
    low 0.999395 -0.0605 below
    low_inside 0.999405 -0.0595 inside
} {
    test post-dc-ratio-$name "ratio error of $error %" -body {
        set result [post dc -raw [dc_case dc_ratio_$name [dc_entries $base_cold hot $factor]]]
        list [check $result [list ratio_err_pct $error 1e-6 ratio_agree_ppm 0 1e-3]] \
            [side [values $result ratio_err_pct] dem_ratio] [side [values $result ratio_err_pct] dem_ratio_fullscale]
    } -result [list ok $where $where]
}

# units-alone currents 10.5 ppm high or low move the recomputed ratio by 10.5 ppm against the states
foreach {name factor ppm where} {
    high 1.0000105 10.5 above
    low 0.9999895 10.5 above
    inside 1.0000095 9.5 inside
} {
    test post-dc-agree-$name "agreement of $ppm ppm" -body {
        set result [post dc -raw [dc_case dc_agree_$name [dc_entries $base_cold alone $factor]]]
        list [check $result [list ratio_agree_ppm $ppm 1e-3 ratio_err_pct -0.01 1e-6]] \
            [side [values $result ratio_agree_ppm] ratio_agree]
    } -result [list ok $where]
}

# ic is the mean cold current; ih is five units at 0.9999 each
foreach {name current where} {
    high 5.505e-4 above
    high_inside 5.495e-4 inside
    low 4.495e-4 below
    low_inside 4.505e-4 inside
} {
    test post-dc-ic-$name "cold current of $current A" -body {
        set result [post dc -raw [dc_case dc_ic_$name [dc_entries [lrepeat 6 $current]]]]
        list [check $result [list ic_ma [expr {$current * 1e3}] 1e-6 ih_ma [expr {$current * 4.9995e3}] 1e-6]] \
            [side [values $result ic_ma] ic]
    } -result [list ok $where]
}

# 1.08 V - 0.6305 V = 449.5 mV
test post-dc-headroom-past {iref headroom just below 450 mV} -body {
    set result [post dc -raw [dc_case dc_headroom [dc_entries $base_cold vdd 1.08 iref 0.6305]]]
    list [check $result {iref_headroom_mv 449.5 1e-3}] [side [values $result iref_headroom_mv] iref_headroom]
} -result {ok below}

test post-dc-headroom-inside {iref headroom just above 450 mV} -body {
    set result [post dc -raw [dc_case dc_headroom_inside [dc_entries $base_cold vdd 1.08 iref 0.6295]]]
    list [check $result {iref_headroom_mv 450.5 1e-3}] [side [values $result iref_headroom_mv] iref_headroom]
} -result {ok inside}

# the planted fault: five units of 500 uA and unit 6 at 510 uA, state 6 skipped in the deck and the list;
# hot states hold 3.01 - 0.5 = 2.51 mA, so the ratio is 5.02 (+0.4 %); dev6 = 510 / 500 - 1 = +2 %,
# the others 500 / 502 - 1 = -0.398406 %
test post-dc-fault-1 {skipped state and wide unit with the list of five} -body {
    set result [post dc -raw $cases/dc_fault.txt -sequence $cases/sequence_five.tcl]
    list [check $result {
        ic_ma 0.5 1e-6 ih_ma 2.51 1e-6 ratio_err_pct 0.4 1e-6 ratio_agree_ppm 0 1e-3
        dev1_pct -0.398406 1e-6 dev5_pct -0.398406 1e-6 dev6_pct 2.0 1e-6
    }] [side [values $result ratio_err_pct] dem_ratio]
} -result {ok above}

# six states over a list of five: measured 5 x 3.01 / 3.01 = 5, recomputed 5.02, so 4000 ppm
test post-dc-fault-2 {a deck of six states against a list of five} -body {
    set path [dc_case dc_six_states [dc_entries {5e-4 5e-4 5e-4 5e-4 5e-4 5.1e-4} hot 1.0]]
    set result [post dc -raw $path -sequence $cases/sequence_five.tcl]
    list [check $result {ratio_err_pct 0 1e-6 ratio_agree_ppm 4000 1e-3}] [side [values $result ratio_agree_ppm] ratio_agree]
} -result {ok above}

# five states against the design list of six: measured 5.02, recomputed 5, |5 / 5.02 - 1| = 3984.064 ppm
test post-dc-fault-3 {a deck of five states against the design list} -body {
    check [post dc -raw $cases/dc_fault.txt] {ratio_err_pct 0.4 1e-6 ratio_agree_ppm 3984.064 1e-3}
} -result ok

# unit 5 twice and unit 6 never on out_cold: measured 6 x 2.51 / 3 = 5.02 against 5 from the list
test post-dc-fault-4 {states that disagree with the list are no error} -body {
    set path [dc_case dc_repeated_state [dc_entries {5e-4 5e-4 5e-4 5e-4 5e-4 5.1e-4} hot 1.0 states {1 2 3 4 5 5}]]
    check [post dc -raw $path] {ratio_err_pct 0.4 1e-6 ratio_agree_ppm 3984.064 1e-3}
} -result ok

foreach {name changes message} {
    garbled {cold_2 {cold_2: 5.002000000000e-04}} {*line 20 is garbled: 'cold_2: 5.002000000000e-04'}
    unknown_line {zz {Error: no such vector hot_7}} {*line 63 is garbled: 'Error: no such vector hot_7'}
    nan {cold_3 {cold_3 = nan}} {*'nan' of cold_3 is not a number}
    unit_word {unit_2 {unit_2 = two}} {*'two' of unit_2 is not a number}
    duplicate {zz {cold_1 = 5.000000000000e-04}} {*line 63 repeats cold_1 of line 15}
    missing_entry {hot_3 {}} {*has no entry hot_3}
    missing_code {code {}} {*has no entry code}
    missing_states {states {}} {*has no entry states}
    missing_unit {alone_4 {} others_4 {}} {*holds units-alone points of units {1 2 3 5 6}, not {1 2 3 4 5 6}}
    extra_unit {zz {alone_7 = 5e-4} zy {others_7 = 2.5e-3}} {*holds units-alone points of units {1 2 3 4 5 6 7}, not {1 2 3 4 5 6}}
    missing_state {unit_6 {} cold_6 {} hot_6 {} vcold_6 {} vhot_6 {}} {*has no entry unit_6}
    extra_state {states {states = 5.000000000000e+00}} {*has an unexpected entry unit_6}
    unknown_name {zz {v_spare = 1.0}} {*has an unexpected entry v_spare}
    missing_node {v_x4 {}} {*has no entry v_x4}
    zero_current {cold_2 {cold_2 = 0.000000000000e+00}} {cold_2 is 0.000000000000e+00, where a positive value is needed}
    negative_current {hot_4 {hot_4 = -2.499650010000e-03}} {hot_4 is -2.499650010000e-03, where a positive value is needed}
    negative_others {others_5 {others_5 = -2.500100000000e-03}} {others_5 is -2.500100000000e-03, where a positive value is needed}
    fraction_unit {unit_2 {unit_2 = 2.500000000000e+00}} {unit_2 is 2.500000000000e+00, not a whole number from 1 to 6}
    unit_seven {unit_2 {unit_2 = 7.000000000000e+00}} {unit_2 is 7.000000000000e+00, not a whole number from 1 to 6}
    code_past {code {code = 6.400000000000e+01}} {code is 6.400000000000e+01, not a whole number from 0 to 63}
    zero_vdd {v_vdd {v_vdd = 0.0}} {v_vdd is 0.0, where a positive value is needed}
    cold_negative {others_1 {others_1 = 5.000000000000e-03}} {unit 1 has -0.0015 A at the cold voltage, where a positive current is needed}
} {
    test post-dc-garbled-$name "dc fails on $name" -body {
        fails [post dc -raw [raw_case dc_$name dc.txt [edited $dc_text $changes]]]
    } -match glob -result "dc_post: $message"
}

test post-dc-missing {a missing raw file fails} -body {
    fails [post dc -raw $work/none/dc.txt]
} -match glob -result "dc_post: cannot read '*none/dc.txt'"

test post-dc-empty {an empty raw file fails} -body {
    fails [post dc -raw [raw_case dc_empty dc.txt ""]]
} -match glob -result "dc_post: '*dc.txt' is empty"

test post-dc-no-folder {no -raw and no SIGNOFF_DIR fails} -body {
    fails [post dc]
} -result "dc_post: SIGNOFF_DIR is not set and no -raw FILE was given"

test post-dc-folder-without-raw {a SIGNOFF_DIR without dc.txt fails} -body {
    fails [post dc -signoff_dir [scratch post_no_raw]]
} -match glob -result "dc_post: cannot read '*post_no_raw/dc.txt'"

test post-dc-unknown-option {an unknown option fails} -body {
    fails [post dc -raw $cases/dc.txt -trim 32]
} -result "dc_post: unknown option '-trim'"

test post-dc-odd-arguments {an option without its value fails} -body {
    fails [post dc -raw]
} -match glob -result "dc_post: usage: *"

test post-dc-missing-sequence {a missing sequence file fails} -body {
    fails [post dc -raw $cases/dc.txt -sequence $work/none/sequence.tcl]
} -match glob -result "dc_post: sequence: cannot read *"

# sweep

# deltas from the hand-made low and high points; knees by interpolation of the hand-made sweeps at 0.1 %
# below the low point of their unit: unit 1 400 + 50 x 0.0005 / 0.0015, unit 2 350 + 50 x 0.0002 / 0.001,
# unit 3 100 + 50 x 0.001 / 0.0015 (an early dip, not the later fall), unit 4 250 + 50 x 0.001 / 0.002 (an
# early dip that stays above), unit 5 500 + 50 x 0.0001 / 0.002 (rows in falling order), unit 6 450 + 50 x
# 0.0004 / 0.002
foreach {unit knee} {1 416.6667 2 360 3 133.3333 4 275 5 502.5 6 460} {
    test post-sweep-1-$unit "deltas, and the knee of unit $unit when the deck sweeps it" -body {
        check [post sweep -raw [sweep_case sweep_unit_$unit $unit]] [list \
            delta_pct {-0.005 0.003 -0.0201 0.0201 -0.0199 0.0199} 1e-6 knee_mv $knee 1e-3]
    } -result ok
}

test post-sweep-2 {deltas just past and just inside the compliance row} -body {
    lmap value [values [post sweep -raw [sweep_case sweep_deltas]] delta_pct] {side $value compliance}
} -result {inside inside below above inside inside}

test post-sweep-3 {the raw files from SIGNOFF_DIR} -body {
    check [post sweep -signoff_dir [file dirname [sweep_case sweep_folder 2]]] {knee_mv 360 1e-3}
} -result ok

# unit 5 in rising order gives the same knee
test post-sweep-4 {rows in either order} -body {
    set rows [lreverse [lrange [split [string trim [read_file $cases/sweep/knee_5.txt]] \n] 1 end]]
    set text " v-sweep             i(vmcold)\n[join $rows \n]\n"
    values [post sweep -raw [sweep_case sweep_rising 5 [list knee.txt $text]]] knee_mv
} -result 502.500

# unit 3 with a deep early crossing and a shallow late one: 100 + 50 x 0.001 / 0.01 = 105 mV
test post-sweep-5 {the lowest crossing when the early one is the deeper} -body {
    set low 4.998e-4
    set rows {}
    foreach {voltage factor} {0 1.0 0.05 1.0 0.1 1.0 0.15 0.99 0.2 1.0 0.25 1.0 0.3 1.0 0.35 0.9985 0.4 0.99} {
        lappend rows $voltage [expr {$low * $factor}]
    }
    values [post sweep -raw [sweep_case sweep_deep_early 3 [list knee.txt [sweep_text $rows]]]] knee_mv
} -result 105.000

# 55 mV lies 5 mV into a 10 mV segment from 1.0 to 0.9, so the sweep there reads 0.95 x low
test post-sweep-6 {a sweep already low at 55 mV fails} -body {
    set rows [list 0.05 5e-4 0.06 4.5e-4 0.07 4e-4]
    fails [post sweep -raw [sweep_case sweep_low_start 1 [list knee.txt [sweep_text $rows]]]]
} -match glob -result "sweep_post: '*knee.txt' is 0.000475 A at 55.0 mV, already 0.1 % below the point's 0.0005 A"

# the knee is judged against the low point of the unit the deck names, not of unit 6
test post-sweep-7 {the knee of unit 2 on the sweep of unit 6 fails against unit 2's low point} -body {
    set text [read_file $cases/sweep/knee_6.txt]
    fails [post sweep -raw [sweep_case sweep_other_unit 2 [list knee.txt $text]]]
} -match glob -result "sweep_post: '*knee.txt' is * A at 55.0 mV, already 0.1 % below the point's 0.0005002 A"

# the same sweep judged against unit 2's low point: 0.1 % below 500.2 uA is 499.6998 uA, crossed
# 0.0002 of the way from 450 mV to 500 mV
test post-sweep-8 {the knee of the sweep of unit 6 named as unit 2 is taken against unit 2's low point} -body {
    set text [read_file $cases/sweep/knee_6.txt]
    values [post sweep -raw [sweep_case sweep_other_unit_knee 2 [list knee.txt $text]]] knee_mv
} -result 450.010

set sweep_text [read_file $cases/sweep/sweep.txt]
foreach {name unit files message} [list \
    two_points 2 [list knee.txt [sweep_text {0.0 5.002e-4 0.6 3e-4}]] {*knee.txt' holds 2 sweep points, fewer than 3} \
    starts_above 2 [list knee.txt [sweep_text {0.0551 5.002e-4 0.3 5.002e-4 0.6 3e-4}]] {*knee.txt' runs from 0.0551 V to 0.6 V and does not cover 0.055 V} \
    ends_at 2 [list knee.txt [sweep_text {0.0 5.002e-4 0.03 5.002e-4 0.055 5.002e-4}]] {*knee.txt' runs from 0.0 V to 0.055 V and does not cover 0.055 V} \
    never_falls 6 [list knee.txt [sweep_text {0.0 5e-4 0.3 4.996e-4 0.6 4.9951e-4}]] {*knee.txt' never falls 0.1 % below 0.0005 A up to 0.6 V} \
    twice 6 [list knee.txt [sweep_text {0.0 5e-4 0.3 5e-4 0.3 4e-4 0.6 3e-4}]] {*knee.txt' holds the voltage 0.3 twice} \
    no_header 4 [list knee.txt " 0.0 5e-4\n 0.3 5e-4\n 0.6 3e-4\n"] {*knee.txt' has no header line of two column names} \
    garbled_row 4 [list knee.txt "v-sweep i(vmcold)\n0.0 5e-4\n0.3 five\n0.6 3e-4\n"] {*knee.txt' line 3 is garbled: '0.3 five'} \
    missing_sweep 3 {knee.txt {}} {cannot read '*knee.txt'} \
    empty_sweep 3 [list knee.txt "\n"] {*knee.txt' is empty} \
    missing_raw 6 {sweep.txt {}} {cannot read '*sweep.txt'} \
    empty_raw 6 [list sweep.txt " \n"] {*sweep.txt' is empty} \
    missing_high 6 [list sweep.txt [edited $sweep_text {high_4 {}}]] {*has no entry high_4} \
    extra_unit 6 [list sweep.txt [edited $sweep_text {low_7 {low_7 = 5e-4}}]] {*has an unexpected entry low_7} \
    duplicate 6 [list sweep.txt [edited $sweep_text {zz {low_2 = 5e-4}}]] {*line 13 repeats low_2 of line 3} \
    word 6 [list sweep.txt [edited $sweep_text {low_5 {low_5 = low}}]] {*'low' of low_5 is not a number} \
    garbled 6 [list sweep.txt [edited $sweep_text {zz {unit 3 failed}}]] {*line 13 is garbled: 'unit 3 failed'} \
    negative 6 [list sweep.txt [edited $sweep_text {low_1 {low_1 = -5e-4}}]] {low_1 is -5e-4, where a positive value is needed} \
    no_knee_unit 6 [list sweep.txt $sweep_text] {*has no entry knee_unit} \
    knee_unit_seven 6 [list sweep.txt "${sweep_text}knee_unit = 7\n"] {knee_unit is 7, not a whole number from 1 to 6} \
    knee_unit_fraction 6 [list sweep.txt "${sweep_text}knee_unit = 2.5\n"] {knee_unit is 2.5, not a whole number from 1 to 6} \
    missing_high_named 6 [list sweep.txt "[edited $sweep_text {high_4 {}}]knee_unit = 6\n"] {*has no entry high_4} \
    extra_unit_named 6 [list sweep.txt "[edited $sweep_text {low_7 {low_7 = 5e-4}}]knee_unit = 6\n"] {*has an unexpected entry low_7} \
    negative_named 6 [list sweep.txt "[edited $sweep_text {low_1 {low_1 = -5e-4}}]knee_unit = 6\n"] {low_1 is -5e-4, where a positive value is needed} \
] {
    test post-sweep-garbled-$name "sweep fails on $name" -body {
        fails [post sweep -raw [sweep_case sweep_$name $unit $files]]
    } -match glob -result "sweep_post: $message"
}

test post-sweep-no-folder {no -raw and no SIGNOFF_DIR fails} -body {
    fails [post sweep]
} -result "sweep_post: SIGNOFF_DIR is not set and no -raw FILE was given"

# trim

# code 32 at 500 uA and steps of 2.5 uA: LSB 2.5 uA, 0.5 % of code 32
test post-trim-1 {an ideal DAC} -body {
    check [post trim -raw [trim_case trim_ideal]] {
        dnl_max_lsb 0 1e-6 dnl_min_lsb 0 1e-6 step_min_lsb 1 1e-6 lsb_pct 0.5 1e-6 inl_max_lsb 0 1e-6
        carry_spread_lsb 0 1e-6
    }
} -result ok

test post-trim-count {exactly six figures} -body {
    dict keys [figures [post trim -raw [trim_case trim_count]]]
} -result {dnl_max_lsb dnl_min_lsb step_min_lsb lsb_pct inl_max_lsb carry_spread_lsb}

test post-trim-signoff {the raw file codes.txt from SIGNOFF_DIR} -body {
    set path [trim_case trim_signoff {32 1.3 33 0.7}]
    check [post trim -signoff_dir [file dirname $path]] {dnl_max_lsb 0.3 1e-6 dnl_min_lsb -0.3 1e-6}
} -result ok

# code 32 raised by 0.505 LSB: steps 1.505 and 0.495, endpoints unchanged, code 32 at 501.2625 uA
test post-trim-2 {DNL just past both rows} -body {
    set result [post trim -raw [trim_case trim_bump {32 1.505 33 0.495}]]
    list [check $result [list dnl_max_lsb 0.505 1e-6 dnl_min_lsb -0.505 1e-6 step_min_lsb 0.495 1e-6 \
        inl_max_lsb 0.505 1e-6 lsb_pct [expr {2.5 / 501.2625 * 100}] 1e-6]] \
        [side [values $result dnl_max_lsb] dnl_high] [side [values $result dnl_min_lsb] dnl_low]
} -result {ok above below}

test post-trim-3 {DNL just inside both rows} -body {
    set result [post trim -raw [trim_case trim_bump_inside {32 1.495 33 0.505}]]
    list [check $result {dnl_max_lsb 0.495 1e-6 dnl_min_lsb -0.495 1e-6 step_min_lsb 0.505 1e-6 inl_max_lsb 0.495 1e-6}] \
        [side [values $result dnl_max_lsb] dnl_high] [side [values $result dnl_min_lsb] dnl_low]
} -result {ok inside inside}

# steps 10 +0.3, 20 -0.2, 40 +0.45, 50 -0.55: INL 0.3, 0.1, 0.55, 0; code 32 at 420 + 2.5 x 32.1 = 500.25 uA
test post-trim-4 {greatest and least come late} -body {
    check [post trim -raw [trim_case trim_late {10 1.3 20 0.8 40 1.45 50 0.45}]] [list \
        dnl_max_lsb 0.45 1e-6 dnl_min_lsb -0.55 1e-6 step_min_lsb 0.45 1e-6 inl_max_lsb 0.55 1e-6 \
        lsb_pct [expr {2.5 / 500.25 * 100}] 1e-6]
} -result ok

# steps 10 +0.45, 20 -0.55, 40 +0.3, 50 -0.2: INL 0.45, -0.1, 0.2, 0; code 32 at 420 + 2.5 x 31.9 = 499.75 uA
test post-trim-5 {greatest and least come early} -body {
    check [post trim -raw [trim_case trim_early {10 1.45 20 0.45 40 1.3 50 0.8}]] [list \
        dnl_max_lsb 0.45 1e-6 dnl_min_lsb -0.55 1e-6 step_min_lsb 0.45 1e-6 inl_max_lsb 0.45 1e-6 \
        lsb_pct [expr {2.5 / 499.75 * 100}] 1e-6]
} -result ok

# steps 10 0.3 and 50 1.7: INL -0.7 from code 10 to 49
test post-trim-6 {a negative INL counts by its size} -body {
    check [post trim -raw [trim_case trim_negative_inl {10 0.3 50 1.7}]] \
        {dnl_max_lsb 0.7 1e-6 dnl_min_lsb -0.7 1e-6 step_min_lsb 0.3 1e-6 inl_max_lsb 0.7 1e-6}
} -result ok

test post-trim-7 {a step just below zero} -body {
    set result [post trim -raw [trim_case trim_backward {20 -0.005 21 2.005}]]
    list [check $result {step_min_lsb -0.005 1e-6 dnl_min_lsb -1.005 1e-6 dnl_max_lsb 1.005 1e-6 inl_max_lsb 1.005 1e-6}] \
        [side [values $result step_min_lsb] monotonic]
} -result {ok below}

test post-trim-8 {a step just above zero} -body {
    set result [post trim -raw [trim_case trim_forward {20 0.005 21 1.995}]]
    list [check $result {step_min_lsb 0.005 1e-6}] [side [values $result step_min_lsb] monotonic]
} -result {ok inside}

# code 32 stays at 500 uA, so lsb_pct = LSB / 500 uA
foreach {name lsb percent where} {
    high 2.7525e-6 0.5505 above
    high_inside 2.7475e-6 0.5495 inside
    low 2.2475e-6 0.4495 below
    low_inside 2.2525e-6 0.4505 inside
} {
    test post-trim-lsb-$name "LSB of $percent %" -body {
        set result [post trim -raw [trim_case trim_lsb_$name {} $lsb]]
        list [check $result [list lsb_pct $percent 1e-6 dnl_max_lsb 0 1e-6]] [side [values $result lsb_pct] trim_lsb]
    } -result [list ok $where]
}

# the step from c to c + 1 is 1 + 0.001 c units, 64.953 units in all, so the LSB is 1.031 units;
# kind 0 runs from 1.000 (0 to 1) to 1.062 (62 to 63), and 0.062 / 1.031 = 0.0601358 LSB;
# kind 1 spreads 0.060 units, kind 4 0.032 and kind 5 none
test post-trim-spread-drift {a steady drift of the step} -body {
    set steps {}
    for {set code 0} {$code < 63} {incr code} {
        dict set steps [expr {$code + 1}] [expr {1 + 1e-3 * $code}]
    }
    set result [post trim -raw [trim_case trim_drift $steps]]
    list [check $result {carry_spread_lsb 0.0601358 1e-6 dnl_max_lsb 0.0300679 1e-6 dnl_min_lsb -0.0300679 1e-6}] \
        [side [values $result carry_spread_lsb] carry_spread]
} -result {ok above}

# the last 0 kind step (62 to 63) against the only 5 kind step (31 to 32), endpoints unchanged
test post-trim-spread-past {a spread just past the row} -body {
    set result [post trim -raw [trim_case trim_spread_past {63 1.0505 32 0.9495}]]
    list [check $result {carry_spread_lsb 0.0505 1e-6}] [side [values $result carry_spread_lsb] carry_spread]
} -result {ok above}

test post-trim-spread-inside {a spread just inside the row} -body {
    set result [post trim -raw [trim_case trim_spread_inside {63 1.0495 32 0.9505}]]
    list [check $result {carry_spread_lsb 0.0495 1e-6}] [side [values $result carry_spread_lsb] carry_spread]
} -result {ok inside}

# kind 0 last +0.04 and kind 3 last (55 to 56) -0.03; then kind 0 last +0.03 and kind 3 first (7 to 8) +0.045;
# the 5 kind step takes up the difference
test post-trim-spread-kind-0 {the greatest spread on kind 0 over kind 3} -body {
    check [post trim -raw [trim_case trim_spread_kind_0 {63 1.04 56 0.97 32 0.99}]] {carry_spread_lsb 0.04 1e-6}
} -result ok

test post-trim-spread-kind-3 {the greatest spread on kind 3 over kind 0} -body {
    check [post trim -raw [trim_case trim_spread_kind_3 {63 1.03 8 1.045 32 0.925}]] {carry_spread_lsb 0.045 1e-6}
} -result ok

test post-trim-flat {a flat DAC has no LSB and fails} -body {
    fails [post trim -raw [trim_case trim_flat {} 0.0]]
} -result "trim_post: the endpoint LSB is 0 A, where a positive step is needed"

test post-trim-falling {a falling DAC fails} -body {
    fails [post trim -raw [trim_case trim_falling {} -1e-6]]
} -result "trim_post: the endpoint LSB is -1e-06 A, where a positive step is needed"

set trim_text [read_file [trim_case trim_base]]
foreach {name changes message} {
    missing_code {cold_17 {}} {*has no entry cold_17}
    missing_hot {hot_5 {}} {*has no entry hot_5}
    extra_code {zz {cold_64 = 5e-4}} {*has an unexpected entry cold_64}
    duplicate {zz {cold_3 = 5e-4}} {*line 129 repeats cold_3 of line 7}
    garbled {cold_9 {cold_9 5e-4}} {*line 19 is garbled: 'cold_9 5e-4'}
    word {cold_9 {cold_9 = high}} {*'high' of cold_9 is not a number}
    zero {cold_0 {cold_0 = 0}} {cold_0 is 0, where a positive value is needed}
    negative_hot {hot_40 {hot_40 = -2.6e-3}} {hot_40 is -2.6e-3, where a positive value is needed}
} {
    test post-trim-garbled-$name "trim fails on $name" -body {
        fails [post trim -raw [raw_case trim_$name codes.txt [edited $trim_text $changes]]]
    } -match glob -result "trim_post: $message"
}

test post-trim-missing {a missing raw file fails} -body {
    fails [post trim -raw $work/none/codes.txt]
} -match glob -result "trim_post: cannot read '*none/codes.txt'"

test post-trim-empty {an empty raw file fails} -body {
    fails [post trim -raw [raw_case trim_empty codes.txt ""]]
} -match glob -result "trim_post: '*codes.txt' is empty"

test post-trim-no-folder {no -raw and no SIGNOFF_DIR fails} -body {
    fails [post trim]
} -result "trim_post: SIGNOFF_DIR is not set and no -raw FILE was given"

test post-trim-folder-without-raw {a SIGNOFF_DIR without codes.txt fails} -body {
    fails [post trim -signoff_dir [file dirname [raw_case trim_old_name trim.txt $trim_text]]]
} -match glob -result "trim_post: cannot read '*trim_old_name/codes.txt'"

cleanupTests
