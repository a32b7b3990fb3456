# usage: tclsh sizing/bank.tcl ?-limits FILE? ?-sizes FILE? ?-tables DIR? ?-attempts?
# run from the repository root; PDK_ROOT names the kit folder

set here [file dirname [file normalize [info script]]]
source [file join $here limits.tcl]
source [file join $here budget.tcl]
source [file join $here estimate.tcl]

set options [dict create -limits signoff/bank.limits.toml -sizes sizing/sizes.tcl \
    -tables sizing/tables -attempts 0]
for {set k 0} {$k < [llength $argv]} {incr k} {
    set option [lindex $argv $k]
    if {$option eq "-attempts"} {
        dict set options -attempts 1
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
    set sizes [budget::load_sizes [dict get $options -sizes]]
    dict set budget::limits iref_headroom [expr {[limits::bound $limits_path iref_headroom min] / 1000.0}]
    set compliance_limit [limits::bound $limits_path compliance max]
    set tables {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set tables $name [gmid::load [file join [dict get $options -tables] $name.tbl]]
    }
} message]} {
    fail $message
}

proc evaluate {sizes} {
    global corners tables
    set result {}
    foreach corner $corners {
        set name [dict get $corner name]
        set table [dict get $tables $name]
        set vdd [dict get $corner vdd]
        foreach code [dict get $budget::conditions codes] {
            dict set result points $name $code [budget::operating_point $table $sizes $vdd $code]
        }
        dict set result compliance $name [budget::compliance $table $sizes $vdd]
    }
    return $result
}

# every node row at every corner and code, worst first by margin over limit
proc node_rows {result} {
    set rows {}
    dict for {name codes} [dict get $result points] {
        dict for {code point} $codes {
            foreach judged [budget::judge $point] {
                lassign $judged node value limit sense pass
                set slack [expr {$sense eq "min" ? $value - $limit : $limit - $value}]
                lappend rows [list $node $name $code $value $limit $sense $pass $slack]
            }
        }
    }
    return $rows
}

proc print_attempts {} {
    global here sizes
    source [file join $here attempts.tcl]
    puts "worst margin over the corners at trim codes 0 and 63, and worst predicted compliance"
    puts [format "%-8s %-34s %10s %10s %10s %10s %10s" attempt "per unit" m1_t0 m1_t63 casc_t0 casc_t63 compliance]
    puts [format "%-8s %-34s %10s %10s %10s %10s %10s" "" "" mV mV mV mV %]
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
        set worst {}
        foreach node {m1 cascode} {
            foreach code {0 63} {
                set rows {}
                foreach row [node_rows $result] {
                    if {[lindex $row 0] eq $node && [lindex $row 2] == $code} {
                        lappend rows $row
                    }
                }
                lappend worst [mv [lindex [budget::worst $rows 3 min] 3]]
            }
        }
        set deltas {}
        dict for {name compliance} [dict get $result compliance] {
            set delta [dict get $compliance delta_pct]
            lappend deltas [list $name $delta [expr {abs($delta)}]]
        }
        set compliance [format %.4f [lindex [budget::worst $deltas 2 max] 1]]
        set stack [dict get $trial stack]
        set per_unit [dict get $trial stacks_per_unit]
        set label "M1 [expr {$per_unit * [dict get $stack fingers] * [dict get $stack w]}]/[dict get $stack l], cascodes [expr {$per_unit * [dict get $stack cascode_fingers] * [dict get $stack w]}]/[dict get $stack lc]"
        puts [format "%-8s %-34s %10s %10s %10s %10s %10s" [dict get $attempt name] $label {*}$worst $compliance]
    }
}

if {[dict get $options -attempts]} {
    if {[catch print_attempts message]} {
        fail $message
    }
    exit 0
}

if {[catch {evaluate $sizes} result]} {
    fail $result
}

set plan [budget::plan $sizes]
set stack [dict get $sizes stack]
set unit [dict get $sizes trim_unit]
set names {}
foreach corner $corners {
    lappend names [dict get $corner name]
}

puts "bias bank sizing, kit $kit"
puts "tables: [dict get $options -tables]/<corner>.tbl, mismatch: $mismatch_path"
puts [format "nominal Ic %.3f mA, Ih %.3f mA, trim LSB %.3f uA at the units" \
    [expr {[dict get $plan ic] * 1e3}] [expr {5 * [dict get $plan ic] * 1e3}] [expr {[dict get $plan lsb] * 1e6}]]

# devices
puts "\ndevices (gm/ID in 1/V and Vdsat in mV at trim code 0, corners [join $names /])"
puts [format "%-18s %-5s %-22s %7s %6s  %-23s %-19s %s" device type instances W L gm/ID Vdsat sigma]
set devices [estimate::devices $sizes]
foreach device $devices {
    dict with device {}
    set gm_ids {}
    set vdsats {}
    foreach name $names {
        set point [dict get $result points $name 0]
        set op [estimate::device_point $sizes $tables $name $point $key]
        lappend gm_ids [format %.1f [dict get $op gm_id]]
        lappend vdsats [mv [gmid::vdsat $op]]
    }
    set sigma_text "-"
    if {$sigma ne ""} {
        set spread [mismatch::sigma $kit_mismatch [dict get $sigma type] [dict get $sigma w] \
            [dict get $sigma l] [dict get $sigma count] \
            [dict get [estimate::device_point $sizes $tables tt [dict get $result points tt 0] $key] gm_id]]
        set sigma_text [format "%.3f %% (vt %.3f, beta %.3f, w %.4f, l %.4f) at tt" \
            [dict get $spread total] [dict get $spread threshold] [dict get $spread beta] \
            [dict get $spread width] [dict get $spread length]]
    }
    puts [format "%-18s %-5s %-22s %7s %6s  %-23s %-19s %s" $label $type $instances $w $l \
        [join $gm_ids /] [join $vdsats /] $sigma_text]
}

# unit matching
set unit_sigma [mismatch::sigma $kit_mismatch pmos [dict get $stack w] [dict get $stack l] \
    [expr {[dict get $sizes stacks_per_unit] * [dict get $stack fingers]}] \
    [dict get [dict get $result points tt 0] m1 gm_id]]
set others [expr {[dict get $sizes units] - 1}]
puts [format "\nunit against the mean of the other %d: sigma %.3f %% at tt (unit %.3f %%), row unit_mismatch %s %%" \
    $others [expr {[dict get $unit_sigma total] * sqrt(1 + 1.0 / $others)}] [dict get $unit_sigma total] \
    [limits::bound $limits_path unit_mismatch_1 max]]

# trim dac matching
puts "\ntrim dac unit, sigma of one unit and of the DNL at the MSB step (sqrt([dict get $plan full_code]) units)"
foreach name $names {
    set trim [dict get $result points $name 0 trim]
    set spread [mismatch::sigma $kit_mismatch nmos [dict get $unit w] [dict get $unit l] \
        [dict get $unit series] [dict get $trim gm_id]]
    set dnl [expr {[dict get $spread total] / 100 * sqrt([dict get $plan full_code])}]
    puts [format "  %-8s gm/ID %5.1f  sigma %.2f %%  sigma(DNL) %.3f LSB  4 sigma %.2f LSB %s" $name \
        [dict get $trim gm_id] [dict get $spread total] $dnl [expr {4 * $dnl}] \
        [expr {4 * $dnl <= 0.5 ? "" : "(over 0.5 LSB)"}]]
}

# node table
puts "\nnode budget in mV (margins are Vds - Vdsat; ! marks a miss)"
set columns {m1 cascode sink trim_unit switch_drop iref_headroom}
puts [format "%-8s %4s %5s %5s %5s %5s   %10s %10s %10s %10s %10s %10s" corner code vdd X line iref {*}$columns]
set header_limits {}
foreach node $columns {
    if {$node eq "m1"} {
        lappend header_limits ">=[mv [dict get $budget::limits m1 0]]/[mv [dict get $budget::limits m1 63]]"
    } elseif {$node eq "switch_drop"} {
        lappend header_limits "<=[mv [dict get $budget::limits $node]]"
    } elseif {$node eq "trim_unit"} {
        lappend header_limits ">=[mv [dict get $budget::limits sink]]"
    } else {
        lappend header_limits ">=[mv [dict get $budget::limits $node]]"
    }
}
puts [format "%-8s %4s %5s %5s %5s %5s   %10s %10s %10s %10s %10s %10s" "" "" "" "" "" "" {*}$header_limits]
foreach name $names {
    foreach code [dict get $budget::conditions codes] {
        set point [dict get $result points $name $code]
        set cells {}
        foreach judged [budget::judge $point] {
            lassign $judged node value limit sense pass
            lappend cells "[mv $value][expr {$pass ? {} : {!}}]"
        }
        puts [format "%-8s %4d %5s %5s %5s %5s   %10s %10s %10s %10s %10s %10s" $name $code \
            [mv [dict get $point vdd]] [mv [dict get $point x]] [mv [dict get $point line]] \
            [mv [dict get $point v_iref]] {*}$cells]
    }
}
set rows [node_rows $result]
set misses {}
foreach row $rows {
    if {![lindex $row 6]} {
        lappend misses $row
    }
}
set tightest [budget::worst $rows 7 min]
puts [format "tightest node: %s at %s code %d, %s mV against %s mV" [lindex $tightest 0] \
    [lindex $tightest 1] [lindex $tightest 2] [mv [lindex $tightest 3]] [mv [lindex $tightest 4]]]
if {[llength $misses]} {
    set listed {}
    foreach row $misses {
        lappend listed "[lindex $row 0] at [lindex $row 1] code [lindex $row 2] ([mv [lindex $row 3]] mV)"
    }
    puts "budget does not close: [join $listed {, }]"
} else {
    puts "budget closes at every corner and code"
}

# predicted currents
puts "\nreference and gate current at trim code 0"
puts [format "%-8s %12s %14s %12s %12s" corner "Ic (mA)" "gate (nA)" "Ic shift %" "LSB shift %"]
foreach name $names {
    set point [dict get $result points $name 0]
    set gate [dict get $point gate_current]
    set sink [dict get $plan sink_current]
    puts [format "%-8s %12.4f %14.1f %12.3f %12.3f" $name [expr {[dict get $point unit_current] * 1e3}] \
        [expr {$gate * 1e9}] [expr {-100 * $gate / $sink}] [expr {100 * $gate / ($sink - $gate)}]]
}
puts [format "row ic: %s to %s mA" [limits::bound $limits_path ic min] [limits::bound $limits_path ic max]]

# compliance
set low [dict get [dict get $result compliance tt] low]
set high [dict get [dict get $result compliance tt] high]
puts [format "\npredicted compliance between %.1f mV and %.1f mV, I Rout = (gm/ID)2 VA2 VA1 without the body effect" \
    [expr {$low * 1e3}] [expr {$high * 1e3}]]
set deltas {}
foreach name $names {
    set compliance [dict get $result compliance $name]
    set delta [dict get $compliance delta_pct]
    lappend deltas [list $name $delta [expr {abs($delta)}]]
    puts [format "  %-8s I Rout %7.0f V  change %.4f %%" $name [dict get $compliance product] \
        [dict get $compliance delta_pct]]
}
set worst [budget::worst $deltas 2 max]
puts [format "worst %.4f %% at %s, row compliance within %s %%, design target 0.005 %% at tt and 0.01 %% at worst" \
    [lindex $worst 1] [lindex $worst 0] $compliance_limit]

# drivers
puts "\ncascode gate drivers"
foreach name $names {
    set corner_vdd [dict get [dict get $result points $name 0] vdd]
    set edges [estimate::driver_edges $sizes [dict get $tables $name] $corner_vdd [dict get $result points $name 0]]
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
