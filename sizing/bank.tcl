# usage: tclsh sizing/bank.tcl ?-limits FILE? ?-sizes FILE? ?-tables DIR? ?-attempts? ?-devices?
# run from the repository root; PDK_ROOT names the kit folder

set here [file dirname [file normalize [info script]]]
source [file join $here limits.tcl]
source [file join $here budget.tcl]
source [file join $here estimate.tcl]

set options [dict create -limits signoff/bank.limits.toml -sizes sizing/sizes.tcl \
    -tables sizing/tables -attempts 0 -devices 0]
for {set k 0} {$k < [llength $argv]} {incr k} {
    set option [lindex $argv $k]
    if {$option in {-attempts -devices}} {
        dict set options $option 1
    } elseif {[dict exists $options $option] && $k + 1 < [llength $argv]} {
        dict set options $option [lindex $argv [incr k]]
    } else {
        puts stderr "bank: unknown option '$option'"
        exit 2
    }
}

proc fail {message} {
    puts stderr $message
    exit 1
}

proc mv {value} {
    return [format %.0f [expr {$value * 1e3}]]
}

# a node figure in its own unit: the full-scale compliance in %, the rest in mV
proc figure {node value} {
    if {$node eq "fullscale"} {
        return [format "%.4f %%" $value]
    }
    return [format "%.1f mV" [expr {$value * 1e3}]]
}

proc limit_text {node sense limit} {
    set sign [expr {$sense eq "min" ? ">=" : "<="}]
    if {$sense eq "magnitude"} {
        return "|$node| <= $limit %"
    }
    return "$node $sign [mv $limit] mV"
}

if {[catch {budget::load_sizes [dict get $options -sizes]} sizes]} {
    fail $sizes
}

# one line per device role, for the schematic tests
if {[dict get $options -devices]} {
    if {[catch {
        foreach device [estimate::devices $sizes] {
            puts [join [list device [dict get $device name] [dict get $device type] \
                [estimate::number [dict get $device w]] [estimate::number [dict get $device l]] \
                [dict get $device count]]]
        }
    } message]} {
        fail $message
    }
    exit 0
}

# setting up
if {[catch {
    set limits_path [dict get $options -limits]
    set kit [limits::top $limits_path kit]
    if {![info exists env(PDK_ROOT)]} {
        error "bank: PDK_ROOT is not set"
    }
    set mismatch_path [mismatch::kit_file $env(PDK_ROOT) $kit]
    set kit_mismatch [mismatch::read $mismatch_path]
    set corners [limits::corners $limits_path]
    dict set budget::limits iref_headroom [expr {[limits::bound $limits_path iref_headroom min] / 1000.0}]
    set compliance_limit [limits::bound $limits_path compliance max]
    dict set budget::limits fullscale $compliance_limit
    set tables {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set tables $name [gmid::load [file join [dict get $options -tables] $name.tbl]]
    }
    set plan [budget::plan $sizes]
} message]} {
    fail $message
}
set nominal [dict get $plan nominal_code]
set full [dict get $plan full_code]

# operating points at every corner and code; the full code carries its full-scale compliance
proc evaluate {sizes} {
    global corners tables
    set full [dict get [budget::plan $sizes] full_code]
    set result {}
    foreach corner $corners {
        set name [dict get $corner name]
        set table [dict get $tables $name]
        set vdd [dict get $corner vdd]
        foreach code [dict get $budget::conditions codes] {
            set point [budget::operating_point $table $sizes $vdd $code]
            if {$code == $full} {
                set fullscale [budget::fullscale $table $sizes $vdd]
                dict set point fullscale_pct [dict get $fullscale delta_pct]
                dict set result fullscale $name $fullscale
            }
            dict set result points $name $code $point
        }
        dict set result compliance $name [budget::compliance $table $sizes $vdd]
    }
    return $result
}

# every node row at every corner and code, with its slack as a share of the limit
proc node_rows {result} {
    set rows {}
    dict for {name codes} [dict get $result points] {
        dict for {code point} $codes {
            foreach judged [budget::judge $point] {
                lassign $judged node value limit sense pass
                lappend rows [list $node $name $code $value $limit $sense $pass \
                    [budget::slack $value $limit $sense]]
            }
        }
    }
    return $rows
}

# worst row of each requirement, a requirement being one node with one limit, in column order
proc requirement_worst {rows columns} {
    set groups {}
    foreach row $rows {
        dict lappend groups [list [lindex $row 0] [lindex $row 4] [lindex $row 5]] $row
    }
    set worst {}
    foreach node $columns {
        dict for {key members} $groups {
            if {[lindex $key 0] eq $node} {
                lappend worst [budget::worst $members 7 min]
            }
        }
    }
    if {[llength $worst] != [dict size $groups]} {
        error "bank: a node row is not among the columns '$columns'"
    }
    return $worst
}

proc print_attempts {} {
    global here sizes
    source [file join $here attempts.tcl]
    set full [dict get [budget::plan $sizes] full_code]
    puts "worst over the corners: margins in mV at trim codes 0 and 32 together and at $full,"
    puts "full-scale compliance at code $full and predicted compliance at the nominal code in %"
    set layout "%-8s %-34s %10s %10s %10s %10s %10s"
    puts [format $layout attempt "per unit" "m1 0/32" "m1 $full" "casc 0/32" fullscale compliance]
    puts [format $layout "" "" mV mV mV % %]
    foreach attempt $attempts {
        set trial $sizes
        dict for {key value} $attempt {
            if {$key eq "stack"} {
                dict set trial stack [dict merge [dict get $sizes stack] $value]
            } elseif {$key ne "name"} {
                dict set trial $key $value
            }
        }
        set result [evaluate $trial]
        set rows [node_rows $result]
        set cells {}
        foreach {node codes} [list m1 {0 32} m1 [list $full] cascode {0 32}] {
            set chosen {}
            foreach row $rows {
                if {[lindex $row 0] eq $node && [lindex $row 2] in $codes} {
                    lappend chosen $row
                }
            }
            lappend cells [mv [lindex [budget::worst $chosen 3 min] 3]]
        }
        foreach part {fullscale compliance} {
            set deltas {}
            dict for {name estimate} [dict get $result $part] {
                set delta [dict get $estimate delta_pct]
                lappend deltas [list $name $delta [expr {abs($delta)}]]
            }
            lappend cells [format %.4f [lindex [budget::worst $deltas 2 max] 1]]
        }
        set stack [dict get $trial stack]
        set per_unit [dict get $trial stacks_per_unit]
        set label "M1 [expr {$per_unit * [dict get $stack fingers] * [dict get $stack w]}]/[dict get $stack l], cascodes [expr {$per_unit * [dict get $stack cascode_fingers] * [dict get $stack w]}]/[dict get $stack lc]"
        puts [format $layout [dict get $attempt name] $label {*}$cells]
    }
}

if {[dict get $options -attempts]} {
    if {[catch print_attempts message]} {
        fail $message
    }
    exit 0
}

if {[catch {
    set result [evaluate $sizes]
    set rows [node_rows $result]
} message]} {
    fail $message
}

set stack [dict get $sizes stack]
set unit [dict get $sizes trim_unit]
set names {}
foreach corner $corners {
    lappend names [dict get $corner name]
}

puts "bias bank sizing, kit $kit"
puts "tables: [dict get $options -tables]/<corner>.tbl, mismatch: $mismatch_path"
puts [format "nominal code %d: Ic %.3f mA, Ih %.3f mA; code 0 Ic %.4f mA, code %d Ic %.4f mA; trim LSB %.3f uA at the units" \
    $nominal [expr {[dict get $plan ic_nominal] * 1e3}] [expr {5 * [dict get $plan ic_nominal] * 1e3}] \
    [expr {[dict get $plan ic] * 1e3}] $full [expr {[dict get $plan ic_full] * 1e3}] [expr {[dict get $plan lsb] * 1e6}]]

# devices
puts "\ndevices (W and L in um of one schematic device; gm/ID in 1/V and Vdsat in mV at trim code $nominal, corners [join $names /])"
set layout "%-19s %-5s %-50s %5s %5s %6s  %-20s %-19s %s"
puts [format $layout device type "drawn as" W L count gm/ID Vdsat sigma]
foreach device [estimate::devices $sizes] {
    dict with device {}
    set gm_ids {}
    set vdsats {}
    foreach name $names {
        set op [estimate::device_point $sizes $tables $name [dict get $result points $name $nominal] $key]
        lappend gm_ids [format %.1f [dict get $op gm_id]]
        lappend vdsats [mv [gmid::vdsat $op]]
    }
    set sigma_text "-"
    if {$sigma ne ""} {
        set spread [mismatch::sigma $kit_mismatch [dict get $sigma type] [dict get $sigma w] \
            [dict get $sigma l] [dict get $sigma count] \
            [dict get [estimate::device_point $sizes $tables tt [dict get $result points tt $nominal] $key] gm_id]]
        set sigma_text [format "%.3f %% (vt %.3f, beta %.3f, w %.4f, l %.4f) at tt" \
            [dict get $spread total] [dict get $spread threshold] [dict get $spread beta] \
            [dict get $spread width] [dict get $spread length]]
    }
    puts [format $layout $label $type $drawn [estimate::number $w] [estimate::number $l] $count \
        [join $gm_ids /] [join $vdsats /] $sigma_text]
}

# unit matching
set unit_sigma [mismatch::sigma $kit_mismatch pmos [dict get $stack w] [dict get $stack l] \
    [expr {[dict get $sizes stacks_per_unit] * [dict get $stack fingers]}] \
    [dict get [dict get $result points tt $nominal] m1 gm_id]]
set others [expr {[dict get $sizes units] - 1}]
puts [format "\nunit against the mean of the other %d: sigma %.3f %% at tt (unit %.3f %%), row unit_mismatch %s %%" \
    $others [expr {[dict get $unit_sigma total] * sqrt(1 + 1.0 / $others)}] [dict get $unit_sigma total] \
    [limits::bound $limits_path unit_mismatch_1 max]]

# trim dac matching
puts "\ntrim dac unit, sigma of one unit and of the DNL at the MSB step (sqrt($full) units)"
foreach name $names {
    set trim [dict get $result points $name $nominal trim]
    set spread [mismatch::sigma $kit_mismatch nmos [dict get $unit w] [dict get $unit l] \
        [dict get $unit series] [dict get $trim gm_id]]
    set dnl [expr {[dict get $spread total] / 100 * sqrt($full)}]
    puts [format "  %-8s gm/ID %5.1f  sigma %.2f %%  sigma(DNL) %.3f LSB  4 sigma %.2f LSB %s" $name \
        [dict get $trim gm_id] [dict get $spread total] $dnl [expr {4 * $dnl}] \
        [expr {4 * $dnl <= 0.5 ? "" : "(over 0.5 LSB)"}]]
}

# node table
puts "\nnode budget in mV (margins are Vds - Vdsat; ! marks a miss; at code $full the cascode margin"
puts "is printed in parentheses and the full-scale compliance in % is judged in its place)"
set columns {m1 cascode sink trim_unit switch_drop iref_headroom fullscale}
set layout "%-8s %4s %5s %5s %5s %5s   %9s %9s %9s %9s %11s %13s %10s"
puts [format $layout corner code vdd X line iref {*}$columns]
set m1_limits {}
foreach code [dict get $budget::conditions codes] {
    lappend m1_limits [mv [dict get $budget::limits m1 $code]]
}
puts [format $layout "" "" "" "" "" "" ">=[join [lsort -unique -integer -decreasing $m1_limits] /]" \
    ">=[mv [lindex [dict values [dict get $budget::limits cascode]] 0]]" \
    ">=[mv [dict get $budget::limits sink]]" ">=[mv [dict get $budget::limits sink]]" \
    "<=[mv [dict get $budget::limits switch_drop]]" ">=[mv [dict get $budget::limits iref_headroom]]" \
    "<=[dict get $budget::limits fullscale]"]
foreach name $names {
    foreach code [dict get $budget::conditions codes] {
        set point [dict get $result points $name $code]
        set cells [dict create cascode "([mv [dict get $point margin_cascode]])" fullscale -]
        foreach judged [budget::judge $point] {
            lassign $judged node value limit sense pass
            set text [expr {$node eq "fullscale" ? [format %.4f $value] : [mv $value]}]
            dict set cells $node "$text[expr {$pass ? {} : {!}}]"
        }
        set ordered {}
        foreach node $columns {
            lappend ordered [dict get $cells $node]
        }
        puts [format $layout $name $code [mv [dict get $point vdd]] [mv [dict get $point x]] \
            [mv [dict get $point line]] [mv [dict get $point v_iref]] {*}$ordered]
    }
}

puts "worst of each requirement"
foreach row [requirement_worst $rows {m1 cascode fullscale sink trim_unit switch_drop iref_headroom}] {
    lassign $row node name code value limit sense pass
    puts [format "  %-30s %-8s code %2d  %s%s" [limit_text $node $sense $limit] $name $code \
        [figure $node $value] [expr {$pass ? "" : "  miss"}]]
}
set tightest [budget::worst $rows 7 min]
puts [format "tightest node (least room as a share of its limit): %s at %s code %d, %s against %s" \
    [lindex $tightest 0] [lindex $tightest 1] [lindex $tightest 2] \
    [figure [lindex $tightest 0] [lindex $tightest 3]] [figure [lindex $tightest 0] [lindex $tightest 4]]]
set misses {}
foreach row $rows {
    if {![lindex $row 6]} {
        lappend misses "[lindex $row 0] at [lindex $row 1] code [lindex $row 2] ([figure [lindex $row 0] [lindex $row 3]])"
    }
}
if {[llength $misses]} {
    puts "budget does not close: [join $misses {, }]"
} else {
    puts "budget closes at every corner and code"
}

# predicted currents
puts "\nreference and gate current at trim code $nominal"
puts [format "%-8s %12s %14s %12s %12s" corner "Ic (mA)" "gate (nA)" "Ic shift %" "LSB shift %"]
foreach name $names {
    set point [dict get $result points $name $nominal]
    set gate [dict get $point gate_current]
    set reference [expr {[dict get $point reference_current] + $gate}]
    puts [format "%-8s %12.4f %14.1f %12.3f %12.3f" $name [expr {[dict get $point unit_current] * 1e3}] \
        [expr {$gate * 1e9}] [expr {-100 * $gate / $reference}] [expr {100 * $gate / ($reference - $gate)}]]
}
puts [format "row ic: %s to %s mA" [limits::bound $limits_path ic min] [limits::bound $limits_path ic max]]

# compliance
foreach {part code title} [list compliance $nominal "predicted compliance" fullscale $full "full-scale compliance"] {
    set first [dict get $result $part tt]
    puts [format "\n%s at code %d between %.1f mV and %.1f mV, I Rout = (gm/ID)2 VA2 VA1 without the body effect" \
        $title $code [expr {[dict get $first low] * 1e3}] [expr {[dict get $first high] * 1e3}]]
    set deltas {}
    foreach name $names {
        set estimate [dict get $result $part $name]
        set delta [dict get $estimate delta_pct]
        lappend deltas [list $name $delta [expr {abs($delta)}]]
        set line [format "  %-8s %.4f mA  I Rout %7.0f V  change %.4f %%" $name \
            [expr {[dict get $estimate current] * 1e3}] [dict get $estimate product] $delta]
        if {$part eq "fullscale"} {
            append line [format "  cascode margin %s mV  %s" [mv [dict get $estimate margin]] \
                [expr {abs($delta) <= $compliance_limit ? "within" : "over"}]]
        }
        puts $line
    }
    set worst [budget::worst $deltas 2 max]
    if {$part eq "compliance"} {
        puts [format "worst %.4f %% at %s, row compliance within %s %%, design target 0.005 %% at tt and 0.01 %% at worst" \
            [lindex $worst 1] [lindex $worst 0] $compliance_limit]
    } else {
        puts [format "worst %.4f %% at %s, limit %s %% in magnitude" [lindex $worst 1] [lindex $worst 0] $compliance_limit]
    }
}

# drivers
puts "\ncascode gate drivers"
foreach name $names {
    set point [dict get $result points $name $nominal]
    set edges [estimate::driver_edges $sizes [dict get $tables $name] [dict get $point vdd] $point]
    puts [format "  %-8s gate %.1f pF  fall %.1f ns  rise %.1f ns" $name [expr {[dict get $edges load] * 1e12}] \
        [expr {[dict get $edges fall] * 1e9}] [expr {[dict get $edges rise] * 1e9}]]
}

# size of the extracted bank
set count [estimate::device_count $sizes]
puts "\nextracted bank, estimated device count"
dict for {part value} $count {
    puts [format "  %-28s %6d" $part $value]
}
set area [estimate::area $sizes]
puts "\narea estimate in um2 (wiring between blocks not included)"
dict for {part value} $area {
    puts [format "  %-28s %9.0f" $part $value]
}
puts "row area (stretch): at most [limits::bound $limits_path area max] um2"
