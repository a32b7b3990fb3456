if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

namespace eval tap_lvs {
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech]
    variable magicrc [file join $kit magic ihp-sg13g2.magicrc]
    variable setup [file join $kit netgen ihp-sg13g2_setup.tcl]
    variable options [dict create -gds build/gds -netlist build/netlist -work build/tap_lvs -netgen netgen]
    variable limit 300
}

proc tap_lvs::fail {reason} {
    return -code error -errorcode {TAP_LVS FAIL} $reason
}

proc tap_lvs::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc tap_lvs::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc tap_lvs::require_file {path what} {
    if {![file isfile $path]} {
        fail "$what $path is missing"
    }
    if {[file size $path] == 0} {
        fail "$what $path is empty"
    }
}

# lines of a SPICE deck with continuation lines joined
proc tap_lvs::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# netgen reports a netlist without a device as not checked. Each port gets
# one black-box probe, so that netgen has a circuit to compare.
proc tap_lvs::probe_netlist {source target cell} {
    set lines [spice_lines [read_text $source]]
    set ports {}
    set start -1
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $cell]} {
            set start $index
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports $word
                }
            }
        } elseif {$start >= 0 && [string equal -nocase [lindex $words 0] .ends]} {
            break
        }
        incr index
    }
    if {$start < 0} {
        fail "$source holds no .subckt $cell"
    }
    if {$index >= [llength $lines]} {
        fail "the .subckt $cell in $source has no .ends"
    }

    set probes {}
    set count 0
    foreach port $ports {
        lappend probes "Xtap_lvs_probe[incr count] $port tap_lvs_probe"
    }
    set lines [linsert $lines $index {*}$probes]
    write_text $target [join $lines \n]\n
    return $ports
}

proc tap_lvs::magic_script {gds cell} {
    return [string map [list @GDS@ [list $gds] @CELL@ [list $cell]] {
crashbackups stop
drc off
set status finished
if {[catch {
    gds read @GDS@
    if {[cellname list exists @CELL@] eq "0"} {
        error "the GDS holds no cell @CELL@"
    }
    load @CELL@
    select top cell
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o layout.spice

    # net of every label
    # A ptap ring is extracted as the substrate node, which then carries the
    # label. The unlabelled substrate has no point and is skipped.
    set handle [open @CELL@.ext]
    set records [split [read $handle] \n]
    close $handle
    set reach [open reach.txt w]
    foreach record $records {
        lassign $record kind name resistance capacitance x y type
        if {$kind eq "port"} {
            puts $reach [list port $name]
        }
        if {$kind ni {node substrate} || [string match *#* $name] || $type eq "space"} {
            continue
        }
        box values ${x}i ${y}i [expr {$x + 1}]i [expr {$y + 1}]i
        select clear
        select net
        puts $reach [list node $name [lindex [what -list] 0]]
    }
    select clear
    close $reach
} message]} {
    set status "error: $message"
}
puts "tap_lvs $status"
quit -noprompt
}]
}

proc tap_lvs::run {folder log command} {
    variable limit
    set here [pwd]
    cd $folder
    set code [catch {exec timeout $limit {*}$command < /dev/null >& $log} message options]
    cd $here
    if {$code} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind eq "CHILDSTATUS" && $status == 124} {
            fail "[lindex $command 0] timed out after $limit s"
        }
        if {$kind eq "CHILDSTATUS" && $status in {126 127}} {
            fail "[lindex $command 0] could not be started"
        }
        fail "[lindex $command 0] crashed or could not start ([string trim $message]), see $folder/$log"
    }
}

proc tap_lvs::extract {folder gds cell} {
    variable magicrc
    write_text $folder/extract.tcl [magic_script $gds $cell]
    run $folder magic.log [list magic -dnull -noconsole -rcfile $magicrc extract.tcl]

    set status {}
    foreach line [split [read_text $folder/magic.log] \n] {
        if {[string match "tap_lvs *" $line]} {
            set status [string range $line 8 end]
        }
    }
    if {$status eq ""} {
        fail "Magic stopped before the end of its script, see $folder/magic.log"
    }
    if {$status ne "finished"} {
        fail "Magic $status"
    }
    foreach name [list layout.spice reach.txt] {
        require_file $folder/$name "Magic output"
    }
}

proc tap_lvs::layout_devices {path} {
    set devices {}
    foreach line [spice_lines [read_text $path]] {
        if {$line eq "" || [string index $line 0] in {* .}} {
            continue
        }
        lappend devices $line
    }
    return $devices
}

# status of the last pin table of the cell and the final result
proc tap_lvs::netgen_result {path cell} {
    set lines [split [read_text $path] \n]
    set final {}
    set pins {}
    set table 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match "Final result:*" $line]} {
            set final [string trim [string range $line 13 end]]
        } elseif {$line eq "Subcircuit pins:"} {
            set table 1
        } elseif {$table == 1} {
            set table [expr {[regexp "^Circuit 1: +[string map {. \\.} $cell] +\\|" $line] ? 2 : 0}]
        } elseif {$table == 2 && [string match "Cell pin lists*" $line]} {
            set pins [expr {$line eq "Cell pin lists are equivalent." ? "equivalent" : $line}]
            set table 0
        } elseif {$table == 2 && ([string match *Mismatch* $line] || [string match *(no* $line])} {
            set pins "pin mismatch: [string trim [string map {| " "} $line]]"
            set table 0
        }
    }
    return [list $final $pins]
}

proc tap_lvs::check_cell {cell} {
    variable options
    variable setup
    variable magicrc
    require_file $magicrc "Magic setup"
    require_file $setup "netgen setup"
    set gds [file normalize [file join [dict get $options -gds] $cell.gds]]
    set netlist [file normalize [file join [dict get $options -netlist] $cell.spice]]
    require_file $gds "layout"
    require_file $netlist "netlist"

    set folder [file join [dict get $options -work] $cell]
    file delete -force $folder
    file mkdir $folder

    # extraction
    extract $folder $gds $cell
    set devices [layout_devices $folder/layout.spice]
    if {[llength $devices]} {
        fail "the layout holds [llength $devices] device(s), first '[lindex $devices 0]'"
    }

    # labels and ports
    set labels {}
    set nets {}
    foreach record [split [read_text $folder/reach.txt] \n] {
        switch [lindex $record 0] {
            port {lappend labels [lindex $record 1]}
            node {lappend nets [lrange $record 1 2]}
        }
    }
    foreach net $nets {
        lassign $net name layers
        if {![llength [lsearch -all -inline -glob $layers *subdiffcont]]} {
            fail "label $name is on a piece of [lindex $layers 0] not connected to the ring"
        }
    }
    set ports [probe_netlist $netlist $folder/schematic.spice $cell]
    if {![llength $ports]} {
        fail "the netlist gives $cell no port"
    }
    foreach port $ports {
        if {$port ni $labels} {
            fail "schematic port $port has no label in the layout (labels: [lsort -unique $labels])"
        }
    }
    foreach label $labels {
        if {$label ni $ports} {
            fail "layout label $label is no port of the schematic (ports: $ports)"
        }
    }

    # netgen on the probed netlists
    probe_netlist $folder/layout.spice $folder/layout.probed.spice $cell
    run $folder netgen.log [list {*}[dict get $options -netgen] -batch lvs \
        [list layout.probed.spice $cell] [list schematic.spice $cell] $setup netgen.out]
    if {![file isfile $folder/netgen.out]} {
        fail "netgen wrote no result, see $folder/netgen.log"
    }
    lassign [netgen_result $folder/netgen.out $cell] final pins
    if {$final eq "" || $pins eq ""} {
        fail "the netgen result in $folder/netgen.out could not be parsed"
    }
    if {$final ne "Circuits match uniquely."} {
        fail "netgen: $final"
    }
    if {$pins ne "equivalent"} {
        fail "netgen: $pins"
    }
    return "[join $ports {, }] on the ring, no device, netgen circuits and pins match"
}

proc tap_lvs::main {arguments} {
    variable options
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[dict exists $options $word] && [llength $arguments]} {
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string match -* $word]} {
            puts stderr "usage: tclsh check/tap_lvs.tcl ?-gds DIR? ?-netlist DIR? ?-work DIR? ?-netgen COMMAND? CELL ..."
            return 2
        } else {
            lappend cells $word
        }
    }
    if {![llength $cells]} {
        puts stderr "tap_lvs: no cell given"
        return 2
    }

    set failed 0
    foreach cell $cells {
        if {[catch {check_cell $cell} message options_used]} {
            if {[dict get $options_used -errorcode] ne {TAP_LVS FAIL}} {
                set message "internal error: $message"
            }
            puts "$cell fail: $message"
            incr failed
        } else {
            puts "$cell pass: $message"
        }
    }
    return [expr {$failed ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [tap_lvs::main $::argv]
}
