namespace eval limits {}

# blocks of one kind ([[corner]] or [[spec]]) of a limits file, in file order
proc limits::blocks {path kind} {
    if {![file readable $path]} {
        error "limits: cannot read '$path'"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set found {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend found $current
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current {}
            continue
        }
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "limits: unreadable line $number of $path: '$line'"
        }
        if {$inside} {
            dict set current $key [string trim $value {"}]
        }
    }
    if {$inside} {
        lappend found $current
    }
    if {![llength $found]} {
        error "limits: no \[\[$kind\]\] in $path"
    }
    return $found
}

proc limits::top {path key} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$key\\s*=\\s*\"(\[^\"\]*)\"" $text -> value]} {
        error "limits: $path has no $key"
    }
    return $value
}

proc limits::corners {path} {
    set corners [limits::blocks $path corner]
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "limits: a corner in $path has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "limits: $key of corner [dict get $corner name] is not a number"
            }
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "limits: process '[dict get $corner process]' of corner [dict get $corner name] is unknown"
        }
    }
    return $corners
}

# one bound of a spec row, as written
proc limits::bound {path row side} {
    foreach spec [limits::blocks $path spec] {
        if {[dict exists $spec name] && [dict get $spec name] eq $row} {
            if {![dict exists $spec $side]} {
                error "limits: row $row of $path has no $side"
            }
            set value [dict get $spec $side]
            if {![string is double -strict $value]} {
                error "limits: $side of row $row is '$value', not a number"
            }
            return $value
        }
    }
    error "limits: $path has no row $row"
}
