package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]

set netlist_path build/netlist/bank.spice
set cases tests/cases/schematic
set work [scratch schematic]

namespace eval schematic {
    variable kit_models {sg13_lv_nmos nmos sg13_lv_pmos pmos}

    # device paths below the bank and the role each one plays
    variable roles {
        xu[1-6]/XM1 m1
        xu[1-6]/XM[AB] cascode
        xref/XM1 m1_reference
        xref/XM[AB] cascode_reference
        XMdiode[12] input_diode
        XMsink[12] main_sink
        xbit*/XM[12] trim_unit
        XMline[0-5] switch
        XMvdd[0-5] switch
        xcold[1-6]/XMN driver_nmos
        xhot[1-6]/XMN driver_nmos
        xcold[1-6]/XMP driver_pmos
        xhot[1-6]/XMP driver_pmos
        xinv[0-5]/XMN logic_nmos
        xinv[0-5]/XMP logic_pmos
    }

    variable ports [list vdd vss iref trim\[5\] trim\[4\] trim\[3\] trim\[2\] trim\[1\] trim\[0\] \
        sel\[5\] sel\[4\] sel\[3\] sel\[2\] sel\[1\] sel\[0\] out_cold out_hot]
}

# subcircuits of a netlist as name -> {ports LIST elements LIST ideal LIST}
proc schematic::read_netlist {path} {
    if {![file exists $path]} {
        error "schematic: no netlist at $path (make netlists writes it)"
    }
    set text [read_file $path]

    # join continuation lines, keeping the number of the first
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set subckts [dict create]
    set current ""
    foreach entry $lines {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "schematic: .subckt inside $current at line $number"
            }
            set current [lindex $words 1]
            if {$current eq "" || [dict exists $subckts $current]} {
                error "schematic: bad or repeated .subckt at line $number"
            }
            dict set subckts $current [dict create ports [lrange $words 2 end] elements {} ideal {}]
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                error "schematic: .ends without .subckt at line $number"
            }
            set current ""
        } elseif {$current eq ""} {
            error "schematic: unparsed line $number outside a subcircuit: $line"
        } elseif {[string index $first 0] eq "x"} {
            dict with subckts $current {
                lappend elements [schematic::parse_instance $words $number]
            }
        } elseif {[string first [string index $first 0] vibefghrcl] >= 0} {
            dict with subckts $current {
                lappend ideal $line
            }
        } else {
            error "schematic: unparsed line $number in $current: $line"
        }
    }
    if {$current ne ""} {
        error "schematic: subcircuit $current has no .ends"
    }
    if {![dict size $subckts]} {
        error "schematic: no subcircuit in $path"
    }
    return $subckts
}

# an instance line as {name NAME nodes LIST cell NAME params DICT}
proc schematic::parse_instance {words number} {
    set params [dict create]
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            error "schematic: node after parameters at line $number"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 2} {
        error "schematic: instance without nodes or cell at line $number"
    }
    return [dict create name [lindex $words 0] nodes [lrange $positional 0 end-1] \
        cell [lindex $positional end] params $params]
}

# a spice length in um
proc schematic::microns {value} {
    set value [string tolower $value]
    if {[regexp {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(u|n)?$} $value -> number unit]} {
        switch -- $unit {
            u {return [expr {double($number)}]}
            n {return [expr {$number / 1000.0}]}
            default {return [expr {$number * 1e6}]}
        }
    }
    error "schematic: length '$value' is not understood"
}

# every kit device below TOP as {path type w l count}, count with m multiplied down
proc schematic::flatten {subckts top {prefix ""} {multiplier 1} {depth 0}} {
    variable kit_models
    if {$depth > 10} {
        error "schematic: subcircuits nest deeper than 10 below $prefix"
    }
    if {![dict exists $subckts $top]} {
        error "schematic: no subcircuit $top"
    }
    set devices {}
    foreach element [dict get $subckts $top elements] {
        set params [dict get $element params]
        set m 1
        if {[dict exists $params m]} {
            set m [dict get $params m]
            if {![string is integer -strict $m] || $m < 1} {
                error "schematic: m=$m of $prefix[dict get $element name] is no count"
            }
        }
        set path $prefix[dict get $element name]
        set cell [dict get $element cell]
        if {[dict exists $kit_models $cell]} {
            foreach key {w l} {
                if {![dict exists $params $key]} {
                    error "schematic: $path has no $key"
                }
            }
            lappend devices [list $path [dict get $kit_models $cell] \
                [microns [dict get $params w]] [microns [dict get $params l]] [expr {$multiplier * $m}]]
        } elseif {[dict exists $subckts $cell]} {
            set expected [llength [dict get $subckts $cell ports]]
            if {[llength [dict get $element nodes]] != $expected} {
                error "schematic: $path has [llength [dict get $element nodes]] nodes, $cell has $expected ports"
            }
            lappend devices {*}[flatten $subckts $cell $path/ [expr {$multiplier * $m}] [expr {$depth + 1}]]
        } else {
            error "schematic: $path is of unknown cell or model $cell"
        }
    }
    return $devices
}

# role -> {type w l count}; one role must hold one type and size
proc schematic::group {devices} {
    variable roles
    set result [dict create]
    set first [dict create]
    foreach device $devices {
        lassign $device path type w l count
        set role ""
        foreach {pattern name} $roles {
            if {[string match $pattern $path]} {
                set role $name
                break
            }
        }
        if {$role eq ""} {
            error "schematic: no role for device $path"
        }
        if {![dict exists $result $role]} {
            dict set result $role [list $type $w $l $count]
            dict set first $role $path
            continue
        }
        lassign [dict get $result $role] type0 w0 l0 count0
        foreach {key value value0} [list type $type $type0 w $w $w0 l $l $l0] {
            if {$value ne $value0} {
                error "schematic: role $role has $key $value0 at [dict get $first $role] but $value at $path"
            }
        }
        dict set result $role [list $type0 $w0 $l0 [expr {$count0 + $count}]]
    }
    return $result
}

# role -> {type w l count} from 'device NAME TYPE W L COUNT' lines
proc schematic::read_sizes {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^device\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words - name type w l count
        if {[llength $words] != 6 || $type ni {nmos pmos}
                || ![string is double -strict $w] || ![string is double -strict $l]
                || ![string is integer -strict $count]} {
            error "schematic: device line not understood: $line"
        }
        if {[dict exists $result $name]} {
            error "schematic: role $name is listed twice"
        }
        dict set result $name [list $type $w $l $count]
    }
    if {![dict size $result]} {
        error "schematic: no device lines in the sizes"
    }
    return $result
}

proc schematic::same {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}]
}

# differences between the sizes and the netlist roles, one line each
proc schematic::compare {sizes netlist} {
    set differences {}
    dict for {role values} $sizes {
        if {![dict exists $netlist $role]} {
            lappend differences "$role: not in the netlist"
            continue
        }
        foreach key {type w l count} value $values drawn [dict get $netlist $role] {
            if {$key eq "type" ? $value ne $drawn : ![same $value $drawn]} {
                lappend differences "$role: $key $value in the sizes, $drawn in the netlist"
            }
        }
    }
    dict for {role values} $netlist {
        if {![dict exists $sizes $role]} {
            lappend differences "$role: not in the sizes"
        }
    }
    return $differences
}

# trim units of the bank or another top counted by drain net, m included
proc schematic::trim_drains {subckts {top bank}} {
    set counts [dict create]
    foreach element [dict get $subckts $top elements] {
        if {[dict get $element cell] ne "trim_unit"} {
            continue
        }
        set m 1
        if {[dict exists $element params m]} {
            set m [dict get $element params m]
        }
        dict incr counts [lindex [dict get $element nodes] 0] $m
    }
    return $counts
}

# ideal elements of the bank and every subcircuit it uses
proc schematic::ideal {subckts top {depth 0}} {
    if {$depth > 10} {
        error "schematic: subcircuits nest deeper than 10 below $top"
    }
    set found {}
    foreach line [dict get $subckts $top ideal] {
        lappend found "$top: $line"
    }
    set seen {}
    foreach element [dict get $subckts $top elements] {
        set cell [dict get $element cell]
        if {[dict exists $subckts $cell] && $cell ni $seen} {
            lappend seen $cell
            lappend found {*}[ideal $subckts $cell [expr {$depth + 1}]]
        }
    }
    return $found
}

proc schematic::check {path sizes} {
    set subckts [read_netlist $path]
    return [compare $sizes [group [flatten $subckts bank]]]
}

# a copy of the bank netlist with replacements applied, each of which must match
proc planted {name args} {
    set text [read_file $::netlist_path]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "planted: '$from' is not in the netlist"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $::work $name.spice]
    write_file $path $text
    return $path
}

# a copy with edits {DEVICE FROM TO} each made in the one line of that instance
proc planted_lines {name edits {source ""}} {
    if {$source eq ""} {
        set source $::netlist_path
    }
    set lines [split [read_file $source] \n]
    foreach edit $edits {
        lassign $edit device from to
        set found [lsearch -all -exact [lmap line $lines {lindex [split $line] 0}] $device]
        if {[llength $found] != 1} {
            error "planted: [llength $found] lines of $device"
        }
        set index [lindex $found 0]
        if {[string first $from [lindex $lines $index]] < 0} {
            error "planted: '$from' is not in the line of $device"
        }
        lset lines $index [string map [list $from $to] [lindex $lines $index]]
    }
    set path [file join $::work $name.spice]
    write_file $path [join $lines \n]
    return $path
}

proc sizing_devices {} {
    return [exec [info nameofexecutable] sizing/bank.tcl -devices 2>@1]
}

set hand_sizes [schematic::read_sizes [read_file $cases/devices.txt]]

# reading the netlist

test schematic-missing {a missing netlist fails and names the file} -body {
    schematic::read_netlist $work/none.spice
} -returnCodes error -match glob -result "*no netlist at $work/none.spice*"

test schematic-garbled {a line that is no spice fails} -body {
    schematic::read_netlist $cases/garbled.spice
} -returnCodes error -match glob -result "*unparsed line 3 in bank*"

test schematic-truncated {a subcircuit without .ends fails} -body {
    schematic::read_netlist $cases/truncated.spice
} -returnCodes error -result "schematic: subcircuit bank has no .ends"

test schematic-empty {an empty netlist fails} -body {
    write_file $work/empty.spice "** nothing\n"
    schematic::read_netlist $work/empty.spice
} -returnCodes error -match glob -result "*no subcircuit in*"

test schematic-unknown-cell {an instance of a cell the netlist does not hold fails} -body {
    schematic::flatten [schematic::read_netlist $cases/unknown_cell.spice] bank
} -returnCodes error -result "schematic: xu1 is of unknown cell or model unit_cell"

test schematic-no-width {a kit device without w fails} -body {
    schematic::flatten [schematic::read_netlist [planted_lines no_width {{XMline0 " w=10u" ""}}]] bank
} -returnCodes error -result "schematic: XMline0 has no w"

test schematic-microns {lengths in um, nm and m} -body {
    list [schematic::microns 20u] [schematic::microns 130n] [schematic::microns 6.5e-06] [schematic::microns 0.13U]
} -result {20.0 0.13 6.5 0.13}

test schematic-microns-garbled {a length with an unknown suffix fails} -body {
    schematic::microns 20meg
} -returnCodes error -result "schematic: length '20meg' is not understood"

test schematic-sizes-garbled {a device line with a missing field fails} -body {
    schematic::read_sizes "device m1 pmos 20 4"
} -returnCodes error -match glob -result "*device line not understood*"

test schematic-sizes-twice {a role listed twice fails} -body {
    schematic::read_sizes "device m1 pmos 20 4 240\ndevice m1 pmos 20 4 240"
} -returnCodes error -result "schematic: role m1 is listed twice"

test schematic-sizes-empty {sizes without device lines fail} -body {
    schematic::read_sizes "bank: unknown option '-devices'"
} -returnCodes error -result "schematic: no device lines in the sizes"

# the drawn bank against the sizes

test schematic-sizes {every role of the bank netlist has the size and count the sizing script prints} -body {
    schematic::check $netlist_path [schematic::read_sizes [sizing_devices]]
} -result {}

# the hand counts: 6 units of 40 stacks, the reference of 4, 63 trim units of two devices,
# input and sink of 200 and 168 units at 8 units a finger, two devices in series
test schematic-hand-counts {the netlist matches sizes counted by hand} -body {
    schematic::check $netlist_path $hand_sizes
} -result {}

test schematic-flatten-m {m of a cell instance multiplies the devices inside it} -body {
    set devices [schematic::flatten [schematic::read_netlist $netlist_path] bank]
    lsearch -inline -index 0 $devices xu3/XMB
} -result {xu3/XMB pmos 20.0 2.0 40}

test schematic-planted-width {one cell width changed fails the comparison} -body {
    schematic::check [planted width "sg13_lv_nmos w=20u l=0.13u" "sg13_lv_nmos w=21u l=0.13u"] $hand_sizes
} -result {{driver_nmos: w 20 in the sizes, 21.0 in the netlist}}

test schematic-planted-width-close {a width 0.1 % off fails} -body {
    schematic::check [planted width_close "sg13_lv_pmos w=40u l=0.13u" "sg13_lv_pmos w=40.04u l=0.13u"] $hand_sizes
} -result {{driver_pmos: w 40 in the sizes, 40.04 in the netlist}}

test schematic-planted-length {one length changed fails the comparison} -body {
    schematic::check [planted_lines length {{XMA l=2u l=2.1u} {XMB l=2u l=2.1u}}] $hand_sizes
} -result {{cascode: l 2 in the sizes, 2.1 in the netlist} {cascode_reference: l 2 in the sizes, 2.1 in the netlist}}

test schematic-planted-type {a pmos where an nmos belongs fails} -body {
    schematic::check [planted type "sg13_lv_nmos w=1u l=0.13u" "sg13_lv_pmos w=1u l=0.13u"] $hand_sizes
} -result {{logic_nmos: type nmos in the sizes, pmos in the netlist}}

test schematic-mixed-first {the first of two sink devices widened fails} -body {
    schematic::check [planted_lines mixed_first {{XMsink1 w=1u w=2u}}] $hand_sizes
} -returnCodes error -result "schematic: role main_sink has w 2.0 at XMsink1 but 1.0 at XMsink2"

test schematic-mixed-second {the second of two sink devices widened fails} -body {
    schematic::check [planted_lines mixed_second {{XMsink2 w=1u w=2u}}] $hand_sizes
} -returnCodes error -result "schematic: role main_sink has w 1.0 at XMsink1 but 2.0 at XMsink2"

test schematic-count-over {one more unit stack fails the count} -body {
    schematic::check [planted_lines count_over {{xu6 m=40 m=41}}] $hand_sizes
} -result {{m1: count 240 in the sizes, 241 in the netlist} {cascode: count 480 in the sizes, 482 in the netlist}}

test schematic-count-under {one trim unit fewer fails the count} -body {
    schematic::check [planted count_under "xbit5\[31\] d5 iref vss vss trim_unit\n" ""] $hand_sizes
} -result {{trim_unit: count 126 in the sizes, 124 in the netlist}}

test schematic-role-missing {a role the sizes list but the netlist lacks fails} -body {
    set sizes $hand_sizes
    dict set sizes spare {nmos 1 1 1}
    schematic::check $netlist_path $sizes
} -result {{spare: not in the netlist}}

test schematic-role-extra {a role in the netlist that the sizes lack fails} -body {
    schematic::check $netlist_path [dict remove $hand_sizes logic_pmos]
} -result {{logic_pmos: not in the sizes}}

test schematic-no-role {a device with no role fails} -body {
    schematic::check [planted_lines no_role {{XMline0 XMline0 XMspare0}}] $hand_sizes
} -returnCodes error -result "schematic: no role for device XMspare0"

# dac bits, ports and ideal elements

test schematic-bits {dac bit k holds 2^k trim units with drains on dk} -body {
    set counts [schematic::trim_drains [schematic::read_netlist $netlist_path]]
    lsort -stride 2 $counts
} -result {d0 1 d1 2 d2 4 d3 8 d4 16 d5 32}

test schematic-bits-moved {a unit of bit 3 moved to d4 shows in the counts} -body {
    set path [planted_lines moved {{xbit3[0] " d3 " " d4 "}}]
    lsort -stride 2 [schematic::trim_drains [schematic::read_netlist $path]]
} -result {d0 1 d1 2 d2 4 d3 7 d4 17 d5 32}

test schematic-ports {the bank ports are the plan's, in order} -body {
    expr {[dict get [schematic::read_netlist $netlist_path] bank ports] eq $schematic::ports}
} -result 1

test schematic-ports-swapped {swapped outputs differ from the plan} -body {
    set path [planted swapped "sel\[0\] out_cold\n+ out_hot" "sel\[0\] out_hot\n+ out_cold"]
    expr {[dict get [schematic::read_netlist $path] bank ports] eq $schematic::ports}
} -result 0

test schematic-ideal {the bank and its cells hold no ideal element} -body {
    schematic::ideal [schematic::read_netlist $netlist_path] bank
} -result {}

test schematic-ideal-found {a resistor in the bank and a source in a cell are found} -body {
    schematic::ideal [schematic::read_netlist $cases/ideal.spice] bank
} -result {{bank: R1 line vss 1k} {driver: Vprobe out probe 0}}


# the nmos array: input diode, main sink and trim dac of the bank on their own

set array_path build/netlist/nmos_array.spice
set array_roles {input_diode main_sink trim_unit}

proc schematic::array_sizes {path} {
    return [schematic::group [schematic::flatten [schematic::read_netlist $path] nmos_array]]
}

proc array_check {path sizes} {
    return [schematic::compare [dict filter $sizes script {role values} {expr {$role in $::array_roles}}] \
        [schematic::array_sizes $path]]
}

test schematic-array-built {the nmos array netlist builds} -body {
    exec make -s $array_path 2>@1
    if {![file isfile $array_path] || [file size $array_path] == 0} {
        error "$array_path is missing or empty"
    }
} -result {}

test schematic-array-missing {a missing nmos array netlist fails} -body {
    array_check $work/none.spice $hand_sizes
} -returnCodes error -match glob -result "*no netlist at $work/none.spice*"

test schematic-array-no-subckt {a netlist without the nmos array subcircuit fails} -body {
    array_check $netlist_path $hand_sizes
} -returnCodes error -result "schematic: no subcircuit nmos_array"

test schematic-array-sizes {the nmos array has the sizes and counts the sizing script prints} -body {
    array_check $array_path [schematic::read_sizes [sizing_devices]]
} -result {}

# 200 and 168 units of two series devices, and 63 trim units of two devices
test schematic-array-hand-counts {the nmos array matches sizes counted by hand} -body {
    list [array_check $array_path $hand_sizes] [schematic::array_sizes $array_path]
} -result {{} {input_diode {nmos 1.0 6.5 400} main_sink {nmos 1.0 6.5 336} trim_unit {nmos 1.0 6.5 126}}}

test schematic-array-bits {dac bit k of the nmos array holds 2^k trim units with drains on dk} -body {
    lsort -stride 2 [schematic::trim_drains [schematic::read_netlist $array_path] nmos_array]
} -result {d0 1 d1 2 d2 4 d3 8 d4 16 d5 32}

test schematic-array-series {the diode and the sink are two devices in series through their own inner nodes} -body {
    set nodes {}
    foreach element [dict get [schematic::read_netlist $array_path] nmos_array elements] {
        if {[string match XM* [dict get $element name]]} {
            lappend nodes [dict get $element name] [dict get $element nodes]
        }
    }
    set nodes
} -result {XMdiode1 {iref iref diode_x vss} XMdiode2 {diode_x iref vss vss} XMsink1 {line iref sink_x vss} XMsink2 {sink_x iref vss vss}}

test schematic-array-ports {the nmos array ports are those of its symbol} -body {
    dict get [schematic::read_netlist $array_path] nmos_array ports
} -result {iref line d0 d1 d2 d3 d4 d5 vss}

test schematic-array-ideal {the nmos array and its cells hold no ideal element} -body {
    schematic::ideal [schematic::read_netlist $array_path] nmos_array
} -result {}

test schematic-array-count-over {one more sink unit fails the count} -body {
    array_check [planted_lines array_count_over {{XMsink2 m=168 m=169}} $array_path] $hand_sizes
} -result {{main_sink: count 336 in the sizes, 337 in the netlist}}

test schematic-array-count-under {one unit fewer in both diode devices fails the count} -body {
    array_check [planted_lines array_count_under {{XMdiode1 m=200 m=199} {XMdiode2 m=200 m=199}} $array_path] $hand_sizes
} -result {{input_diode: count 400 in the sizes, 398 in the netlist}}

test schematic-array-trim-missing {one trim unit fewer fails the count and the bit} -body {
    set path [planted_lines array_trim_missing {{xbit5[31] xbit5[31] {*}}} $array_path]
    list [array_check $path $hand_sizes] [dict get [schematic::trim_drains [schematic::read_netlist $path] nmos_array] d5]
} -result {{{trim_unit: count 126 in the sizes, 124 in the netlist}} 31}

test schematic-array-length {a longer sink fails the comparison} -body {
    array_check [planted_lines array_length {{XMsink1 l=6.5u l=6.6u} {XMsink2 l=6.5u l=6.6u}} $array_path] $hand_sizes
} -result {{main_sink: l 6.5 in the sizes, 6.6 in the netlist}}

cleanupTests
