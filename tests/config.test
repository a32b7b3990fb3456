package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]

namespace eval config_test {
    variable work [scratch config]
}

# tables of a toml file as a list of name and key-value dict, for the flat keys this project uses
proc config_test::tables {path} {
    set tables {}
    set name ""
    set keys [dict create]
    set count 0
    foreach line [split [read_file $path] \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> next]} {
            lappend tables $name $keys
            set name $next
            set keys [dict create]
        } elseif {[regexp {^([a-z_]+) = "([^"]*)"$} $line -> key value]} {
            dict set keys $key $value
        } elseif {[regexp {^([a-z_]+) = \[(.*)\]$} $line -> key value]} {
            dict set keys $key [lmap word [split $value ,] {string trim [string trim $word] \"}]
        } elseif {[regexp {^([a-z_]+) = (\S+)$} $line -> key value]} {
            dict set keys $key $value
        } else {
            error "$path line $count is not understood: '$line'"
        }
    }
    lappend tables $name $keys
    return $tables
}

proc config_test::benches {path} {
    set benches [dict create]
    foreach {name keys} [config_test::tables $path] {
        if {$name eq "bench"} {
            dict set benches [dict get $keys name] $keys
        }
    }
    return $benches
}

proc config_test::vars {path} {
    foreach {name keys} [config_test::tables $path] {
        if {$name eq "vars"} {
            return $keys
        }
    }
    return {}
}

proc config_test::rows {path} {
    set rows {}
    foreach {name keys} [config_test::tables $path] {
        if {$name eq "spec"} {
            lappend rows $keys
        }
    }
    return $rows
}

# a figure held only to a max in a prefixed unit is doubted by signoff when it is printed far below
# that max, so its bench must list it as printed; stretch rows gate nothing and are left out
proc config_test::doubted {rows benches} {
    set missing {}
    foreach row $rows {
        if {![dict exists $row unit] || ![regexp {^(ppm|[fpnum])} [dict get $row unit]]} {
            continue
        }
        if {![dict exists $row max] || [dict exists $row min] || [dict exists $row stretch]} {
            continue
        }
        lassign [split [dict get $row figure] .] bench figure
        if {![dict exists $benches $bench]} {
            lappend missing "$bench (no bench)"
        } elseif {![dict exists $benches $bench as_printed] || $figure ni [dict get $benches $bench as_printed]} {
            lappend missing $bench.$figure
        }
    }
    return [lsort -unique $missing]
}

set config $root/signoff/bank.toml
set limits $root/signoff/bank.limits.toml

test config-benches {every bench of a binding row is configured, with a deck of the deck generator and a post script that exists} -body {
    set benches [config_test::benches $config]
    set vars [config_test::vars $config]
    source $root/bench/decks.tcl
    set found {}
    foreach row [config_test::rows $limits] {
        if {![dict exists $row figure] || [dict exists $row stretch]} {
            continue
        }
        set bench [lindex [split [dict get $row figure] .] 0]
        if {$bench eq "bank"} {
            continue
        }
        if {![dict exists $benches $bench]} {
            lappend found "$bench: no bench"
            continue
        }
        set deck [dict get $benches $bench deck]
        dict for {name value} $vars {
            set deck [string map [list \$$name $value] $deck]
        }
        if {![regexp {^build/bench/(\w+)\.spice$} $deck -> generated] || $generated ni $decks::benches} {
            lappend found "$bench: deck $deck"
        }
        set post [dict get $benches $bench post]
        if {![regexp {^tclsh (bench/\w+\.tcl)} $post -> script] || ![file exists $root/$script]} {
            lappend found "$bench: post $post"
        }
    }
    lsort -unique $found
} -result {}

test config-carry-deck {the carry bench takes its own deck, and the trim deck when carry_deck names it} -body {
    set benches [config_test::benches $config]
    list [dict get $benches carry deck] [dict get [config_test::vars $config] carry_deck] \
        [dict get $benches carry post] [dict get $benches carry_top post]
} -result [list {build/bench/$carry_deck.spice} carry {tclsh bench/carry_post.tcl -codes carry} {tclsh bench/carry_post.tcl -codes carry_top}]

test config-as-printed {every figure of a row in a prefixed unit is listed as printed by its bench} -body {
    config_test::doubted [config_test::rows $limits] [config_test::benches $config]
} -result {}

# the dc bench prints ratio_agree_ppm with three decimals, so 4 ppb reads 0.004 ppm, which signoff
# doubts as a figure without its prefix unless the bench lists it
test config-as-printed-small {an agreement of 0.004 ppm is printed as such, and the dc bench lists it} -body {
    set text [read_file $root/tests/cases/post/dc.txt]
    regsub -line {^hot_1 = .*$} $text {hot_1 = 2.499750060000e-03} text
    write_file $config_test::work/dc.txt $text
    set printed [exec tclsh $root/bench/dc_post.tcl -raw $config_test::work/dc.txt]
    list [lindex [regexp -inline -line {^ratio_agree_ppm = .*$} $printed] 0] \
        [expr {"ratio_agree_ppm" in [dict get [config_test::benches $config] dc as_printed]}]
} -result {{ratio_agree_ppm = 0.004} 1}

test config-as-printed-missing {a row in ppm whose bench does not list the figure is found, in either order of rows} -body {
    set benches [dict create dc {name dc} trim {name trim as_printed {lsb_pct}}]
    set rows [list {figure dc.ratio_agree_ppm unit ppm max 10} {figure trim.dnl_max_lsb unit LSB max 0.5} \
        {figure sweep.knee_mv unit mV max 600} {figure dc.ic_ma unit mA min 0.45 max 0.55} \
        {figure dc.iref_headroom_mv unit mV min 450} {figure settle.settle_us unit us max 5 stretch true}]
    list [config_test::doubted $rows $benches] [config_test::doubted [lreverse $rows] $benches]
} -result {{dc.ratio_agree_ppm {sweep (no bench)}} {dc.ratio_agree_ppm {sweep (no bench)}}}

test config-garbled {a line of the configuration that is not understood fails} -body {
    write_file $config_test::work/garbled.toml "\[\[bench\]\]\nname = \"dc\"\ndeck build/bench/dc.spice\n"
    config_test::tables $config_test::work/garbled.toml
} -returnCodes error -match glob -result {*line 3 is not understood: 'deck build/bench/dc.spice'}

cleanupTests
