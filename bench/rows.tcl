# usage: tclsh bench/rows.tcl ?-pending FILE? ?-name bank? LOG ...
# passes when every row that signoff sim judged on the schematic is met or pending

namespace eval rows {}

# pending keys, with their glob patterns
proc rows::pending {path} {
    if {![file readable $path]} {
        error "rows: cannot read the pending list '$path'"
    }
    set handle [open $path]
    set keys {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        lappend keys [lindex [split $line] 0]
    }
    close $handle
    return $keys
}

# a key is NAME:CHECK:ITEM, a missing item covers every item, and only * is a wildcard,
# because item names can hold brackets
proc rows::is_pending {keys name check item} {
    foreach key $keys {
        set parts [split $key :]
        set key_name [lindex $parts 0]
        set key_check [lindex $parts 1]
        set key_item [join [lrange $parts 2 end] :]
        if {$key_item eq ""} {
            set key_item *
        }
        set matched 1
        foreach pattern [list $key_name $key_check $key_item] value [list $name $check $item] {
            set expression "^[join [lmap piece [split $pattern *] {regsub -all {[][{}()*+?.\\^$|]} $piece {\\&}}] .*]\$"
            if {![regexp -- $expression $value]} {
                set matched 0
            }
        }
        if {$matched} {
            return 1
        }
    }
    return 0
}

# verdicts of one log: row name and whether it was met
proc rows::verdicts {path} {
    if {![file readable $path] || [file size $path] == 0} {
        error "rows: the log '$path' is missing or empty"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set verdicts {}
    foreach line [split $text \n] {
        if {![string match "row *" $line]} {
            continue
        }
        if {[regexp {^row (\S+), met on the schematic:} $line -> row]} {
            lappend verdicts [list $row 1]
        } elseif {[regexp {^row (\S+), (missed|not measured)} $line -> row]} {
            lappend verdicts [list $row 0]
        } else {
            error "rows: '$path' holds a row line that is not understood: '$line'"
        }
    }
    if {![llength $verdicts]} {
        error "rows: '$path' judges no row"
    }
    return $verdicts
}

proc rows::main {argv} {
    set options [dict create -pending signoff/pending -name bank]
    set logs {}
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set option [lindex $argv $k]
        if {[dict exists $options $option] && $k + 1 < [llength $argv]} {
            dict set options $option [lindex $argv [incr k]]
        } elseif {[string match -* $option]} {
            error "rows: unknown option '$option'"
        } else {
            lappend logs $option
        }
    }
    if {![llength $logs]} {
        error "rows: no log given"
    }
    set keys [rows::pending [dict get $options -pending]]
    set failed 0
    foreach path $logs {
        foreach verdict [rows::verdicts $path] {
            lassign $verdict row met
            if {$met} {
                puts "$row: met"
            } elseif {[rows::is_pending $keys [dict get $options -name] spec $row/schematic]} {
                puts "$row: missed, pending"
            } else {
                puts "$row: missed and not pending"
                set failed 1
            }
        }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rows::main $argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit $failed
}
