package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
set magicrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
if {![info exists env(PYTHON_EXE)]} {
    set env(PYTHON_EXE) /opt/eda/bin/python3
}

source lib/bank.tcl
source lib/inverter.tcl
source sizing/sizes.tcl

# one folder for each run, because two runs can share the work tree
namespace eval bank_test {
    variable work build/tests/bank.[pid]
    file delete -force $work
}

proc bank_test::near {value expected} {
    return [expr {abs($value - $expected) < 1e-6}]
}

# every number of two nested lists within 1 nm, words equal
proc bank_test::same_numbers {found expected} {
    if {[llength $found] != [llength $expected]} {
        return 0
    }
    foreach a $found b $expected {
        if {[string is double -strict $a] && [string is double -strict $b]} {
            if {![near $a $b]} {
                return 0
            }
        } elseif {[llength $a] > 1 || [llength $b] > 1} {
            if {![same_numbers $a $b]} {
                return 0
            }
        } elseif {$a ne $b} {
            return 0
        }
    }
    return 1
}

proc bank_test::plan_of {parameters} {
    return [prim::mirror_array_plan [prim::mirror_array_check $parameters]]
}

# the result lines of a batch Magic run
proc bank_test::magic_results {name lines} {
    variable work
    set folder [file normalize $work]
    file mkdir $folder
    write_file $folder/$name.tcl [join [concat [list "crashbackups stop"] $lines [list "quit -noprompt"]] \n]\n
    set log [exec magic -dnull -noconsole -rcfile $::magicrc $folder/$name.tcl < /dev/null 2>@1]
    set results {}
    foreach {line result} [regexp -all -inline -line {^result (.*)$} $log] {
        lappend results $result
    }
    if {![llength $results]} {
        error "no result in the Magic log of $name:\n$log"
    }
    return $results
}

# the steps of layout/bank.tcl up to the placement, run from the work tree,
# with the placement and the two logic cells as drawn
proc bank_test::placement {} {
    variable placement
    if {[info exists placement]} {
        return $placement
    }
    set lines {}
    foreach line [split [read_file layout/bank.tcl] \n] {
        lappend lines $line
        if {[regexp {^set placed } $line]} {
            break
        }
    }
    if {![regexp {^set placed } [lindex $lines end]]} {
        error "layout/bank.tcl sets no placement"
    }
    lappend lines {puts "result [list $placed $driver $switch]"}
    lassign [magic_results place $lines] result
    lassign $result placed driver switch
    set placement [dict create placed $placed driver $driver switch $switch]
    return $placement
}

# the row as prim::bank_place lays it out
proc bank_test::groups {driver switch driver_x switch_x} {
    set drivers {}
    for {set unit 1} {$unit <= [dict get $::sizes units]} {incr unit} {
        lappend drivers [list cold$unit bank_driver $driver] [list hot$unit bank_driver $driver]
    }
    set switches {}
    for {set bit 0} {$bit < [dict get $::sizes trim_bits]} {incr bit} {
        lappend switches [list switch$bit bank_switch $switch]
    }
    return [list [list $driver_x $drivers] [list $switch_x $switches]]
}

proc bank_test::segments_of {placed layer net} {
    set found {}
    foreach segment [dict get $placed segments] {
        if {[lindex $segment 0] eq $layer && [lindex $segment 1] eq $net} {
            lappend found [lrange $segment 2 end]
        }
    }
    return $found
}

proc bank_test::channel_nets {} {
    set nets {}
    foreach prefix {ga gb} {
        for {set unit 1} {$unit <= 6} {incr unit} {
            lappend nets $prefix$unit
        }
    }
    lappend nets line vss d0 d1 d2 d3 d4 d5
    return $nets
}

proc bank_test::row_ports {} {
    set ports [list iref]
    foreach name {trim sel} {
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend ports $name\[$bit\]
        }
    }
    return $ports
}

proc bank_test::inner_nets {} {
    set nets [list line d0 d1 d2 d3 d4 d5]
    foreach prefix {ga gb x} {
        for {set unit 1} {$unit <= 6} {incr unit} {
            lappend nets $prefix$unit
        }
    }
    lappend nets xr
    return $nets
}

# bank_clear

test bank_clear-1 {two nets exactly the space apart in x pass in either order} -body {
    set left {m4 a 0 0 1 1}
    set right {m4 b 1.3 0 2.3 1}
    list [prim::bank_clear [list $left $right] 0.3] [prim::bank_clear [list $right $left] 0.3]
} -result {1 1}

test bank_clear-2 {two nets 0.01 um closer in x fail in either order} -body {
    set left {m4 a 0 0 1 1}
    set right {m4 b 1.29 0 2.29 1}
    list [prim::bank_clear [list $left $right] 0.3] [prim::bank_clear [list $right $left] 0.3]
} -result {0 0}

test bank_clear-3 {two nets exactly the space apart in y pass in either order} -body {
    set lower {m5 a 0 0 1 1}
    set upper {m5 b 0 1.3 1 2.3}
    list [prim::bank_clear [list $lower $upper] 0.3] [prim::bank_clear [list $upper $lower] 0.3]
} -result {1 1}

test bank_clear-4 {two nets 0.01 um closer in y fail in either order} -body {
    set lower {m5 a 0 0 1 1}
    set upper {m5 b 0 1.29 1 2.29}
    list [prim::bank_clear [list $lower $upper] 0.3] [prim::bank_clear [list $upper $lower] 0.3]
} -result {0 0}

test bank_clear-5 {overlapping shapes of one net pass} -body {
    prim::bank_clear {{m4 a 0 0 1 1} {m4 a 0.5 0.5 1.5 1.5}} 0.3
} -result 1

test bank_clear-6 {shapes of two nets on different layers never clash} -body {
    set lower {m4 a 0 0 1 1}
    set upper {m5 b 0 0 1 1}
    list [prim::bank_clear [list $lower $upper] 0.3] [prim::bank_clear [list $upper $lower] 0.3]
} -result {1 1}

test bank_clear-7 {an empty list passes} -body {
    prim::bank_clear {} 0.3
} -result 1

test bank_clear-8 {a clash between the first and the last of three shapes is found} -body {
    prim::bank_clear {{m4 a 0 0 1 1} {m5 b 0 0 1 1} {m4 c 1.29 0 2.29 1}} 0.3
} -result 0

# edges on the 10 nm grid from 0 to 400 um, the width of the bank, counting in x
# and y the pairs at the space that fail and the pairs 0.01 um closer that pass
test bank_clear-9 {pairs exactly the space apart pass wherever they lie} -body {
    set exact {x 0 y 0}
    set closer {x 0 y 0}
    for {set step 0} {$step < 40000} {incr step} {
        set edge [format %.2f [expr {$step * 0.01}]]
        set far [format %.2f [expr {$step * 0.01 + 0.3}]]
        set close [format %.2f [expr {$step * 0.01 + 0.29}]]
        foreach {kind other} [list exact $far closer $close] {
            set pairs [dict create \
                x [list [list m4 a [expr {$edge - 1}] 0 $edge 1] [list m4 b $other 0 [expr {$other + 1}] 1]] \
                y [list [list m4 a 0 [expr {$edge - 1}] 1 $edge] [list m4 b 0 $other 1 [expr {$other + 1}]]]]
            dict for {axis pair} $pairs {
                set clear [prim::bank_clear $pair 0.3]
                if {($kind eq "exact" && !$clear) || ($kind eq "closer" && $clear)} {
                    dict incr $kind $axis
                }
            }
        }
    }
    list exact $exact closer $closer
} -result {exact {x 0 y 0} closer {x 0 y 0}}

test bank_clear-10 {a segment with too few fields beside another net fails} -body {
    prim::bank_clear {{m4 a 0 0 1} {m4 b 0.5 0 1.5 1}} 0.3
} -returnCodes error -match glob -result *

test bank_clear-11 {a segment with too few fields away from the other nets fails} -body {
    prim::bank_clear {{m4 a 0 0 1} {m4 b 5 0 6 1}} 0.3
} -returnCodes error -match glob -result *

test bank_clear-12 {a coordinate that is no number beside another net fails} -body {
    prim::bank_clear {{m4 a 0 0 1 one} {m4 b 0.5 0 1.5 1}} 0.3
} -returnCodes error -match glob -result *

test bank_clear-13 {a coordinate that is no number away from the other nets fails} -body {
    prim::bank_clear {{m4 a 0 0 1 one} {m4 b 5 0 6 1}} 0.3
} -returnCodes error -match glob -result *

# bank_wires on the drawn arrays and logic cells

# the pins of the row come from the draw procs, which need Magic, but bank_wires
# itself runs in plain tclsh
test bank_wires-1 {bank_wires in plain tclsh gives the wires of the Magic placement} -body {
    set drawn [bank_test::placement]
    set placed [dict get $drawn placed]
    lassign [dict get $placed row] row_x row_right row_bottom
    lassign [dict get $placed places] driver_x switch_x
    set plan [prim::bank_wires $sizes [dict get $placed exits] [dict get $placed track_y] \
        [bank_test::groups [dict get $drawn driver] [dict get $drawn switch] $driver_x $switch_x] $row_bottom \
        [dict get $placed mirror_x] [dict get $placed mirror]]
    set misses {}
    dict for {key value} $plan {
        if {![bank_test::same_numbers $value [dict get $placed $key]]} {
            lappend misses $key
        }
    }
    list [lsort [dict keys $plan]] $misses
} -result {{exits port_places port_y segments track_y vias} {}}

test bank_wires-2 {every net of the channel has exactly one Metal5 track} -body {
    set placed [dict get [bank_test::placement] placed]
    set counts {}
    foreach segment [dict get $placed segments] {
        if {[lindex $segment 0] eq "m5"} {
            dict incr counts [lindex $segment 1]
        }
    }
    set misses {}
    foreach net [bank_test::channel_nets] {
        if {![dict exists $counts $net] || [dict get $counts $net] != 1} {
            lappend misses $net
        }
    }
    foreach net [dict keys $counts] {
        if {$net ni [bank_test::channel_nets]} {
            lappend misses $net
        }
    }
    list [expr {[dict keys [dict get $placed track_y]] eq [bank_test::channel_nets]}] $misses
} -result {1 {}}

test bank_wires-3 {every track lies between the arrays and the row, at least the space from each} -body {
    set placed [dict get [bank_test::placement] placed]
    set space [dict get [prim::bank_rules] space]
    set arrays [expr {min([lindex [dict get $placed units box] 1], [lindex [dict get $placed mirror box] 1])}]
    set row_top [lindex [dict get $placed row] 3]
    set misses {}
    foreach net [bank_test::channel_nets] {
        foreach track [bank_test::segments_of $placed m5 $net] {
            lassign $track llx lly urx ury
            if {$ury > $arrays - $space + 1e-9 || $lly < $row_top + $space - 1e-9} {
                lappend misses [list $net $lly $ury]
            }
        }
    }
    set misses
} -result {}

# Two Metal5 bars of 2.0 um, each 0.6 um below the 1.0 um ring, and an exit of
# 1.0 um put the bottom of the unit array at -7.2 um. The first track centre lies
# 1.8 + 0.3 um lower and the 20th 19 x 1.2 um below it. The row top is 20 x 1.2 +
# 2.0 um below -9.0 um, the row bottom one driver height (13.64 um) lower, and
# the port line 3.0 um below that. The drivers start at 10.0 um, 12 of 5.89 um;
# the 6 switches of 10.47 um start under the nmos array, whose ring begins at
# 288.0 + 1.0 + 6.0 = 295.0 um, at the first clear place in steps of 0.2 um.
test bank_wires-4 {the channel and the row against a hand calculation} -body {
    set placed [dict get [bank_test::placement] placed]
    set track_y [dict get $placed track_y]
    lassign [dict get $placed places] driver_x switch_x
    set steps [expr {($switch_x - 295.0) / 0.2}]
    set found [list [lindex [dict get $placed units box] 1] [dict get $track_y ga1] [dict get $track_y d5] \
        {*}[dict get $placed row] [dict get $placed port_y]]
    set expected [list -7.2 -9.3 -32.1 10.0 [expr {$switch_x + 6 * 10.47}] -48.64 -35.0 -51.64]
    list [bank_test::same_numbers $found $expected] $driver_x \
        [expr {abs($steps - round($steps)) < 1e-6 && $steps >= 0 && $steps < 400}]
} -result {1 10.0 1}

test bank_wires-5 {every port below the row ends at one port line below the row} -body {
    set placed [dict get [bank_test::placement] placed]
    set port_y [dict get $placed port_y]
    set row_bottom [lindex [dict get $placed row] 2]
    set misses {}
    foreach net [bank_test::row_ports] {
        set wires [bank_test::segments_of $placed m4 $net]
        if {[llength $wires] != 1 || ![bank_test::near [lindex $wires 0 1] $port_y]} {
            lappend misses [list $net $wires]
        }
    }
    list [lsort [dict keys [dict get $placed port_places]]] [lsort [bank_test::row_ports]] \
        [expr {$port_y < $row_bottom}] $misses
} -result [list [lsort [bank_test::row_ports]] [lsort [bank_test::row_ports]] 1 {}]

test bank_wires-6 {each group of the row takes the first place from the left whose wires clear} -body {
    set drawn [bank_test::placement]
    set placed [dict get $drawn placed]
    set rules [prim::bank_rules]
    lassign [dict get $placed row] row_x row_right row_bottom
    lassign [dict get $placed places] driver_x switch_x
    set step [dict get $rules row_step]
    set space [dict get $rules space]
    set clear [prim::bank_clear [dict get $placed segments] $space]
    set firsts {}
    # the switches were placed with the drivers at the row start, the drivers after them
    foreach group {switch driver} start [list 295.0 [dict get $rules row_start]] {
        if {abs([set ${group}_x] - $start) < 1e-6} {
            lappend firsts 1
            continue
        }
        set trial_driver [expr {$group eq "driver" ? $driver_x - $step : [dict get $rules row_start]}]
        set trial_switch [expr {$group eq "switch" ? $switch_x - $step : $switch_x}]
        set plan [prim::bank_wires $sizes [dict get $placed exits] [dict get $placed track_y] \
            [bank_test::groups [dict get $drawn driver] [dict get $drawn switch] $trial_driver $trial_switch] \
            $row_bottom [dict get $placed mirror_x] [dict get $placed mirror]]
        lappend firsts [expr {![prim::bank_clear [dict get $plan segments] $space]}]
    }
    list $clear {*}$firsts
} -result {1 1 1}

# bank_place refusals, on cells built by hand

proc bank_test::refusals {} {
    variable refusals
    if {[info exists refusals]} {
        return $refusals
    }
    set driver {width 5.89 height 13.64 pins {}}
    set switch {width 10.47 height 13.64 pins {}}
    set cases [dict create \
        lower [list $driver [dict replace $switch height 13.63]] \
        higher [list $driver [dict replace $switch height 13.65]] \
        no_height [list [dict remove $driver height] $switch] \
        garbled_height [list $driver [dict replace $switch height tall]]]
    set lines [list "drc off" \
        "source [file normalize lib/bank.tcl]" "source [file normalize sizing/sizes.tcl]" \
        "load bank_units" "load bank_mirror" "load bank" \
        {set units {plan {spines {}} box {-1.0 -7.2 289.0 340.72}}} \
        {set mirror {plan {spines {}} box {-1.0 -2.0 106.4 284.6}}}]
    dict for {name cells} $cases {
        lassign $cells driver switch
        lappend lines [list set driver $driver] [list set switch $switch] \
            {set code [catch {prim::bank_place $sizes $units $mirror $driver $switch} message]} \
            "puts \"result \[list $name \$code \$message\]\""
    }
    set refusals {}
    foreach result [magic_results refusals $lines] {
        lassign $result name code message
        dict set refusals $name [list $code $message]
    }
    return $refusals
}

test bank_place-1 {a switch 0.01 um lower than the driver is refused} -body {
    dict get [bank_test::refusals] lower
} -result {1 {bank: the trim switch is 13.63 um high and the driver 13.64 um}}

test bank_place-2 {a switch 0.01 um higher than the driver is refused} -body {
    dict get [bank_test::refusals] higher
} -result {1 {bank: the trim switch is 13.65 um high and the driver 13.64 um}}

test bank_place-3 {a driver without a height is refused} -body {
    lassign [dict get [bank_test::refusals] no_height] code message
    list $code [string match *height* $message]
} -result {1 1}

test bank_place-4 {a switch height that is no number is refused} -body {
    lindex [dict get [bank_test::refusals] garbled_height] 0
} -result 1

# built bank

# facts of a built GDS, read by KLayout: outline, the extent of the ring
# diffusions, and every label with its cell, whether it lies on metal drawn
# in that cell and whether a pin shape there carries it
set bank_test::facts_script {
import sys

import klayout.db as db

METALS = {8: "metal1", 10: "metal2", 30: "metal3", 50: "metal4", 67: "metal5", 126: "topmetal1", 134: "topmetal2"}

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
dbu = layout.dbu


def um(value):
    return f"{value * dbu:.3f}"


def box_line(name, box):
    print(name, um(box.left), um(box.bottom), um(box.right), um(box.top))


def holds(cell, layer, datatype, point):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return 0
    region = db.Region(cell.shapes(index)).merged()
    return int(any(polygon.inside(point) for polygon in region.each()))


box_line("outline", top.bbox())
activ = layout.find_layer(1, 0)
if activ is None:
    sys.exit(f"bank facts: {sys.argv[1]} has no Activ layer")
box_line("activ", db.Region(top.begin_shapes_rec(activ)).bbox())

for cell in layout.each_cell():
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            metal = METALS.get(info.layer, "-")
            on_metal = holds(cell, info.layer, 0, point) if info.layer in METALS else 0
            pin = holds(cell, info.layer, 2, point) if info.layer in METALS else 0
            print("label", shape.text.string, cell.name, metal, on_metal, pin)
}

proc bank_test::facts {path} {
    variable work
    variable facts_script
    set folder [file normalize $work]
    file mkdir $folder
    write_file $folder/facts.py $facts_script
    set output [exec $::env(PYTHON_EXE) $folder/facts.py [file normalize $path] 2>@1]
    set facts [dict create labels {}]
    foreach line [split $output \n] {
        switch [lindex $line 0] {
            outline - activ {
                dict set facts [lindex $line 0] [lrange $line 1 end]
            }
            label {
                dict lappend facts labels [lrange $line 1 end]
            }
        }
    }
    if {![dict exists $facts outline] || ![dict exists $facts activ]} {
        error "no outline read from $path:\n$output"
    }
    return $facts
}

# every label of a name, as {cell metal on_metal pin}
proc bank_test::labels_named {facts name} {
    set found {}
    foreach label [dict get $facts labels] {
        if {[lindex $label 0] eq $name} {
            lappend found [lrange $label 1 end]
        }
    }
    return $found
}

proc bank_test::netlist_ports {path} {
    set text [regsub -all {\n\+} [read_file $path] " "]
    if {![regexp -line {^\.subckt\s+bank\s+(.*)$} $text -> ports]} {
        error "no bank subcircuit in $path"
    }
    return [regexp -all -inline {\S+} $ports]
}

# exit code and stdout of check/rings.py
proc bank_test::rings {args} {
    set code [catch {exec $::env(PYTHON_EXE) check/rings.py {*}$args 2>@1} output options]
    if {!$code} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind process status
    if {$kind ne "CHILDSTATUS"} {
        error $output
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

test bank_gds-1 {the bank and its schematic netlist build} -body {
    set targets {build/gds/bank.gds build/netlist/bank.spice}
    exec make -s {*}$targets 2>@1
    foreach path $targets {
        if {![file isfile $path] || [file size $path] == 0} {
            error "$path is missing or empty"
        }
    }
} -result {}

test bank_gds-2 {the schematic netlist has the 17 ports of the symbol} -body {
    join [bank_test::netlist_ports build/netlist/bank.spice]
} -result {vdd vss iref trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] sel[5] sel[4] sel[3] sel[2] sel[1] sel[0] out_cold out_hot}

test bank_gds-3 {every port has exactly one label, a pin on metal of the top cell} -body {
    set facts [bank_test::facts build/gds/bank.gds]
    set ports [bank_test::netlist_ports build/netlist/bank.spice]
    set misses {}
    foreach port $ports {
        set found [bank_test::labels_named $facts $port]
        if {[llength $found] != 1 || [lindex $found 0 0] ne "bank" || [lindex $found 0 1] eq "-" \
            || [lrange [lindex $found 0] 2 3] ne {1 1}} {
            lappend misses [list $port $found]
        }
    }
    list [llength $ports] $misses
} -result {17 {}}

test bank_gds-4 {every inner net has exactly one plain label on metal of the top cell} -body {
    set facts [bank_test::facts build/gds/bank.gds]
    set inner [bank_test::inner_nets]
    set misses {}
    foreach net $inner {
        set found [bank_test::labels_named $facts $net]
        if {[llength $found] != 1 || [lindex $found 0 0] ne "bank" || [lindex $found 0 1] eq "-" \
            || [lrange [lindex $found 0] 2 3] ne {1 0}} {
            lappend misses [list $net $found]
        }
    }
    list [llength $inner] $misses
} -result {26 {}}

test bank_gds-5 {the GDS carries no label beyond the ports and the inner nets} -body {
    set facts [bank_test::facts build/gds/bank.gds]
    set known [concat [bank_test::netlist_ports build/netlist/bank.spice] [bank_test::inner_nets]]
    set others {}
    foreach label [dict get $facts labels] {
        if {[lindex $label 0] ni $known} {
            lappend others $label
        }
    }
    list [llength [dict get $facts labels]] $others
} -result {43 {}}

# the port numbers that LVS matches to the symbol's pin order
test bank_gds-6 {the ports of the saved top cell are numbered in the order of the symbol} -body {
    set numbers {}
    set name ""
    foreach line [split [read_file build/mag/bank.mag] \n] {
        if {[regexp {^[rf]?label .* (\S+)$} $line -> label]} {
            set name $label
        } elseif {[regexp {^port (\d+) } $line -> number]} {
            dict set numbers $number $name
        }
    }
    set order {}
    foreach number [lsort -integer [dict keys $numbers]] {
        lappend order [dict get $numbers $number]
    }
    expr {$order eq [bank_test::netlist_ports build/netlist/bank.spice]}
} -result 1

# 6 x 40 + 4 stacks on 14 x 18 with 8 spares and a ring of 16 x 20 - 14 x 18 = 68,
# and 200 + 168 + 63 cells on 15 x 29 with 4 spares and a ring of 17 x 31 - 15 x 29 = 92;
# 244 stacks of 6 gates and 431 series cells of 2
test bank_gds-7 {the bank holds both arrays with full dummy rings and both guard rings} -body {
    bank_test::rings --arrays 2 --rings 2 --netlist build/netlist/bank.spice build/gds/bank.gds
} -result {0 {bank pass: 2 mirror arrays (675 active, 172 dummy cells) with full dummy rings on pitch, 2326 active gates as in the schematic, 2 closed guard rings}}

# the rings stand 0.5 um clear of 20 columns of 14.4 um and 31 of 3.4 um and are
# 0.5 um wide, with 6.0 um between them: 288.0 + 105.4 + 6.0 + 4 x 1.0 = 403.4 um.
# The full outline is wider, because the n-well and pSD reach past the ring diffusions.
test bank_gds-8 {the ring outline against the array plans and the bank rules} -body {
    set array_rules [prim::mirror_array_rules]
    set ring [expr {[dict get $array_rules ring_clear] + [dict get $array_rules ring_width]}]
    set units [dict get [bank_test::plan_of [prim::bank_unit_array $sizes]] width]
    set mirror [dict get [bank_test::plan_of [prim::bank_nmos_array $sizes]] width]
    set expected [expr {$ring + $units + $ring + [dict get [prim::bank_rules] mirror_gap] + $ring + $mirror + $ring}]
    set facts [bank_test::facts build/gds/bank.gds]
    lassign [dict get $facts activ] llx lly urx ury
    set width [expr {$urx - $llx}]
    list [format %.2f $expected] [expr {abs($width - $expected) < 0.01}] [expr {abs($llx + $ring) < 0.01}] $width
} -match glob -result {403.40 1 1 *}

test bank_gds-9 {the facts of a missing GDS fail} -body {
    bank_test::facts $bank_test::work/none.gds
} -returnCodes error -match glob -result "*none.gds*"

test bank_gds-10 {the facts of a file that is no GDS fail} -body {
    write_file $bank_test::work/garbled.gds "not a stream file\n"
    bank_test::facts $bank_test::work/garbled.gds
} -returnCodes error -match glob -result "*unknown format*"

# the folder stays for a look after a failure
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $bank_test::work
}

cleanupTests
