# usage: tclsh sizing/cost.tcl ?NETLIST?   (run from the repository root after signoff extract)

set here [file dirname [file normalize [info script]]]
source [file join $here budget.tcl]
source [file join $here estimate.tcl]

namespace eval cost {
    # operating points of the benches on one netlist, from the plan of the benches
    variable benches {
        dc {runs 124 points 24}
        trim {runs 44 points 64}
        sweep {runs 4 points 366}
        psrr {runs 4 points 1}
    }
    variable repeats {stack 200 array 10 steps 20}
}

# devices, nodes, resistors and capacitors of an extracted subcircuit
proc cost::count {path} {
    if {![file exists $path] || [file size $path] == 0} {
        error "cost: extracted netlist '$path' is missing or empty"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [string map [list "\n+" " "] $text]

    set devices 0
    set resistors 0
    set capacitors 0
    set nodes [dict create]
    set ports {}
    set inside 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside 1
            set ports [lrange $fields 2 end]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        switch -glob -- $first {
            x* {
                set model [lindex [lsearch -all -inline -not -glob [lrange $fields 1 end] *=*] end]
                if {![string match sg13_* $model]} {
                    error "cost: unknown subcircuit '$model' in $path"
                }
                incr devices
                set terminals [lrange $fields 1 4]
            }
            r* {
                incr resistors
                set terminals [lrange $fields 1 2]
            }
            c* {
                incr capacitors
                set terminals [lrange $fields 1 2]
            }
            default {
                error "cost: unparsed line in $path: '$line'"
            }
        }
        foreach terminal $terminals {
            if {$terminal ne "0"} {
                dict set nodes $terminal 1
            }
        }
    }
    if {!$devices} {
        error "cost: $path holds no device"
    }
    return [dict create devices $devices nodes [dict size $nodes] resistors $resistors \
        capacitors $capacitors ports $ports]
}

# an array of stacks as in the bank: a diode-connected reference and units in one rotation state
proc cost::deck {netlist sizes repeats stacks_reference stacks_per_unit units {mode op} {guess {}}} {
    set lines {}
    lappend lines "cost of one operating point on the extracted unit_cell"
    lappend lines ".lib cornerMOSlv.lib mos_tt"
    lappend lines ".include [file normalize $netlist]"
    lappend lines ".option reltol=1e-6"
    lappend lines "vdd vdd 0 1.2"
    lappend lines "iref line 0 [expr {50e-6 * $stacks_reference / double([dict get $sizes stacks_reference])}]"
    lappend lines "vcold cold 0 0.055"
    lappend lines "vhot hot 0 0.2933"
    for {set k 0} {$k < $stacks_reference} {incr k} {
        lappend lines "xr$k vdd line xr 0 line vdd line unit_cell"
    }
    for {set unit 1} {$unit <= $units} {incr unit} {
        set on [expr {$unit == 1 ? "cold" : "hot"}]
        for {set k 0} {$k < $stacks_per_unit} {incr k} {
            if {$on eq "cold"} {
                lappend lines "xu${unit}_$k vdd line x$unit 0 cold vdd hot unit_cell"
            } else {
                lappend lines "xu${unit}_$k vdd line x$unit vdd cold 0 hot unit_cell"
            }
        }
    }
    if {[dict size $guess]} {
        set nodes [list "v(line)=[dict get $guess line]" "v(xr)=[dict get $guess x_reference]"]
        for {set unit 1} {$unit <= $units} {incr unit} {
            lappend nodes "v(x$unit)=[dict get $guess x]"
        }
        lappend lines ".nodeset [join $nodes]"
    }
    lappend lines ".control"
    lappend lines "set num_threads=1"
    if {$mode eq "op"} {
        # every point starts cold, as an op after a change of state does
        lappend lines "op"
        lappend lines "destroy all"
        lappend lines "rusage time"
        lappend lines "repeat $repeats"
        lappend lines "op"
        lappend lines "destroy all"
        lappend lines "end"
        lappend lines "rusage time"
    } else {
        # a sweep starts each point from the one before
        lappend lines "dc vcold 0.055 0.056 1"
        lappend lines "rusage time"
        lappend lines "dc vcold 0.055 [expr {0.055 + 0.001 * $repeats}] 0.001"
        lappend lines "rusage time"
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

proc cost::run {folder name text repeats} {
    file mkdir $folder
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
    set handle [open $folder/$name.sp w]
    puts $handle $text
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set handle [open $folder/$name.log]
    set log [read $handle]
    close $handle
    if {$status} {
        error "cost: ngspice failed on $name: $message"
    }
    if {[regexp -nocase {error|could not|failed} $log]} {
        error "cost: ngspice reported a fault in $folder/$name.log"
    }
    set times [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log]
    if {[llength $times] != 4} {
        error "cost: $folder/$name.log does not hold two analysis times"
    }
    set seconds [expr {[lindex $times 3] - [lindex $times 1]}]
    if {$seconds <= 0} {
        error "cost: the analysis time of $name did not grow"
    }
    return [expr {$seconds / $repeats}]
}

proc cost::main {netlist} {
    variable repeats
    global here
    set sizes [budget::load_sizes [file join $here sizes.tcl]]

    set counts [cost::count $netlist]
    puts "extracted unit_cell ($netlist)"
    puts [format "  %d devices, %d nodes, %d resistors, %d capacitors" [dict get $counts devices] \
        [dict get $counts nodes] [dict get $counts resistors] [dict get $counts capacitors]]
    if {[dict get $counts ports] ne {s g x ga da gb db}} {
        error "cost: unit_cell ports are '[dict get $counts ports]', not 's g x ga da gb db'"
    }

    set folder build/cost
    set stack_seconds [cost::run $folder stack \
        [cost::deck $netlist $sizes [dict get $repeats stack] 1 0 0] [dict get $repeats stack]]
    set units [dict get $sizes units]
    set per_unit [dict get $sizes stacks_per_unit]
    set reference [dict get $sizes stacks_reference]
    set stacks [dict get [budget::plan $sizes] stacks]
    set array_seconds [cost::run $folder array \
        [cost::deck $netlist $sizes [dict get $repeats array] $reference $per_unit $units] [dict get $repeats array]]
    set table [gmid::load [file join $here tables tt.tbl]]
    set guess [budget::operating_point $table $sizes 1.2 [dict get [budget::plan $sizes] nominal_code]]
    set guided_seconds [cost::run $folder guided \
        [cost::deck $netlist $sizes [dict get $repeats array] $reference $per_unit $units op $guess] [dict get $repeats array]]
    set steps [dict get $repeats steps]
    set step_seconds [cost::run $folder sweep \
        [cost::deck $netlist $sizes $steps $reference $per_unit $units sweep] $steps]
    set array_devices [expr {$stacks * [dict get $counts devices]}]
    set cold [expr {$array_seconds / $array_devices}]
    set warm [expr {$step_seconds / $array_devices}]
    set guided [expr {$guided_seconds / $array_devices}]

    puts "one operating point at tt, reltol 1e-6, one thread"
    puts [format "  one stack, diode-connected, cold start   %9.2f ms  (%d devices)" [expr {$stack_seconds * 1e3}] \
        [dict get $counts devices]]
    puts [format "  pmos array of %d stacks, cold start      %9.2f ms  (%d devices, %.4f ms a device)" $stacks \
        [expr {$array_seconds * 1e3}] $array_devices [expr {$cold * 1e3}]]
    puts [format "  pmos array of %d stacks, node sets       %9.2f ms  (%.4f ms a device)" $stacks \
        [expr {$guided_seconds * 1e3}] [expr {$guided * 1e3}]]
    puts [format "  pmos array of %d stacks, sweep step      %9.2f ms  (%.4f ms a device)" $stacks \
        [expr {$step_seconds * 1e3}] [expr {$warm * 1e3}]]

    # time grows a little faster than the device count, so scale by the power seen from one stack to the array
    set power [expr {log($array_seconds / $stack_seconds) / log(double($array_devices) / [dict get $counts devices])}]
    set bank [dict get [estimate::device_count $sizes] total]
    set scale [expr {pow(double($bank) / $array_devices, max(1.0, $power))}]
    set bank_cold [expr {$array_seconds * $scale}]
    set bank_guided [expr {$guided_seconds * $scale}]
    set bank_warm [expr {$step_seconds * $scale}]
    puts [format "  bank of about %d devices, scaled by (devices) ^ %.2f: %.2f s cold, %.2f s with node sets, %.3f s a sweep step" \
        $bank [expr {max(1.0, $power)}] $bank_cold $bank_guided $bank_warm]

    foreach {label start} [list "a cold start" $bank_cold "a start from node sets" $bank_guided] {
        cost::budget $label $start $bank_warm
    }
}

proc cost::budget {label start step} {
    variable benches
    puts "CI budget, the same benches before and after extraction, $label a run"
    set total 0
    dict for {bench plan} $benches {
        set runs [dict get $plan runs]
        set points [dict get $plan points]
        set seconds [expr {2 * $runs * ($start + ($points - 1) * $step)}]
        set total [expr {$total + $seconds}]
        puts [format "  %-6s %4d runs x %3d points x 2   %7.0f s" $bench $runs $points $seconds]
    }
    puts [format "  total %.0f core-seconds, %.1f minutes on 2 cores (settle transients not included)" \
        $total [expr {$total / 120.0}]]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {cost::main [expr {[llength $argv] ? [lindex $argv 0] : "build/extracted/unit_cell.spice"}]} message]} {
        puts stderr $message
        exit 1
    }
}
