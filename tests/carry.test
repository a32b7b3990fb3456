package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]

namespace eval carry_test {
    variable work [scratch carry]
    variable unit 2.5e-6
    variable base 420e-6
    variable carry {0 1 2 3 4 7 8 15 16 31 32 63}
    variable carry_top {0 15 16 31 32 63}
}

# run a bench script as signoff does, without SIGNOFF_DIR unless one is given
proc carry_test::run {script args} {
    variable work
    set environment [list -u SIGNOFF_DIR]
    if {[lindex $args 0] eq "-signoff_dir"} {
        set environment [list SIGNOFF_DIR=[lindex $args 1]]
        set args [lrange $args 2 end]
    }
    set status [catch {exec env {*}$environment tclsh $::root/bench/$script.tcl {*}$args \
        > $work/stdout.txt 2> $work/stderr.txt} message options]
    set code 0
    if {$status} {
        set code -1
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        }
    }
    set output [string trimright [read_file $work/stdout.txt] \n]
    return [dict create code $code out $output err [read_file $work/stderr.txt]]
}

proc carry_test::post {args} {
    return [carry_test::run carry_post {*}$args]
}

# every stdout line must be one figure
proc carry_test::figures {result} {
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

proc carry_test::value {result name} {
    return [dict get [carry_test::figures $result] $name]
}

# expected is a list of name, value and tolerance
proc carry_test::check {result expected} {
    set figures [carry_test::figures $result]
    set misses {}
    foreach {name want tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend misses "no $name"
        } elseif {abs([dict get $figures $name] - $want) > $tolerance} {
            lappend misses "$name = [dict get $figures $name], not within $tolerance of $want"
        }
    }
    if {[llength $misses]} {
        return [join $misses \n]
    }
    return ok
}

# a failure prints nothing on stdout, exits 1 and says why
proc carry_test::fails {result} {
    if {[dict get $result code] != 1} {
        return "exit [dict get $result code], not 1"
    }
    if {[dict get $result out] ne ""} {
        return "printed '[dict get $result out]'"
    }
    return [string trim [dict get $result err]]
}

# min and max of a row of the specification
proc carry_test::limit {row key} {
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

proc carry_test::side {value row} {
    if {![catch {carry_test::limit $row max} max] && $value > $max} {
        return above
    }
    if {![catch {carry_test::limit $row min} min] && $value < $min} {
        return below
    }
    return inside
}

# currents

# cold currents of codes 0 to 63; the step from code c to c + 1 is steps(c) units, 1 unless listed
proc carry_test::dac {{steps {}}} {
    variable unit
    variable base
    set cold $base
    set currents [list $cold]
    for {set code 0} {$code < 63} {incr code} {
        set step [expr {[dict exists $steps $code] ? [dict get $steps $code] : 1.0}]
        set cold [expr {$cold + $step * $unit}]
        lappend currents $cold
    }
    return $currents
}

# cold currents of a binary DAC whose bits weigh the given units, bit 0 first
proc carry_test::binary {weights} {
    variable unit
    variable base
    set currents {}
    for {set code 0} {$code < 64} {incr code} {
        set sum 0.0
        foreach weight $weights bit {0 1 2 3 4 5} {
            if {($code >> $bit) & 1} {
                set sum [expr {$sum + $weight}]
            }
        }
        lappend currents [expr {$base + $sum * $unit}]
    }
    return $currents
}

proc carry_test::all {} {
    set codes {}
    for {set code 0} {$code < 64} {incr code} {
        lappend codes $code
    }
    return $codes
}

# entries of the given codes as ngspice prints them; hot is five times cold
proc carry_test::text {currents codes} {
    set text ""
    foreach code $codes {
        set cold [lindex $currents $code]
        append text [format "cold_%d = %.12e\nhot_%d = %.12e\n" $code $cold $code [expr {5 * $cold}]]
    }
    return $text
}

proc carry_test::file_of {name text} {
    variable work
    set folder [file join $work $name]
    file delete -force $folder
    write_file [file join $folder codes.txt] $text
    return [file join $folder codes.txt]
}

proc carry_test::case {name currents {codes {}}} {
    variable carry
    if {![llength $codes]} {
        set codes $carry
    }
    return [carry_test::file_of $name [carry_test::text $currents $codes]]
}

# replace, drop or add lines by entry name
proc carry_test::edited {text changes} {
    foreach {name line} $changes {
        if {[regexp -line -indices "^$name = .*\n" $text where]} {
            set text [string replace $text [lindex $where 0] [lindex $where 1] [expr {$line eq "" ? "" : "$line\n"}]]
        } else {
            append text $line\n
        }
    }
    return $text
}

# bit weights

# bits 1 2 4 8 16 16: the LSB is 47 / 63 units, every first step is 1 unit but 31 to 32 at -15
foreach name {carry carry_top} {
    test carry-half-bit-5-$name "halved bit 5 on $name" -body {
        carry_test::check [carry_test::post -raw [carry_test::case half_bit_5_$name [carry_test::binary {1 2 4 8 16 16}] \
            [set carry_test::$name]] -codes $name] {
            dnl_max_lsb 0.340426 1e-6 dnl_min_lsb -21.106383 1e-6 step_min_lsb -20.106383 1e-6
        }
    } -result ok
}

# bits 1.5 2 4 8 16 32: the LSB is 64.5 / 63 units, 0 to 1 is 1.5 units and every other first step 0.5;
# the bits sum to 63.5 units, not 64.5, so these two cases fail, and the next two hold the figures of 63.5
test carry-wide-bit-0-carry {bit 0 at 1.5 units on carry} -body {
    carry_test::check [carry_test::post -raw [carry_test::case wide_bit_0 [carry_test::binary {1.5 2 4 8 16 32}]]] {
        dnl_max_lsb 0.465116 1e-6 dnl_min_lsb -0.511628 1e-6 step_min_lsb 0.488372 1e-6
    }
} -result ok

test carry-wide-bit-0-carry-top {bit 0 at 1.5 units on carry_top, which sees two steps of 0.5} -body {
    carry_test::check [carry_test::post -raw [carry_test::case wide_bit_0_top [carry_test::binary {1.5 2 4 8 16 32}] \
        $carry_test::carry_top] -codes carry_top] {
        dnl_max_lsb -0.511628 1e-6 dnl_min_lsb -0.511628 1e-6 step_min_lsb 0.488372 1e-6
    }
} -result ok

# 63 / 63.5 x 1.5 = 1.488189 and 63 / 63.5 x 0.5 = 0.496063
test carry-wide-bit-0-sum-carry {bit 0 at 1.5 units on carry, LSB 63.5 / 63 units} -body {
    carry_test::check [carry_test::post -raw [carry_test::case wide_bit_0_sum [carry_test::binary {1.5 2 4 8 16 32}]]] {
        dnl_max_lsb 0.488189 1e-6 dnl_min_lsb -0.503937 1e-6 step_min_lsb 0.496063 1e-6
    }
} -result ok

test carry-wide-bit-0-sum-carry-top {bit 0 at 1.5 units on carry_top, LSB 63.5 / 63 units} -body {
    carry_test::check [carry_test::post -raw [carry_test::case wide_bit_0_sum_top [carry_test::binary {1.5 2 4 8 16 32}] \
        $carry_test::carry_top] -codes carry_top] {
        dnl_max_lsb -0.503937 1e-6 dnl_min_lsb -0.503937 1e-6 step_min_lsb 0.496063 1e-6
    }
} -result ok

foreach name {carry carry_top} {
    test carry-ideal-$name "an ideal DAC on $name" -body {
        set result [carry_test::post -raw [carry_test::case ideal_$name [carry_test::dac] [set carry_test::$name]] -codes $name]
        list [carry_test::check $result {dnl_max_lsb 0 1e-6 dnl_min_lsb 0 1e-6 step_min_lsb 1 1e-6}] \
            [dict keys [carry_test::figures $result]]
    } -result {ok {dnl_max_lsb dnl_min_lsb step_min_lsb}}
}

test carry-default-codes {without -codes the set is carry} -body {
    set path [carry_test::case default_codes [carry_test::binary {1.5 2 4 8 16 32}]]
    expr {[dict get [carry_test::post -raw $path] out] eq [dict get [carry_test::post -raw $path -codes carry] out]}
} -result 1

# steps in both orders; 40 to 41 lies outside both sets and keeps the endpoints, so the LSB is 1 unit

test carry-order-early-high {the greatest step early (1 to 2) and the least late (15 to 16)} -body {
    carry_test::check [carry_test::post -raw [carry_test::case early_high [carry_test::dac {1 1.3 15 0.6 40 1.1}]]] {
        dnl_max_lsb 0.3 1e-6 dnl_min_lsb -0.4 1e-6 step_min_lsb 0.6 1e-6
    }
} -result ok

test carry-order-early-low {the least step early (1 to 2) and the greatest late (15 to 16)} -body {
    carry_test::check [carry_test::post -raw [carry_test::case early_low [carry_test::dac {1 0.6 15 1.3 40 1.1}]]] {
        dnl_max_lsb 0.3 1e-6 dnl_min_lsb -0.4 1e-6 step_min_lsb 0.6 1e-6
    }
} -result ok

test carry-top-order-early-high {carry_top with the greatest on 15 to 16 and the least on 31 to 32} -body {
    carry_test::check [carry_test::post -raw [carry_test::case top_early_high [carry_test::dac {15 1.3 31 0.6 40 1.1}] \
        $carry_test::carry_top] -codes carry_top] {
        dnl_max_lsb 0.3 1e-6 dnl_min_lsb -0.4 1e-6 step_min_lsb 0.6 1e-6
    }
} -result ok

test carry-top-order-early-low {carry_top with the least on 15 to 16 and the greatest on 31 to 32} -body {
    carry_test::check [carry_test::post -raw [carry_test::case top_early_low [carry_test::dac {15 0.6 31 1.3 40 1.1}] \
        $carry_test::carry_top] -codes carry_top] {
        dnl_max_lsb 0.3 1e-6 dnl_min_lsb -0.4 1e-6 step_min_lsb 0.6 1e-6
    }
} -result ok

# the second kind 0 step (2 to 3) is no first occurrence and does not count
test carry-second-occurrence {a step from 2 to 3 is left out} -body {
    carry_test::check [carry_test::post -raw [carry_test::case second_occurrence [carry_test::dac {2 1.8 40 0.2}]]] {
        dnl_max_lsb 0 1e-6 dnl_min_lsb 0 1e-6 step_min_lsb 1 1e-6
    }
} -result ok

# limits

# a first step moved by a little over or under the limit, and 40 to 41 moved back
foreach {name codes figure row step where} {
    high_past carry dnl_max_lsb dnl_high_mc {3 1.4505 40 0.5495} above
    high_inside carry dnl_max_lsb dnl_high_mc {3 1.4495 40 0.5505} inside
    low_past carry dnl_min_lsb dnl_low_mc {7 0.5495 40 1.4505} below
    low_inside carry dnl_min_lsb dnl_low_mc {7 0.5505 40 1.4495} inside
    monotonic_past carry step_min_lsb monotonic_mc {1 0.0495 40 1.9505} below
    monotonic_inside carry step_min_lsb monotonic_mc {1 0.0505 40 1.9495} inside
    top_high_past carry_top dnl_max_lsb dnl_high_mc_extreme {31 1.4505 40 0.5495} above
    top_high_inside carry_top dnl_max_lsb dnl_high_mc_extreme {31 1.4495 40 0.5505} inside
    top_low_past carry_top dnl_min_lsb dnl_low_mc_extreme {15 0.5495 40 1.4505} below
    top_low_inside carry_top dnl_min_lsb dnl_low_mc_extreme {15 0.5505 40 1.4495} inside
} {
    test carry-limit-$name "$figure of $codes against $row, $where" -body {
        set result [carry_test::post -raw [carry_test::case limit_$name [carry_test::dac $step] [set carry_test::$codes]] \
            -codes $codes]
        set moved [expr {[dict get $step [lindex $step 0]] - 1}]
        set expected [expr {$figure eq "step_min_lsb" ? 1 + $moved : $moved}]
        list [carry_test::check $result [list $figure $expected 1e-6]] [carry_test::side [carry_test::value $result $figure] $row]
    } -result [list ok $where]
}

# failures

set carry_text [carry_test::text [carry_test::dac] $carry_test::carry]
set top_text [carry_test::text [carry_test::dac] $carry_test::carry_top]
foreach {name codes text changes message} {
    missing_16 carry carry_text {cold_16 {} hot_16 {}} {*has no entry cold_16}
    missing_15_top carry_top top_text {cold_15 {} hot_15 {}} {*has no entry cold_15}
    missing_63_top carry_top top_text {cold_63 {} hot_63 {}} {*has no entry cold_63}
    missing_hot carry carry_text {hot_8 {}} {*has no entry hot_8}
    half_extra carry carry_text {cold_40 {cold_40 = 5e-4}} {*holds only one of cold_40 and hot_40}
    code_64 carry carry_text {cold_64 {cold_64 = 5e-4}} {*has an unexpected entry cold_64}
    leading_zero carry carry_text {cold_07 {cold_07 = 5e-4}} {*has an unexpected entry cold_07}
    other_name carry carry_text {v_vdd {v_vdd = 1.2}} {*has an unexpected entry v_vdd}
    duplicate carry carry_text {zz {cold_3 = 5e-4}} {*line 25 repeats cold_3 of line 7}
    garbled carry carry_text {cold_8 {cold_8 4.4e-4}} {*line 13 is garbled: 'cold_8 4.4e-4'}
    word carry carry_text {cold_8 {cold_8 = high}} {*'high' of cold_8 is not a number}
    error_line carry_top top_text {zz {Error: no such vector cold_16}} {*line 13 is garbled: 'Error: no such vector cold_16'}
    zero carry carry_text {cold_0 {cold_0 = 0}} {cold_0 is 0, where a positive value is needed}
    negative_hot carry_top top_text {hot_31 {hot_31 = -2.6e-3}} {hot_31 is -2.6e-3, where a positive value is needed}
} {
    test carry-garbled-$name "$codes fails on $name" -body {
        carry_test::fails [carry_test::post -raw [carry_test::file_of garbled_$name [carry_test::edited [set $text] $changes]] \
            -codes $codes]
    } -match glob -result "carry_post: $message"
}

test carry-flat {a flat DAC has no LSB and fails} -body {
    carry_test::fails [carry_test::post -raw [carry_test::case flat [lrepeat 64 5e-4]]]
} -result "carry_post: the endpoint LSB is 0 A, where a positive step is needed"

# the expected LSB of this case is not that of its DAC, which falls 8 units over 63 codes (-3.1746e-07 A)
test carry-falling {a falling DAC fails} -body {
    carry_test::fails [carry_test::post -raw [carry_test::case falling [carry_test::dac {62 -70}]] -codes carry_top]
} -result "carry_post: the endpoint LSB is -2.73016e-07 A, where a positive step is needed"

test carry-falling-8-units {a DAC 8 units lower at code 63 than at code 0 fails} -body {
    carry_test::fails [carry_test::post -raw [carry_test::case falling_8_units [carry_test::dac {62 -70}]] -codes carry_top]
} -result "carry_post: the endpoint LSB is -3.1746e-07 A, where a positive step is needed"

test carry-missing {a missing raw file fails} -body {
    carry_test::fails [carry_test::post -raw $carry_test::work/none/codes.txt]
} -match glob -result "carry_post: cannot read '*none/codes.txt'"

test carry-empty {an empty raw file fails} -body {
    carry_test::fails [carry_test::post -raw [carry_test::file_of empty ""]]
} -match glob -result "carry_post: '*codes.txt' is empty"

test carry-no-folder {no -raw and no SIGNOFF_DIR fails} -body {
    carry_test::fails [carry_test::post -codes carry]
} -result "carry_post: SIGNOFF_DIR is not set and no -raw FILE was given"

test carry-unknown-codes {an unknown code set fails} -body {
    carry_test::fails [carry_test::post -raw [carry_test::case unknown_codes [carry_test::dac]] -codes carry_low]
} -result "carry_post: unknown code set 'carry_low', not carry or carry_top"

test carry-trim-codes {the set of all codes is no choice of carry_post} -body {
    carry_test::fails [carry_test::post -raw [carry_test::case trim_codes [carry_test::dac] [carry_test::all]] -codes trim]
} -result "carry_post: unknown code set 'trim', not carry or carry_top"

test carry-unknown-option {an unknown option fails} -body {
    carry_test::fails [carry_test::post -raw [carry_test::case unknown_option [carry_test::dac]] -trim 32]
} -result "carry_post: unknown option '-trim'"

test carry-odd-arguments {an option without its value fails} -body {
    carry_test::fails [carry_test::post -raw [carry_test::case odd_arguments [carry_test::dac]] -codes]
} -result "carry_post: usage: ?-raw FILE? ?-codes carry|carry_top?"

# the sets of codes.tcl all hold steps, so a set without one is tried on the procedure itself
test carry-no-step {a code set without a step from one code to the next fails} -body {
    set path [carry_test::case no_step [carry_test::dac] [carry_test::all]]
    set child [interp create]
    $child eval [list source $root/bench/carry_post.tcl]
    set status [catch {$child eval [list carry_post::figures [$child eval [list raw::load $path]] $path {0 2 4 63}]} message]
    interp delete $child
    list $status $message
} -result {1 {the codes {0 2 4 63} hold no step from one code to the next}}

# more codes than the set

test carry-full-file {a full sweep gives the same figures as the carry codes alone} -body {
    set currents [carry_test::binary {1.5 2.1 3.9 8.2 15.7 32.3}]
    set short [carry_test::post -raw [carry_test::case full_short $currents]]
    set full [carry_test::post -raw [carry_test::case full_all $currents [carry_test::all]]]
    set top_short [carry_test::post -raw [carry_test::case full_top_short $currents $carry_test::carry_top] -codes carry_top]
    set top_full [carry_test::post -raw [carry_test::case full_top_all $currents [carry_test::all]] -codes carry_top]
    list [expr {[dict get $short out] eq [dict get $full out]}] [expr {[dict get $top_short out] eq [dict get $top_full out]}] \
        [llength [carry_test::figures $full]] [expr {[dict get $short out] eq [dict get $top_short out]}]
} -result {1 1 6 0}

# this case holds the figures of a 64.5 unit sum, and its bits sum to 63.5
test carry-extra-code {one code beyond the set is allowed} -body {
    set currents [carry_test::binary {1.5 2 4 8 16 32}]
    set result [carry_test::post -raw [carry_test::case extra_code $currents [concat $carry_test::carry 40]]]
    carry_test::check $result {dnl_max_lsb 0.465116 1e-6 dnl_min_lsb -0.511628 1e-6 step_min_lsb 0.488372 1e-6}
} -result ok

test carry-extra-code-sum {one code beyond the set is allowed, LSB 63.5 / 63 units} -body {
    set currents [carry_test::binary {1.5 2 4 8 16 32}]
    set result [carry_test::post -raw [carry_test::case extra_code_sum $currents [concat $carry_test::carry 40]]]
    carry_test::check $result {dnl_max_lsb 0.488189 1e-6 dnl_min_lsb -0.503937 1e-6 step_min_lsb 0.496063 1e-6}
} -result ok

test carry-signoff {the raw file codes.txt from SIGNOFF_DIR} -body {
    set path [carry_test::case signoff [carry_test::binary {1 2 4 8 16 16}] [carry_test::all]]
    list [carry_test::check [carry_test::post -signoff_dir [file dirname $path]] {dnl_max_lsb 0.340426 1e-6}] \
        [carry_test::check [carry_test::post -signoff_dir [file dirname $path] -codes carry_top] {dnl_min_lsb -21.106383 1e-6}]
} -result {ok ok}

# the step from c to c + 1 is 1 + 0.001 c units (LSB 1.031 units) or 1 - 0.001 c units (LSB 0.969 units);
# the carry codes see 0 to 1 and 31 to 32, the full sweep also 62 to 63 at 1.062 or 0.938 units
proc carry_test::drift {slope} {
    set steps {}
    for {set code 0} {$code < 63} {incr code} {
        dict set steps $code [expr {1 + $slope * $code}]
    }
    return [carry_test::dac $steps]
}

test carry-drift-rising {a rising drift is seen by the full sweep alone on dnl_max} -body {
    set path [carry_test::case drift_rising [carry_test::drift 1e-3] [carry_test::all]]
    set carry [carry_test::figures [carry_test::post -raw $path]]
    set full [carry_test::figures [carry_test::run trim_post -raw $path]]
    lmap name {dnl_max_lsb dnl_min_lsb step_min_lsb} {
        format %.6f [expr {[dict get $full $name] - [dict get $carry $name]}]
    }
} -result [list [format %.6f [expr {0.031 / 1.031}]] 0.000000 0.000000]

test carry-drift-falling {a falling drift is seen by the full sweep alone on dnl_min and step_min} -body {
    set path [carry_test::case drift_falling [carry_test::drift -1e-3] [carry_test::all]]
    set carry [carry_test::figures [carry_test::post -raw $path]]
    set full [carry_test::figures [carry_test::run trim_post -raw $path]]
    lmap name {dnl_max_lsb dnl_min_lsb step_min_lsb} {
        format %.6f [expr {[dict get $full $name] - [dict get $carry $name]}]
    }
} -result [list 0.000000 [format %.6f [expr {-0.031 / 0.969}]] [format %.6f [expr {-0.031 / 0.969}]]]

# comparison of the carry bench with the full sweep

# two run folders: each sample maps to the currents of the carry bench and of the full run
proc carry_test::runs {name samples} {
    variable work
    variable carry
    set folder [file join $work $name]
    file delete -force $folder
    dict for {sample pair} $samples {
        lassign $pair short full
        write_file [file join $folder carry $sample codes.txt] [carry_test::text $short $carry]
        write_file [file join $folder full $sample codes.txt] [carry_test::text $full [carry_test::all]]
    }
    return [list [file join $folder carry] [file join $folder full]]
}

proc carry_test::compare {args} {
    return [carry_test::run carry_compare {*}$args]
}

# the last three lines: full minus carry, the worst sample for each figure
proc carry_test::worst {result} {
    if {[dict get $result code] != 0} {
        error "exit [dict get $result code]: [dict get $result err]"
    }
    set worst {}
    foreach line [lrange [split [dict get $result out] \n] end-2 end] {
        if {![regexp {^full - carry ([a-z_]+) = (\S+) \((\S+)\)$} $line -> name value sample]} {
            error "not a difference line: '$line'"
        }
        lappend worst $name $value $sample
    }
    return $worst
}

# 0 to 1 at 0.9 and 31 to 32 at 1.1 units: the carry bench gives 0.1, -0.1 and 0.9
proc carry_test::pair {{steps {}}} {
    set short [carry_test::dac {0 0.9 31 1.1}]
    return [list $short [carry_test::dac [dict merge {0 0.9 31 1.1} $steps]]]
}

test carry-compare-clean {three samples and a nominal run} -body {
    set rising [carry_test::drift 1e-3]
    set falling [carry_test::drift -1e-3]
    lassign [carry_test::runs clean [list tt_sample_1 [list $rising $rising] tt_sample_2 [list $falling $falling] \
        tt_sample_10 [list [carry_test::dac] [carry_test::dac]]]] carry full
    write_file $carry/tt/codes.txt "garbled\n"
    set result [carry_test::compare $carry $full]
    set lines [split [dict get $result out] \n]
    list [lmap line [lrange $lines 2 4] {lindex $line 0}] [lrange [lindex $lines 3] 1 end] [carry_test::worst $result]
} -result [list {tt_sample_1 tt_sample_2 tt_sample_10} \
    {0.031992 0.000000 1.000000 0.031992 -0.031992 0.968008 0.031992 0.000000 1.000000} \
    {dnl_max_lsb +0.030068 tt_sample_1 dnl_min_lsb -0.031992 tt_sample_2 step_min_lsb -0.031992 tt_sample_2}]

test carry-compare-clean-swapped {the drifts on the other samples} -body {
    set rising [carry_test::drift 1e-3]
    set falling [carry_test::drift -1e-3]
    lassign [carry_test::runs clean_swapped [list tt_sample_1 [list $falling $falling] tt_sample_2 [list $rising $rising]]] \
        carry full
    carry_test::worst [carry_test::compare $carry $full]
} -result {dnl_max_lsb +0.030068 tt_sample_2 dnl_min_lsb -0.031992 tt_sample_1 step_min_lsb -0.031992 tt_sample_1}

# 40 to 41 and 41 to 42 lie outside the carry codes; in the six cases below their steps sum to 2.1 or 1.9 units,
# so code 63 of the full run moves 0.1 unit from the carry bench's and they fail on the seed check,
# and the balanced cases after them test the limits
test carry-compare-high-inside {the full sweep 0.0495 LSB above on dnl_max} -body {
    lassign [carry_test::runs high_inside [list tt_sample_1 [carry_test::pair {40 1.1495 41 0.9505}]]] carry full
    carry_test::worst [carry_test::compare $carry $full]
} -result {dnl_max_lsb +0.049500 tt_sample_1 dnl_min_lsb +0.000000 tt_sample_1 step_min_lsb +0.000000 tt_sample_1}

test carry-compare-high-past {the full sweep 0.0505 LSB above on dnl_max} -body {
    lassign [carry_test::runs high_past [list tt_sample_1 [carry_test::pair {40 1.1505 41 0.9495}]]] carry full
    carry_test::fails [carry_test::compare $carry $full]
} -result "carry_compare: tt_sample_1: the full sweep gives dnl_max_lsb 0.150500 against the carry bench's 0.100000,\
0.050500 LSB higher, more than the 0.05 LSB by which the carry rows are tightened"

# the least step and the least DNL differ by 1 LSB in both posts, so the two figures move together
test carry-compare-low-inside {the full sweep 0.0495 LSB below on dnl_min and step_min} -body {
    lassign [carry_test::runs low_inside [list tt_sample_1 [carry_test::pair {40 0.8505 41 1.0495}]]] carry full
    carry_test::worst [carry_test::compare $carry $full]
} -result {dnl_max_lsb +0.000000 tt_sample_1 dnl_min_lsb -0.049500 tt_sample_1 step_min_lsb -0.049500 tt_sample_1}

test carry-compare-low-past {the full sweep 0.0505 LSB below on dnl_min and step_min} -body {
    lassign [carry_test::runs low_past [list tt_sample_1 [carry_test::pair {40 0.8495 41 1.0505}]]] carry full
    carry_test::fails [carry_test::compare $carry $full]
} -result "carry_compare: tt_sample_1: the full sweep gives dnl_min_lsb -0.150500 against the carry bench's -0.100000,\
0.050500 LSB lower, more than the 0.05 LSB by which the carry rows are tightened\ncarry_compare: tt_sample_1: the full sweep\
gives step_min_lsb 0.849500 against the carry bench's 0.900000, 0.050500 LSB lower, more than the 0.05 LSB by which the carry\
rows are tightened"

# a failing sample among passing ones is named, whatever its place
foreach {name order} {first {tt_sample_1 tt_sample_2} last {tt_sample_2 tt_sample_1}} {
    test carry-compare-failing-$name "the failing sample comes $name" -body {
        lassign $order failing passing
        lassign [carry_test::runs failing_$name [list $failing [carry_test::pair {40 1.1505 41 0.9495}] \
            $passing [carry_test::pair {40 1.1495 41 0.9505}]]] carry full
        carry_test::fails [carry_test::compare $carry $full]
    } -match glob -result "carry_compare: [lindex $order 0]: the full sweep gives dnl_max_lsb 0.150500 *"
}

# the same limits with 41 to 42 and 42 to 43 taking up the change, so the endpoints stay

# names, samples and values within 1e-6
proc carry_test::near {got want} {
    if {[llength $got] != [llength $want]} {
        return "{$got}, not {$want}"
    }
    foreach value $got wanted $want {
        if {[string is double -strict $wanted] ? abs($value - $wanted) > 1e-6 : $value ne $wanted} {
            return "{$got}, not {$want}"
        }
    }
    return ok
}

test carry-compare-balanced-high-inside {the full sweep 0.0495 LSB above on dnl_max, endpoints kept} -body {
    lassign [carry_test::runs balanced_high_inside [list tt_sample_1 [carry_test::pair {40 1.1495 41 0.92525 42 0.92525}]]] \
        carry full
    carry_test::near [carry_test::worst [carry_test::compare $carry $full]] \
        {dnl_max_lsb 0.0495 tt_sample_1 dnl_min_lsb 0 tt_sample_1 step_min_lsb 0 tt_sample_1}
} -result ok

test carry-compare-balanced-high-past {the full sweep 0.0505 LSB above on dnl_max, endpoints kept} -body {
    lassign [carry_test::runs balanced_high_past [list tt_sample_1 [carry_test::pair {40 1.1505 41 0.92475 42 0.92475}]]] \
        carry full
    carry_test::fails [carry_test::compare $carry $full]
} -result "carry_compare: tt_sample_1: the full sweep gives dnl_max_lsb 0.150500 against the carry bench's 0.100000,\
0.050500 LSB higher, more than the 0.05 LSB by which the carry rows are tightened"

test carry-compare-balanced-low-inside {the full sweep 0.0495 LSB below on dnl_min and step_min, endpoints kept} -body {
    lassign [carry_test::runs balanced_low_inside [list tt_sample_1 [carry_test::pair {40 0.8505 41 1.07475 42 1.07475}]]] \
        carry full
    carry_test::near [carry_test::worst [carry_test::compare $carry $full]] \
        {dnl_max_lsb 0 tt_sample_1 dnl_min_lsb -0.0495 tt_sample_1 step_min_lsb -0.0495 tt_sample_1}
} -result ok

test carry-compare-balanced-low-past {the full sweep 0.0505 LSB below on dnl_min and step_min, endpoints kept} -body {
    lassign [carry_test::runs balanced_low_past [list tt_sample_1 [carry_test::pair {40 0.8495 41 1.07525 42 1.07525}]]] \
        carry full
    carry_test::fails [carry_test::compare $carry $full]
} -result "carry_compare: tt_sample_1: the full sweep gives dnl_min_lsb -0.150500 against the carry bench's -0.100000,\
0.050500 LSB lower, more than the 0.05 LSB by which the carry rows are tightened\ncarry_compare: tt_sample_1: the full sweep\
gives step_min_lsb 0.849500 against the carry bench's 0.900000, 0.050500 LSB lower, more than the 0.05 LSB by which the carry\
rows are tightened"

foreach {name order} {first {tt_sample_1 tt_sample_2} last {tt_sample_2 tt_sample_1}} {
    test carry-compare-balanced-failing-$name "the failing sample comes $name, endpoints kept" -body {
        lassign $order failing passing
        lassign [carry_test::runs balanced_failing_$name [list $failing [carry_test::pair {40 1.1505 41 0.92475 42 0.92475}] \
            $passing [carry_test::pair {40 1.1495 41 0.92525 42 0.92525}]]] carry full
        carry_test::fails [carry_test::compare $carry $full]
    } -result "carry_compare: [lindex $order 0]: the full sweep gives dnl_max_lsb 0.150500 against the carry bench's 0.100000,\
0.050500 LSB higher, more than the 0.05 LSB by which the carry rows are tightened"
}

foreach {name where} {carry full} {
    test carry-compare-extra-$name "a sample only in the $name folder fails" -body {
        lassign [carry_test::runs extra_$name [list tt_sample_1 [carry_test::pair] tt_sample_2 [carry_test::pair]]] carry full
        set other [expr {$where eq "carry" ? $full : $carry}]
        file delete -force $other/tt_sample_2
        carry_test::fails [carry_test::compare $carry $full]
    } -match glob -result "carry_compare: tt_sample_2 is in '*/$where' but not in '*/[expr {$where eq "carry" ? "full" : "carry"}]'"
}

# the carry bench's 31 to 32 off by 0.0011 or 0.0009 LSB, made up on 40 to 41, which it does not hold
test carry-compare-seed-past {a carry bench 0.0011 LSB off the carry codes of the full run} -body {
    lassign [carry_test::runs seed_past [list tt_sample_1 [carry_test::pair]]] carry full
    write_file $carry/tt_sample_1/codes.txt [carry_test::text [carry_test::dac {0 0.9 31 1.1011 40 0.9989}] $carry_test::carry]
    carry_test::fails [carry_test::compare $carry $full]
} -result "carry_compare: tt_sample_1: the carry bench gives dnl_max_lsb 0.101100 and the carry codes of the full run 0.100000,\
more than 0.001 LSB apart, so the two runs do not share a seed or a circuit"

test carry-compare-seed-inside {a carry bench 0.0009 LSB off the carry codes of the full run} -body {
    lassign [carry_test::runs seed_inside [list tt_sample_1 [carry_test::pair]]] carry full
    write_file $carry/tt_sample_1/codes.txt [carry_test::text [carry_test::dac {0 0.9 31 1.1009 40 0.9991}] $carry_test::carry]
    carry_test::worst [carry_test::compare $carry $full]
} -result {dnl_max_lsb -0.000900 tt_sample_1 dnl_min_lsb +0.000000 tt_sample_1 step_min_lsb +0.000000 tt_sample_1}

test carry-compare-no-sample {a run folder with only the nominal run fails} -body {
    lassign [carry_test::runs no_sample [list tt [carry_test::pair]]] carry full
    carry_test::fails [carry_test::compare $carry $full]
} -match glob -result "carry_compare: '*/no_sample/carry' holds no sample folder (*_sample_N)"

test carry-compare-no-folder {a missing run folder fails} -body {
    lassign [carry_test::runs no_folder [list tt_sample_1 [carry_test::pair]]] carry full
    carry_test::fails [carry_test::compare $carry $full/none]
} -match glob -result "carry_compare: '*/full/none' is no folder"

test carry-compare-garbled {a garbled line in a full sweep fails} -body {
    lassign [carry_test::runs garbled [list tt_sample_1 [carry_test::pair] tt_sample_2 [carry_test::pair]]] carry full
    write_file $full/tt_sample_2/codes.txt [carry_test::edited [read_file $full/tt_sample_2/codes.txt] {cold_40 {cold_40 4e-4}}]
    carry_test::fails [carry_test::compare $carry $full]
} -match glob -result "carry_compare: '*/full/tt_sample_2/codes.txt' line 81 is garbled: 'cold_40 4e-4'"

test carry-compare-missing-file {a sample without codes.txt fails} -body {
    lassign [carry_test::runs missing_file [list tt_sample_1 [carry_test::pair]]] carry full
    file delete $carry/tt_sample_1/codes.txt
    carry_test::fails [carry_test::compare $carry $full]
} -match glob -result "carry_compare: cannot read '*/carry/tt_sample_1/codes.txt'"

test carry-compare-swapped {the folders in the wrong order fail} -body {
    lassign [carry_test::runs swapped [list tt_sample_1 [carry_test::pair]]] carry full
    carry_test::fails [carry_test::compare $full $carry]
} -match glob -result "carry_compare: '*/carry/tt_sample_1/codes.txt' has no entry cold_5"

test carry-compare-usage {one folder alone fails} -body {
    carry_test::fails [carry_test::compare $carry_test::work]
} -result "carry_compare: usage: tclsh bench/carry_compare.tcl CARRY_FOLDER FULL_FOLDER"

cleanupTests
