# usage: tclsh layout/rc_netlist.tcl ?-lines NETS -supplies NETS? RAW SCHEMATIC CELL OUT
# turns magic's flat rc netlist into the cell's subcircuit with the schematic's port order

namespace eval rc_netlist {}

proc rc_netlist::read_lines {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "'$path' is missing or empty"
    }
    set handle [open $path]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    return [split $text \n]
}

# ports of CELL in a netlist
proc rc_netlist::ports {lines cell path} {
    foreach line $lines {
        if {[regexp -nocase "^\\s*\\.subckt\\s+(\\S+)\\s+(.*)$" $line -> name rest] && $name eq $cell} {
            return [regexp -all -inline {\S+} [string map {\\ {}} $rest]]
        }
    }
    error "'$path' holds no subcircuit $cell"
}

# a piece of a net keeps the net's name before the first dot
proc rc_netlist::net {node} {
    return [lindex [split [string map {\\ {}} $node] .] 0]
}

# node names as ngspice and signoff's probes read them; a net in lines is one node
proc rc_netlist::node_name {node lines} {
    set node [string map {\\ {}} $node]
    set net [rc_netlist::net $node]
    if {$net in $lines} {
        return $net
    }
    set dot [string first . $node]
    if {$dot >= 0} {
        set node "[string range $node 0 [expr {$dot - 1}]]__[string range $node [expr {$dot + 1}] end]"
    }
    regsub -all {[^A-Za-z0-9_\[\]]} $node _ node
    return $node
}

# a gate line may hold gates and the outputs of its drivers, whose other diffusion is a supply;
# such a net carries no dc current, so its wiring resistance drops nothing
proc rc_netlist::check_lines {devices lines supplies raw_path} {
    foreach line $lines {
        set gates 0
        foreach item $devices {
            lassign $item name terminals
            set nets [lmap node $terminals {rc_netlist::net $node}]
            if {[lindex $nets 1] eq $line} {
                incr gates
            }
            foreach index {0 2} other {2 0} {
                if {[lindex $nets $index] eq $line && [lindex $nets $other] ni $supplies} {
                    error "'$raw_path': $name ties gate line $line to [lindex $nets $other], which is no supply"
                }
            }
            if {[lindex $nets 3] eq $line} {
                error "'$raw_path': $name has its body on gate line $line"
            }
        }
        if {!$gates} {
            error "'$raw_path' has no gate on gate line $line"
        }
    }
}

proc rc_netlist::convert {raw_lines schematic_ports cell raw_path {lines {}} {supplies {}}} {
    set raw_ports [rc_netlist::ports $raw_lines $cell $raw_path]
    foreach port $schematic_ports {
        if {$port ni $raw_ports} {
            error "'$raw_path' has no port $port of the schematic"
        }
    }
    foreach line $lines {
        if {$line in $schematic_ports} {
            error "gate line $line is a port of $cell"
        }
    }

    set inside 0
    set devices {}
    set passives {}
    set dropped 0
    foreach line $raw_lines {
        # magic marks some capacitors with an inline comment
        regsub {\s\$\s.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [string toupper [string index $line 0]] {
            X {
                if {[llength $fields] < 6} {
                    error "'$raw_path' has a device line with too few fields: $line"
                }
                set terminals [lrange $fields 1 4]
                set nets [lsort -unique [lmap node $terminals {rc_netlist::net $node}]]

                # a dummy with every terminal on one net carries no current
                if {[llength $nets] == 1} {
                    incr dropped
                    continue
                }
                lappend devices [list [lindex $fields 0] $terminals [lrange $fields 5 end]]
            }
            R - C {
                if {[llength $fields] != 4 || ![regexp -nocase {^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?(meg|[fpnumk])?$} [lindex $fields 3]]} {
                    error "'$raw_path' has a line that is not a two-node element with a value: $line"
                }
                lappend passives [list [lindex $fields 0] [lrange $fields 1 2] [lindex $fields 3]]
            }
            default {
                error "'$raw_path' has an element that is not a device, resistor or capacitor: $line"
            }
        }
    }
    if {![llength $devices]} {
        error "'$raw_path' holds no device in $cell"
    }
    rc_netlist::check_lines $devices $lines $supplies $raw_path

    # two raw nodes must not meet in one name, except the pieces of a gate line
    set used [dict create]
    foreach item [concat $devices $passives] {
        foreach node [lindex $item 1] {
            set name [rc_netlist::node_name $node $lines]
            if {$name in $lines} {
                continue
            }
            if {[dict exists $used $name] && [dict get $used $name] ne $node} {
                error "nodes '[dict get $used $name]' and '$node' would both be named $name"
            }
            dict set used $name $node
        }
    }

    set out [list ".subckt $cell [join $schematic_ports]"]
    set resistors 0
    set capacitors 0
    foreach item $devices {
        lassign $item name terminals rest

        # the kit's transistors leave out their estimated overlap when drawn from a layout
        if {[string match -nocase sg13_* [lindex $rest 0]] && ![string match *pre_layout=* $rest]} {
            lappend rest pre_layout=0
        }
        lappend out "$name [join [lmap node $terminals {rc_netlist::node_name $node $lines}]] [join $rest]"
    }
    foreach item $passives {
        lassign $item name nodes value
        set nodes [lmap node $nodes {rc_netlist::node_name $node $lines}]
        if {[lindex $nodes 0] eq [lindex $nodes 1]} {
            continue
        }
        if {[string toupper [string index $name 0]] eq "R"} {
            incr resistors
        } else {
            incr capacitors
        }
        lappend out "$name [join $nodes] $value"
    }
    lappend out ".ends $cell"
    set summary [dict create devices [llength $devices] dropped $dropped resistors $resistors \
        capacitors $capacitors lines [llength $lines]]
    return [list $out $summary]
}

proc rc_netlist::main {argv} {
    set lines {}
    set supplies {}
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -lines {set lines $value}
            -supplies {set supplies $value}
            default {error "unknown option '$option'"}
        }
    }
    if {[llength $argv] != 4} {
        error "usage: rc_netlist.tcl ?-lines NETS -supplies NETS? RAW SCHEMATIC CELL OUT"
    }
    if {[llength $lines] && ![llength $supplies]} {
        error "gate lines need the supplies of their drivers"
    }
    lassign $argv raw schematic cell target
    set schematic_ports [rc_netlist::ports [rc_netlist::read_lines $schematic] $cell $schematic]
    lassign [rc_netlist::convert [rc_netlist::read_lines $raw] $schematic_ports $cell $raw $lines $supplies] out summary
    set handle [open $target w]
    puts $handle "* $cell, extracted by layout/extract_rc.tcl (Magic, simplified resistance networks)"
    puts $handle "* generated by layout/rc_netlist.tcl without the dummies whose terminals share one net,"
    puts $handle "* each gate line as one node; do not edit"
    puts $handle [join $out \n]
    close $handle
    puts [format "%s: %d devices, %d shorted dummies left out, %d gate lines as one node, %d resistors, %d capacitors" \
        $cell [dict get $summary devices] [dict get $summary dropped] [dict get $summary lines] \
        [dict get $summary resistors] [dict get $summary capacitors]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rc_netlist::main $argv} message]} {
        puts stderr "rc_netlist: $message"
        exit 1
    }
}
