# usage: tclsh bench/unit_offsets.tcl ?-work FOLDER? ?-process tt -vdd 1.2 -temp 27? NETLIST

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] sizing budget.tcl]

namespace eval offsets {
    variable options [dict create -work build/offsets -process tt -vdd 1.2 -temp 27 -ngspice ngspice]
    variable units 6
    variable limit 0.1
    # unit currents are near 0.5 mA, so 1 nA is 2 ppm and every printed digit counts
    variable reltol 1e-6
}

# ports of the unit_array subcircuit in the order the netlist gives them
proc offsets::ports {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "offsets: netlist '$path' is missing or empty"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [string map [list "\n+" " "] $text]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+unit_array\s+(.*)$} $line -> ports]} {
            set ports [regexp -all -inline {\S+} $ports]
            foreach port {vdd vss line cold hot} {
                if {$port ni $ports} {
                    error "offsets: unit_array in '$path' has no port $port"
                }
            }
            return $ports
        }
    }
    error "offsets: '$path' holds no unit_array subcircuit"
}

# one operating point a unit: unit k alone on the hot output, the others on the cold one
proc offsets::deck {netlist ports vdd process temp} {
    variable units
    variable reltol
    set cold [budget::transducer_voltage 0.5e-3]
    set hot [budget::transducer_voltage 2.5e-3]
    set table [gmid::load [file join [file dirname $::here] sizing tables tt.tbl]]
    set sizes [budget::load_sizes [file join [file dirname $::here] sizing sizes.tcl]]
    set point [budget::operating_point $table $sizes 1.2 [dict get [budget::plan $sizes] nominal_code]]

    set lines {}
    lappend lines "unit offsets of the pmos unit array"
    lappend lines ".lib cornerMOSlv.lib mos_$process"
    lappend lines ".temp $temp"
    lappend lines ".include [file normalize $netlist]"
    # the stand-alone array has no substrate tie, and rshunt keeps that node from floating
    lappend lines ".option reltol=$reltol rshunt=1e12 klu"
    lappend lines "xarray $ports unit_array"
    lappend lines "vvdd vdd 0 $vdd"
    lappend lines "vvss vss 0 0"
    lappend lines "iref line 0 [dict get $budget::conditions iref]"
    lappend lines [format "vcold cold 0 %.6f" $cold]
    lappend lines [format "vhot hot 0 %.6f" $hot]
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend lines "vga$unit ga$unit 0 0"
        lappend lines "vgb$unit gb$unit 0 $vdd"
    }
    set nodes [list [format "v(line)=%.3f" [dict get $point line]]]
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend nodes [format "v(xarray.x$unit)=%.3f" [dict get $point x]]
    }
    lappend lines ".nodeset [join $nodes]"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set numdgt=12"
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend lines "alter vga$unit = $vdd"
        lappend lines "alter vgb$unit = 0"
        lappend lines "op"
        lappend lines "rusage time"
        lappend lines "let unit$unit = i(vhot)"
        lappend lines "print unit$unit"
        lappend lines "alter vga$unit = 0"
        lappend lines "alter vgb$unit = $vdd"
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# unit currents and seconds of every operating point from the ngspice log
proc offsets::parse {log} {
    variable units
    set currents {}
    set times {}
    foreach line [split $log \n] {
        if {[regexp {^unit(\d+) = (\S+)\s*$} $line -> unit value]} {
            if {![string is double -strict $value]} {
                error "offsets: unit $unit has no current in the log ('$value')"
            }
            dict set currents $unit $value
        } elseif {[regexp {Total analysis time \(seconds\) = (\S+)} $line -> seconds]} {
            lappend times $seconds
        }
    }
    for {set unit 1} {$unit <= $units} {incr unit} {
        if {![dict exists $currents $unit]} {
            error "offsets: the log holds no current of unit $unit"
        }
    }
    if {[dict size $currents] != $units} {
        error "offsets: the log holds currents of [dict size $currents] units, not $units"
    }
    if {[llength $times] < $units} {
        error "offsets: the log holds [llength $times] analysis times, fewer than $units"
    }
    set seconds {}
    set before 0
    foreach total [lrange $times end-[expr {$units - 1}] end] {
        lappend seconds [expr {$total - $before}]
        set before $total
    }
    return [dict create currents [lmap unit [lsort -integer [dict keys $currents]] {dict get $currents $unit}] \
        seconds $seconds]
}

# every unit against the mean of the other units, in %
proc offsets::deviations {currents} {
    if {[llength $currents] < 2} {
        error "offsets: need two units or more, not [llength $currents]"
    }
    set total 0.0
    foreach current $currents {
        if {![string is double -strict $current] || $current <= 0} {
            error "offsets: unit current '$current' is not a positive number"
        }
        set total [expr {$total + $current}]
    }
    set others [expr {[llength $currents] - 1}]
    return [lmap current $currents {expr {100.0 * ($current * $others / ($total - $current) - 1)}}]
}

# the largest deviation in size, with its unit counted from 1
proc offsets::worst {deviations} {
    set unit 0
    set worst 0.0
    set index 0
    foreach deviation $deviations {
        incr index
        if {!$unit || abs($deviation) > abs($worst)} {
            set unit $index
            set worst $deviation
        }
    }
    return [list $unit $worst]
}

proc offsets::run {netlist args} {
    variable options
    variable limit
    set settings [dict merge $options $args]
    dict for {key value} $settings {
        if {![dict exists $options $key]} {
            error "offsets: unknown option '$key'"
        }
    }
    dict with settings {}
    set ports [offsets::ports $netlist]

    set work ${-work}
    file mkdir $work
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $work/.spiceinit
    set handle [open $work/offsets.sp w]
    puts -nonewline $handle [offsets::deck $netlist $ports ${-vdd} ${-process} ${-temp}]
    close $handle

    set here [pwd]
    cd $work
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 {*}${-ngspice} -b offsets.sp > offsets.log 2>@1} message]
    cd $here
    if {$status} {
        error "offsets: ngspice failed in $work: $message"
    }
    set handle [open $work/offsets.log]
    set log [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:|singular matrix|Timestep too small).*$} $log line]} {
        error "offsets: ngspice reported '$line' in $work/offsets.log"
    }
    set result [offsets::parse $log]
    set deviations [offsets::deviations [dict get $result currents]]

    puts "unit offsets at ${-process}, vdd ${-vdd} V, ${-temp} C ($netlist)"
    puts [format "%-6s %12s %12s %10s" unit "current uA" "offset %" "seconds"]
    set unit 0
    foreach current [dict get $result currents] deviation $deviations seconds [dict get $result seconds] {
        incr unit
        set mark [expr {abs($deviation) > $limit ? "  miss" : ""}]
        puts [format "%-6d %12.4f %+12.4f %10.2f%s" $unit [expr {$current * 1e6}] $deviation $seconds $mark]
    }
    lassign [offsets::worst $deviations] unit worst
    set seconds [dict get $result seconds]
    puts [format "worst unit %d at %+.4f %% against +-%s %%; %.2f s an operating point (mean of %d)" \
        $unit $worst $limit [expr {[tcl::mathop::+ {*}$seconds] / [llength $seconds]}] [llength $seconds]]
    return [dict create deviations $deviations worst [list $unit $worst] seconds $seconds]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {![llength $argv] || [llength $argv] % 2 == 0} {
        puts stderr "usage: tclsh bench/unit_offsets.tcl ?-work FOLDER? ?-process tt -vdd 1.2 -temp 27? NETLIST"
        exit 2
    }
    if {[catch {offsets::run [lindex $argv end] {*}[lrange $argv 0 end-1]} message]} {
        puts stderr $message
        exit 1
    }
}
