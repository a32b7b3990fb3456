package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
set magicrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
if {![info exists env(PYTHON_EXE)]} {
    set env(PYTHON_EXE) /opt/eda/bin/python3
}

source lib/inverter.tcl
source sizing/sizes.tcl
set logic_cells {driver inverter trim_switch}

# one folder for each run, because two runs can share the work tree
set logic_work build/tests/inverter.[pid]
file delete -force $logic_work

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-6}]
}

# every number of two nested lists within 1 nm, words equal
proc same_numbers {found expected} {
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

# the dict that prim::inverter_draw returns in a batch Magic run
proc drawn {parameters} {
    global logic_work magicrc
    set folder [file normalize $logic_work/drawn]
    file mkdir $folder
    write_file $folder/draw.tcl [join [list \
        "crashbackups stop" "drc off" \
        "source [file normalize lib/inverter.tcl]" \
        "load scratch_inverter" \
        "puts \"result \[prim::inverter_draw [list $parameters]\]\"" \
        "quit -noprompt"] \n]\n
    set log [exec magic -dnull -noconsole -rcfile $magicrc $folder/draw.tcl < /dev/null 2>@1]
    if {![regexp -line {^result (.*)$} $log -> result]} {
        error "no result in the Magic log:\n$log"
    }
    return $result
}

# facts of a built GDS, read by KLayout: outline, labelled metal, upper
# metal, islands and tap holes
set facts_script {
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
dbu = layout.dbu


def um(value):
    return f"{value * dbu:.3f}"


def region(layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def labels(layer):
    index = layout.find_layer(layer, 25)
    if index is None:
        return []
    return [(shape.text.string, shape.text.trans.disp) for shape in top.shapes(index).each() if shape.is_text()]


box = top.bbox()
print("outline", um(box.left), um(box.bottom), um(box.right), um(box.top))

metal2 = region(10)
rail = int(round(1.0 / dbu))
for name, point in labels(10):
    edges = []
    for edge, band in (("bottom", db.Box(box.left, box.bottom, box.right, box.bottom + rail)),
                       ("top", db.Box(box.left, box.top - rail, box.right, box.top))):
        if band.contains(point) and (db.Region(band) - metal2).is_empty():
            edges.append(edge)
    print("rail", name, " ".join(edges) or "none")

metal3 = region(30)
texts = labels(30)
for polygon in metal3.each():
    shape = polygon.bbox()
    names = sorted(name for name, point in texts if polygon.inside(point))
    print("metal3", int(polygon.is_box()), um(shape.left), um(shape.bottom), um(shape.right), um(shape.top),
          " ".join(names) or "-")
for name, point in texts:
    if not any(polygon.inside(point) for polygon in metal3.each()):
        print("loose", name)

upper = sum(region(layer).count() for layer in (49, 50, 66, 67, 125, 126, 133, 134))
print("upper", upper)

activ = region(1)
gates = activ & region(5)
for polygon in activ.interacting(gates).each():
    shape = polygon.bbox()
    print("island", um((shape.bottom + shape.top) / 2))
print("holes", sum(polygon.holes() for polygon in activ.each()))
}

proc facts {cell} {
    global logic_work
    set folder [file normalize $logic_work]
    file mkdir $folder
    write_file $folder/facts.py $::facts_script
    set result {}
    foreach line [split [exec $::env(PYTHON_EXE) $folder/facts.py [file normalize build/gds/$cell.gds] 2>@1] \n] {
        if {[regexp {^(outline|rail|metal3|loose|upper|island|holes) } $line]} {
            lappend result $line
        }
    }
    if {![llength $result]} {
        error "no facts read from build/gds/$cell.gds"
    }
    return $result
}

# the parameters that layout/CELL.tcl draws, and the row height of the drivers
proc cell_parameters {cell} {
    set row [dict get [prim::inverter_extent [prim::inverter_parameters [dict get $::sizes driver]]] height]
    switch $cell {
        driver {return [prim::inverter_check [prim::inverter_parameters [dict get $::sizes driver]]]}
        inverter {return [prim::inverter_check [dict merge [prim::inverter_parameters [dict get $::sizes logic]] \
            [list height $row]]]}
    }
    error "no parameters for $cell"
}

# generator in plain tclsh

test inverter_sourcing-1 {the generator sources from another folder without Magic} -body {
    set script "cd /\n"
    append script "source [file normalize lib/inverter.tcl]\n"
    append script "puts \[prim::inverter_extent {}\]\n"
    exec tclsh << $script
} -result "width 3.45 height 5.64"

# inverter_check

test inverter_check-1 {defaults are accepted, with the least height filled in} -body {
    prim::inverter_check {}
} -result {nmos_w 1 pmos_w 2 l 0.13 nmos_fingers 1 pmos_fingers 1 height 5.64 pins 1 labels 1}

test inverter_check-2 {an unknown parameter is refused} -body {
    prim::inverter_check {w 1}
} -returnCodes error -result "inverter: unknown parameter 'w'"

test inverter_check-3 {l of 0.13 um is accepted} -body {
    dict get [prim::inverter_check {l 0.13}] l
} -result 0.13

test inverter_check-4 {l of 0.12 um is below the minimum} -body {
    prim::inverter_check {l 0.12}
} -returnCodes error -result "inverter: l = 0.12 is below the minimum gate length of 0.13 um (Gat.a)"

test inverter_check-5 {l of 10 um is accepted} -body {
    dict get [prim::inverter_check {l 10}] l
} -result 10

test inverter_check-6 {l of 10.01 um is above the model range} -body {
    prim::inverter_check {l 10.01}
} -returnCodes error -result "inverter: l = 10.01 is above 10 um, the length range of the lv models"

test inverter_check-7 {an l off the 10 nm grid is refused} -body {
    prim::inverter_check {l 0.135}
} -returnCodes error -result "inverter: l = 0.135 is not a multiple of 0.01 um"

test inverter_check-8 {widths of 0.30 um are accepted} -body {
    set checked [prim::inverter_check {nmos_w 0.30 pmos_w 0.30}]
    list [dict get $checked nmos_w] [dict get $checked pmos_w]
} -result {0.30 0.30}

test inverter_check-9 {an nmos_w of 0.29 um is below one contact} -body {
    prim::inverter_check {nmos_w 0.29}
} -returnCodes error -result "inverter: nmos_w = 0.29 is below 0.30 um, one contact with its diffusion enclosure (Cnt.a with Cnt.c)"

test inverter_check-10 {a pmos_w of 0.29 um is below one contact} -body {
    prim::inverter_check {pmos_w 0.29}
} -returnCodes error -match glob -result "inverter: pmos_w = 0.29 is below 0.30 um*"

test inverter_check-11 {widths of 10 um are accepted} -body {
    set checked [prim::inverter_check {nmos_w 10 pmos_w 10}]
    list [dict get $checked nmos_w] [dict get $checked pmos_w]
} -result {10 10}

test inverter_check-12 {an nmos_w of 10.01 um is above the model range} -body {
    prim::inverter_check {nmos_w 10.01}
} -returnCodes error -result "inverter: nmos_w = 10.01 is above 10 um, the finger width range of the lv models"

test inverter_check-13 {a pmos_w of 10.01 um is above the model range} -body {
    prim::inverter_check {pmos_w 10.01}
} -returnCodes error -result "inverter: pmos_w = 10.01 is above 10 um, the finger width range of the lv models"

test inverter_check-14 {an off-grid width is refused} -body {
    prim::inverter_check {pmos_w 2.005}
} -returnCodes error -result "inverter: pmos_w = 2.005 is not a multiple of 0.01 um"

test inverter_check-15 {a width that is no number is refused} -body {
    prim::inverter_check {nmos_w one}
} -returnCodes error -result "inverter: nmos_w must be a positive number in um, not 'one'"

test inverter_check-16 {a zero width is refused} -body {
    prim::inverter_check {pmos_w 0}
} -returnCodes error -result "inverter: pmos_w must be a positive number in um, not '0'"

test inverter_check-17 {a negative l is refused} -body {
    prim::inverter_check {l -0.13}
} -returnCodes error -result "inverter: l must be a positive number in um, not '-0.13'"

test inverter_check-18 {one finger of each is accepted} -body {
    set checked [prim::inverter_check {nmos_fingers 1 pmos_fingers 1}]
    list [dict get $checked nmos_fingers] [dict get $checked pmos_fingers]
} -result {1 1}

test inverter_check-19 {no nmos finger is refused} -body {
    prim::inverter_check {nmos_fingers 0}
} -returnCodes error -result "inverter: nmos_fingers must be an integer of at least 1, not '0'"

test inverter_check-20 {no pmos finger is refused} -body {
    prim::inverter_check {pmos_fingers 0}
} -returnCodes error -result "inverter: pmos_fingers must be an integer of at least 1, not '0'"

test inverter_check-21 {a finger count that is no integer is refused} -body {
    prim::inverter_check {pmos_fingers 2.0}
} -returnCodes error -result "inverter: pmos_fingers must be an integer of at least 1, not '2.0'"

test inverter_check-22 {labels 0 is accepted} -body {
    dict get [prim::inverter_check {labels 0}] labels
} -result 0

test inverter_check-23 {labels other than 0 or 1 are refused} -body {
    prim::inverter_check {labels yes}
} -returnCodes error -result "inverter: labels must be 0 or 1, not 'yes'"

# least height 2 x (rail 1.00 + gap 0.22 + pad 0.38 + gap 0.22) + the taller island
test inverter_check-24 {a height equal to the least is accepted} -body {
    dict get [prim::inverter_check {height 5.64}] height
} -result 5.64

test inverter_check-25 {a height 10 nm below the least is refused} -body {
    prim::inverter_check {height 5.63}
} -returnCodes error -result "inverter: height = 5.63 is below 5.640 um, the least that the islands need"

test inverter_check-26 {the least height follows the taller island in either order} -body {
    list [dict get [prim::inverter_check {nmos_w 3 pmos_w 1}] height] \
        [dict get [prim::inverter_check {nmos_w 1 pmos_w 3}] height]
} -result {6.64 6.64}

test inverter_check-27 {a height that is no number is refused} -body {
    prim::inverter_check {height tall}
} -returnCodes error -result "inverter: height must be 0 or a positive number in um, not 'tall'"

test inverter_check-28 {a negative height is refused} -body {
    prim::inverter_check {height -6}
} -returnCodes error -result "inverter: height must be 0 or a positive number in um, not '-6'"

test inverter_check-29 {an off-grid height is refused} -body {
    prim::inverter_check {height 6.005}
} -returnCodes error -result "inverter: height = 6.005 is not a multiple of 0.01 um"

# the far island edge lies (height + w) / 2 above the middle of the 0.50 um
# strip in the 1.00 um rail, so (height + w - 1.50) / 2 must stay within 20 um
test inverter_check-30 {an island edge 20 um from its tap is accepted} -body {
    dict get [prim::inverter_check {height 39.5}] height
} -result 39.5

test inverter_check-31 {an island edge 20.005 um from its tap is refused} -body {
    prim::inverter_check {height 39.51}
} -returnCodes error -result "inverter: height = 39.51 puts an island edge 20.005 um from its tap strip, more than 20 um (LU.a, LU.b)"

test inverter_check-32 {the latch-up limit follows the taller island in either order} -body {
    set results {}
    foreach widths {{nmos_w 3 pmos_w 1} {nmos_w 1 pmos_w 3}} {
        lappend results [dict get [prim::inverter_check [concat $widths {height 38.5}]] height]
        lappend results [catch {prim::inverter_check [concat $widths {height 38.51}]}]
    }
    set results
} -result {38.5 1 38.5 1}

# inverter_parameters

test inverter_parameters-1 {the driver sizes split into fingers of 10 um} -body {
    prim::inverter_parameters {nmos {w 20 l 0.13} pmos {w 40 l 0.13}}
} -result {nmos_w 10.0 nmos_fingers 2 pmos_w 10.0 pmos_fingers 4 l 0.13}

test inverter_parameters-2 {10 um stays one finger and 10.02 um takes two} -body {
    set split [prim::inverter_parameters {nmos {w 10 l 0.13} pmos {w 10.02 l 0.13}}]
    list [dict get $split nmos_fingers] [dict get $split pmos_fingers] [dict get $split pmos_w]
} -result {1 2 5.01}

test inverter_parameters-3 {unequal lengths are refused} -body {
    prim::inverter_parameters {nmos {w 1 l 0.13} pmos {w 2 l 0.5}}
} -returnCodes error -result "inverter: the nmos and pmos lengths differ (0.13 and 0.5 um), and one l is drawn"

test inverter_parameters-4 {a missing size is refused} -body {
    prim::inverter_parameters {nmos {w 1 l 0.13} pmos {w 2}}
} -returnCodes error -result "inverter: no pmos l in 'nmos {w 1 l 0.13} pmos {w 2}'"

test inverter_parameters-5 {a garbled size entry is refused} -body {
    prim::inverter_parameters {nmos}
} -returnCodes error -result "inverter: no nmos w in 'nmos'"

test inverter_parameters-6 {a width that is no number is refused} -body {
    prim::inverter_parameters {nmos {w wide l 0.13} pmos {w 2 l 0.13}}
} -returnCodes error -result "inverter: the nmos w must be a positive number in um, not 'wide'"

test inverter_parameters-7 {a split off the 10 nm grid is left to the check, which refuses it} -body {
    prim::inverter_check [prim::inverter_parameters {nmos {w 25 l 0.13} pmos {w 2 l 0.13}}]
} -returnCodes error -match glob -result "inverter: nmos_w = 8.333* is not a multiple of 0.01 um"

# inverter_steering_check

test steering_check-1 {the drawn switch gives two fingers of 5 um} -body {
    prim::inverter_steering_check [dict get $sizes switch] 13.64
} -result {finger 5.0 l 1}

# the line and d pins, 0.60 um tall, sit a quarter finger from the middle with 0.22 um between
test steering_check-2 {fingers of 1.64 um hold both pins} -body {
    dict get [prim::inverter_steering_check {type nmos w 3.28 l 1} 13.64] finger
} -result 1.64

test steering_check-3 {fingers of 1.63 um are refused} -body {
    prim::inverter_steering_check {type nmos w 3.26 l 1} 13.64
} -returnCodes error -result "steering pair: fingers of 1.63 um leave no room for the line and d pins, which need 1.640 um"

test steering_check-4 {fingers of 10 um fit the driver row} -body {
    dict get [prim::inverter_steering_check {type nmos w 20 l 1} 13.64] finger
} -result 10.0

test steering_check-5 {fingers of 10.01 um are above the model range} -body {
    prim::inverter_steering_check {type nmos w 20.02 l 1} 20
} -returnCodes error -result "steering pair: fingers of 10.01 um are above 10 um, the finger width range of the lv models"

test steering_check-6 {fingers of 10 um need a height of 13.64 um} -body {
    prim::inverter_steering_check {type nmos w 20 l 1} 13.63
} -returnCodes error -result "steering pair: fingers of 10.0 um need a height of 13.640 um, not 13.63"

test steering_check-7 {l of 0.13 and 10 um are accepted} -body {
    list [dict get [prim::inverter_steering_check {type nmos w 10 l 0.13} 13.64] l] \
        [dict get [prim::inverter_steering_check {type nmos w 10 l 10} 13.64] l]
} -result {0.13 10}

test steering_check-8 {l of 0.12 and 10.01 um are refused} -body {
    list [catch {prim::inverter_steering_check {type nmos w 10 l 0.12} 13.64} low] $low \
        [catch {prim::inverter_steering_check {type nmos w 10 l 10.01} 13.64}]
} -result {1 {steering pair: l = 0.12 is outside 0.13 to 10 um (Gat.a and the length range of the lv models)} 1}

test steering_check-9 {a pmos pair is refused} -body {
    prim::inverter_steering_check {type pmos w 10 l 1} 13.64
} -returnCodes error -result "steering pair: type must be nmos, not 'pmos'"

test steering_check-10 {a w that splits off the 10 nm grid is refused} -body {
    prim::inverter_steering_check {type nmos w 10.01 l 1} 13.64
} -returnCodes error -result "steering pair: finger width = 5.005 is not a multiple of 0.01 um"

test steering_check-11 {a garbled or missing size is refused} -body {
    list [catch {prim::inverter_steering_check {type nmos w ten l 1} 13.64} garbled] $garbled \
        [catch {prim::inverter_steering_check {type nmos w 10} 13.64} missing] $missing
} -result {1 {steering pair: w must be a positive number in um, not 'ten'} 1 {steering pair: no l in 'type nmos w 10'}}

# extent against the rule pitches: width is the left well space 0.31, each
# island of (fingers + 1) regions of 0.48 and its gates, twice 0.31 between
# the islands and 0.34 right of the pmos

test inverter_extent-1 {the default cell against the rule pitches} -body {
    set extent [prim::inverter_extent {}]
    set width [expr {0.31 + (2 * 0.48 + 0.13) + 2 * 0.31 + (2 * 0.48 + 0.13) + 0.34}]
    set height [expr {2 * (1.00 + 0.22 + 0.38 + 0.22) + 2}]
    list [near [dict get $extent width] $width] [near [dict get $extent height] $height] \
        [near $width 3.45] [near $height 5.64]
} -result {1 1 1 1}

test inverter_extent-2 {the driver against the rule pitches} -body {
    set extent [prim::inverter_extent [prim::inverter_parameters [dict get $sizes driver]]]
    set width [expr {0.31 + (3 * 0.48 + 2 * 0.13) + 2 * 0.31 + (5 * 0.48 + 4 * 0.13) + 0.34}]
    set height [expr {2 * (1.00 + 0.22 + 0.38 + 0.22) + 10}]
    list [near [dict get $extent width] $width] [near [dict get $extent height] $height] \
        [near $width 5.89] [near $height 13.64]
} -result {1 1 1 1}

test inverter_extent-3 {the extent refuses what the check refuses} -body {
    prim::inverter_extent {nmos_fingers 0}
} -returnCodes error -match glob -result "inverter: nmos_fingers must be an integer*"

# drawn cell; in sits on the gate row (1.00 + 0.22 + 0.19 = 1.41 um) under the
# pmos centre (2.02 + 0.24 + 0.305 um), out on the bus row (5.64 - 1.41 um)
# over the nmos drain (0.31 + 0.24 + 0.61 um), each pin 0.60 um square

test inverter_draw-1 {the returned extent and pins of the default cell against a hand calculation} -body {
    set result [drawn {}]
    set expected [dict create width 3.45 height 5.64 pins [dict create \
        in {m3 2.265 1.11 2.865 1.71} out {m3 0.86 3.93 1.46 4.53} \
        vdd {m2 0 4.64 3.45 5.64} vss {m2 0 0 3.45 1.0}]]
    set misses {}
    foreach key {width height} {
        if {![near [dict get $result $key] [dict get $expected $key]]} {
            lappend misses $key [dict get $result $key]
        }
    }
    if {[lsort [dict keys [dict get $result pins]]] ne {in out vdd vss}} {
        lappend misses pins [dict keys [dict get $result pins]]
    }
    dict for {net box} [dict get $expected pins] {
        if {![dict exists $result pins $net] || ![same_numbers [dict get $result pins $net] $box]} {
            lappend misses $net [expr {[dict exists $result pins $net] ? [dict get $result pins $net] : "none"}]
        }
    }
    set misses
} -result {}

test inverter_draw-2 {pins 0 leaves only the rails} -body {
    lsort [dict keys [dict get [drawn {pins 0 labels 0}] pins]]
} -result {vdd vss}

test inverter_draw-3 {labels 0 keeps the pins} -body {
    lsort [dict keys [dict get [drawn {labels 0}] pins]]
} -result {in out vdd vss}

test inverter_check-24 {labels without pins are refused} -body {
    prim::inverter_check {pins 0}
} -returnCodes error -result "inverter: labels 1 needs the in and out pins (pins 1)"

test inverter_check-25 {pins other than 0 or 1 are refused} -body {
    prim::inverter_check {pins 2 labels 0}
} -returnCodes error -result "inverter: pins must be 0 or 1, not '2'"

# built cells

test inverter_build-1 {the cells and their netlists build} -body {
    set targets {}
    foreach cell $logic_cells {
        lappend targets build/gds/$cell.gds build/netlist/$cell.spice
    }
    exec make -s {*}$targets 2>@1
    foreach path $targets {
        if {![file isfile $path] || [file size $path] == 0} {
            error "$path is missing or empty"
        }
    }
} -result {}

foreach cell $logic_cells ports {{in out} {in out} {d line trim}} {
    test inverter_layout-$cell "the $cell GDS keeps the row rules" -body {
        set found [facts $cell]
        set misses {}
        set width ""
        set height ""
        foreach line $found {
            switch [lindex $line 0] {
                outline {
                    lassign [lrange $line 1 end] llx lly width height
                    if {![near $llx 0] || ![near $lly 0]} {
                        lappend misses $line
                    }
                }
            }
        }
        set row [dict get [prim::inverter_extent [cell_parameters driver]] height]
        if {![near $height $row]} {
            lappend misses "height $height, not $row"
        }
        if {$cell ne "trim_switch" && ![near $width [dict get [prim::inverter_extent [cell_parameters $cell]] width]]} {
            lappend misses "width $width"
        }
        set pins {}
        set rails {}
        set islands 0
        foreach line $found {
            switch [lindex $line 0] {
                rail {
                    lappend rails [lrange $line 1 end]
                }
                metal3 {
                    lassign [lrange $line 1 end] box llx lly urx ury names
                    if {!$box || $urx - $llx < 0.6 - 1e-6 || $ury - $lly < 0.6 - 1e-6 || [llength $names] != 1 \
                        || $llx < -1e-6 || $lly < -1e-6 || $urx > $width + 1e-6 || $ury > $height + 1e-6} {
                        lappend misses $line
                    }
                    lappend pins $names
                }
                loose - upper {
                    if {$line ne "upper 0"} {
                        lappend misses $line
                    }
                }
                island {
                    incr islands
                    if {![near [lindex $line 1] [expr {$height / 2.0}]]} {
                        lappend misses $line
                    }
                }
                holes {
                    if {$line ne "holes 0"} {
                        lappend misses $line
                    }
                }
            }
        }
        list [lsort $pins] [lsort $rails] [expr {$islands >= 2}] $misses
    } -result [list $ports {{vdd top} {vss bottom}} 1 {}]
}

test inverter_layout-missing {the facts of a missing GDS fail} -body {
    facts no_such_cell
} -returnCodes error -match glob -result "*no_such_cell.gds*"

# the folder stays for a look after a failure
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $logic_work
}

cleanupTests
