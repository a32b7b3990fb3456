package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
set magicrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

source lib/series_cell.tcl
source sizing/sizes.tcl

# one folder for each run, because two runs can share the work tree
set work build/tests/series_cell.[pid]
file delete -force $work

proc close_to {value expected} {
    return [expr {abs($value - $expected) < 1e-9}]
}

proc close_all {values expected} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values hand $expected {
        if {![close_to $value $hand]} {
            return 0
        }
    }
    return 1
}

# values such as 1u or 6.5e-06 in um
proc in_um {text} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]?)$} $text -> number unit]} {
        error "'$text' is not a SPICE value"
    }
    set scale [dict get {{} 1e6 m 1e3 u 1 n 1e-3 p 1e-6} [string tolower $unit]]
    return [expr {double($number) * $scale}]
}

# series_cell_check

test series_cell_check-1 {the defaults are accepted} -body {
    prim::series_cell_check {}
} -result {type nmos w 1 l 6.5 labels 1}

test series_cell_check-2 {the trim unit of sizing/sizes.tcl is accepted} -body {
    set unit [dict get $sizes trim_unit]
    set checked [prim::series_cell_check [dict create type [dict get $unit type] w [dict get $unit w] l [dict get $unit l]]]
    list [dict get $checked type] [dict get $checked w] [dict get $checked l]
} -result {nmos 1 6.5}

test series_cell_check-3 {pmos is accepted} -body {
    dict get [prim::series_cell_check {type pmos}] type
} -result pmos

test series_cell_check-4 {an unknown type is refused} -body {
    prim::series_cell_check {type nfet}
} -returnCodes error -result "series_cell: type must be pmos or nmos, not 'nfet'"

test series_cell_check-5 {a type in capitals is refused} -body {
    prim::series_cell_check {type NMOS}
} -returnCodes error -result "series_cell: type must be pmos or nmos, not 'NMOS'"

test series_cell_check-6 {an unknown parameter is refused} -body {
    prim::series_cell_check {fingers 2}
} -returnCodes error -result "series_cell: unknown parameter 'fingers'"

test series_cell_check-7 {a unit cell parameter is refused} -body {
    prim::series_cell_check {lc 0.5}
} -returnCodes error -result "series_cell: unknown parameter 'lc'"

# w limits

test series_cell_check-8 {w of 1.00 um is accepted} -body {
    dict get [prim::series_cell_check {w 1.00}] w
} -result 1.00

test series_cell_check-9 {w of 0.99 um is refused} -body {
    prim::series_cell_check {w 0.99}
} -returnCodes error -result "series_cell: w = 0.99 is below 1.00 um, which two metal2 straps need"

test series_cell_check-10 {w of 10 um is accepted} -body {
    dict get [prim::series_cell_check {w 10}] w
} -result 10

test series_cell_check-11 {w of 10.01 um is refused} -body {
    prim::series_cell_check {w 10.01}
} -returnCodes error -result "series_cell: w = 10.01 is above 10 um, the finger width range of the lv models"

# l limits

test series_cell_check-12 {l of 0.13 um is accepted} -body {
    dict get [prim::series_cell_check {l 0.13}] l
} -result 0.13

test series_cell_check-13 {l of 0.12 um is refused} -body {
    prim::series_cell_check {l 0.12}
} -returnCodes error -result "series_cell: l = 0.12 is below the minimum gate length of 0.13 um (Gat.a)"

test series_cell_check-14 {l of 10 um is accepted} -body {
    dict get [prim::series_cell_check {l 10}] l
} -result 10

test series_cell_check-15 {l of 10.01 um is refused} -body {
    prim::series_cell_check {l 10.01}
} -returnCodes error -result "series_cell: l = 10.01 is above 10 um, the length range of the lv models"

# grid and garbled values

test series_cell_check-16 {w off the 10 nm grid is refused} -body {
    prim::series_cell_check {w 1.005}
} -returnCodes error -result "series_cell: w = 1.005 is not a multiple of 0.01 um"

test series_cell_check-17 {l off the 10 nm grid is refused} -body {
    prim::series_cell_check {l 6.505}
} -returnCodes error -result "series_cell: l = 6.505 is not a multiple of 0.01 um"

test series_cell_check-18 {w with a unit suffix is refused} -body {
    prim::series_cell_check {w 1u}
} -returnCodes error -result "series_cell: w must be a positive number in um, not '1u'"

test series_cell_check-19 {an empty l is refused} -body {
    prim::series_cell_check {l {}}
} -returnCodes error -result "series_cell: l must be a positive number in um, not ''"

test series_cell_check-20 {a zero w is refused} -body {
    prim::series_cell_check {w 0}
} -returnCodes error -result "series_cell: w must be a positive number in um, not '0'"

test series_cell_check-21 {a negative l is refused} -body {
    prim::series_cell_check {l -6.5}
} -returnCodes error -result "series_cell: l must be a positive number in um, not '-6.5'"

test series_cell_check-22 {a parameter list of odd length is refused} -body {
    prim::series_cell_check {w 1 l}
} -returnCodes error -result "missing value to go with key"

# labels

test series_cell_check-23 {labels 0 and 1 are accepted} -body {
    list [dict get [prim::series_cell_check {labels 0}] labels] [dict get [prim::series_cell_check {labels 1}] labels]
} -result {0 1}

test series_cell_check-24 {labels 2 are refused} -body {
    prim::series_cell_check {labels 2}
} -returnCodes error -result "series_cell: labels must be 0 or 1, not '2'"

test series_cell_check-25 {labels that are no number are refused} -body {
    prim::series_cell_check {labels yes}
} -returnCodes error -result "series_cell: labels must be 0 or 1, not 'yes'"

# extent and reach

test series_cell_ports-1 {the ports run from the top of the column down} -body {
    prim::series_cell_ports
} -result {s g x d}

# gate track centre at track_clear 0.40 plus half a track of 0.50 left of the column
test series_cell_track-1 {the gate track sits 0.65 um left of the column} -body {
    close_to [prim::series_cell_track] -0.65
} -result 1

# width is w plus track_clear 0.40, track 0.50 and edge_clear 0.30 on each side.
# Height is 3 regions of 0.60 and 2 l, plus well_tap 0.24, tap 0.60 and tap_gap
# 0.50 at each end.
test series_cell_extent-1 {the default cell against the rule pitches} -body {
    set extent [prim::series_cell_extent {}]
    set side [expr {0.40 + 0.50 + 0.30}]
    set height [expr {3 * 0.60 + 2 * 6.5 + 2 * (0.24 + 0.60 + 0.50)}]
    list [close_to [dict get $extent left] -$side] [close_to [dict get $extent width] [expr {1 + 2 * $side}]] \
        [close_to [dict get $extent height] $height] [close_to $side 1.20] [close_to $height 17.48]
} -result {1 1 1 1 1}

test series_cell_extent-2 {the widest and longest cell against the rule pitches} -body {
    set extent [prim::series_cell_extent {w 10 l 10}]
    list [close_to [dict get $extent left] -1.20] [close_to [dict get $extent width] 12.40] \
        [close_to [dict get $extent height] 24.48]
} -result {1 1 1}

test series_cell_extent-3 {the extent refuses what the check refuses} -body {
    prim::series_cell_extent {w 0.99}
} -returnCodes error -result "series_cell: w = 0.99 is below 1.00 um, which two metal2 straps need"

# from the end row of 1.34 um plus half of 0.60 - 0.36 um, at both ends
test series_cell_reach-1 {the pin reach of the default cell} -body {
    close_all [prim::series_cell_reach {}] {1.46 16.02}
} -result 1

test series_cell_reach-2 {the pin reach of a cell of l 10 um} -body {
    close_all [prim::series_cell_reach {l 10}] {1.46 23.02}
} -result 1

test series_cell_reach-3 {the reach refuses what the check refuses} -body {
    prim::series_cell_reach {l 10.01}
} -returnCodes error -result "series_cell: l = 10.01 is above 10 um, the length range of the lv models"

# built cell

test series_cell_build-1 {the default cell draws and extracts in Magic} -body {
    set folder [file normalize $work/build]
    file mkdir $folder
    write_file $folder/draw.tcl [join [list \
        "crashbackups stop" "drc off" \
        "source lib/series_cell.tcl" "load series_cell" \
        "puts \"extent \[prim::series_cell_draw {}\]\"" \
        "select top cell" "puts \"outline \[box values\]\"" \
        "gds write $folder/series_cell.gds" \
        "cd $folder" "extract all" "ext2spice lvs" "ext2spice -o series_cell.spice" \
        "quit -noprompt"] \n]\n
    set log [exec magic -dnull -noconsole -rcfile $magicrc $folder/draw.tcl < /dev/null 2>@1]
    write_file $folder/magic.log $log
    foreach path [list $folder/series_cell.gds $folder/series_cell.spice] {
        if {![file isfile $path] || [file size $path] == 0} {
            error "$path is missing or empty"
        }
    }
} -result {}

proc built_log {} {
    set path $::work/build/magic.log
    if {![file exists $path]} {
        error "no Magic log at $path"
    }
    return [read_file $path]
}

# tap strips are inset by well_tap 0.24 um from the extent, and an nmos cell has no well
test series_cell_build-2 {the drawn outline lies well_tap inside the extent} -body {
    if {![regexp -line {^outline ([-0-9. ]+)$} [built_log] -> outline]} {
        error "no outline in the Magic log"
    }
    close_all $outline {-0.96 0.24 1.96 17.24}
} -result 1

# gate track 0.65 um left of the column, rail bar at its mirror image 1.65 um,
# x and d straps of 0.30 um at both edges of the 1 um column, 0.40 um apart
test series_cell_build-3 {the pins lie over their tracks and straps} -body {
    if {![regexp -line {^extent (.*)$} [built_log] -> extent]} {
        error "no extent in the Magic log"
    }
    set pins [dict get $extent pins]
    set expected {g {-0.9 1.46 -0.4 16.02} s {1.4 1.46 1.9 16.02} x {0 1.46 0.3 16.02} d {0.7 1.46 1 16.02}}
    set result {}
    dict for {net box} $expected {
        lappend result $net [llength [dict get $pins $net]] [close_all [lindex [dict get $pins $net] 0] $box]
    }
    list [lsort [dict keys $pins]] $result [close_all [dict get $extent reach] {1.46 16.02}]
} -result {{d g s x} {g 1 1 s 1 1 x 1 1 d 1 1} 1}

# two devices of the trim unit: s to x and x to d, both gates on g, body on the rail
test series_cell_build-4 {the extracted netlist holds two nmos of 1 um by 6.5 um in series} -body {
    set path $work/build/series_cell.spice
    if {![file exists $path]} {
        error "no extracted netlist at $path"
    }
    set ports {}
    set devices {}
    foreach line [split [read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set ports [lrange $words 2 end]
        } elseif {[string match X* [lindex $words 0]]} {
            if {[lindex $words 5] ne "sg13_lv_nmos"} {
                error "unexpected device '$line'"
            }
            if {![regexp {\sw=(\S+)} $line -> w] || ![regexp {\sl=(\S+)} $line -> l]} {
                error "no w or l in '$line'"
            }
            lassign [lrange $words 1 4] drain gate source body
            lappend devices [list [lsort [list $drain $source]] $gate $body [in_um $w] [in_um $l]]
        }
    }
    list $ports [lsort $devices]
} -result {{s g x d} {{{d x} g s 1.0 6.5} {{s x} g s 1.0 6.5}}}

# the folder stays for a look after a failure
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $work
}

cleanupTests
