namespace eval raw {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc raw::is_number {text} {
    variable number
    if {![regexp $number $text]} {
        return 0
    }
    # 1e400 reads as Inf in Tcl
    return [expr {abs(double($text)) <= 1.7976931348623157e308}]
}

proc raw::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read '$path'"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "'$path' is empty"
    }
    return $text
}

# entries NAME = NUMBER as ngspice print writes them, in any order
proc raw::load {path} {
    set entries [dict create]
    set lines [dict create]
    set count 0
    foreach line [split [raw::read_text $path] \n] {
        incr count
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "'$path' line $count is garbled: '[string trim $line]'"
        }
        if {![raw::is_number $value]} {
            error "'$path' line $count: '$value' of $name is not a number"
        }
        if {[dict exists $entries $name]} {
            error "'$path' line $count repeats $name of line [dict get $lines $name]"
        }
        dict set entries $name $value
        dict set lines $name $count
    }
    return $entries
}

# the entries must be exactly these names, no fewer and no more
proc raw::exactly {entries names path} {
    foreach name $names {
        if {![dict exists $entries $name]} {
            error "'$path' has no entry $name"
        }
    }
    foreach name [dict keys $entries] {
        if {$name ni $names} {
            error "'$path' has an unexpected entry $name"
        }
    }
}

proc raw::positive {entries name} {
    set value [dict get $entries $name]
    if {$value <= 0} {
        error "$name is $value, where a positive value is needed"
    }
    return [expr {double($value)}]
}

# counts and codes arrive as floats (6.000000000000e+00)
proc raw::whole {entries name low high} {
    set value [dict get $entries $name]
    if {$value != round($value) || $value < $low || $value > $high} {
        error "$name is $value, not a whole number from $low to $high"
    }
    return [expr {int(round($value))}]
}

# wrdata with wr_vecnames and wr_singlescale: a header of two names, then rows of two numbers
proc raw::table {path} {
    set rows {}
    set header {}
    set count 0
    foreach line [split [raw::read_text $path] \n] {
        incr count
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $header]} {
            if {[llength $fields] != 2 || [raw::is_number [lindex $fields 0]]} {
                error "'$path' has no header line of two column names"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != 2 || ![raw::is_number [lindex $fields 0]] || ![raw::is_number [lindex $fields 1]]} {
            error "'$path' line $count is garbled: '[string trim $line]'"
        }
        lappend rows [lmap field $fields {expr {double($field)}}]
    }
    return $rows
}

# the raw file named by -raw, or by SIGNOFF_DIR and the bench's own name
proc raw::options {argv allowed name} {
    set options [dict create]
    if {[llength $argv] % 2} {
        error "usage: [join [lmap option [linsert $allowed 0 -raw] {string cat "?$option FILE?"}]]"
    }
    foreach {option value} $argv {
        if {$option ne "-raw" && $option ni $allowed} {
            error "unknown option '$option'"
        }
        dict set options $option $value
    }
    if {![dict exists $options -raw]} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "SIGNOFF_DIR is not set and no -raw FILE was given"
        }
        dict set options -raw [file join $::env(SIGNOFF_DIR) $name]
    }
    return $options
}

# print every figure or none: a figure reaches stdout only once all of them are known
proc raw::run {tool command} {
    if {[catch {uplevel #0 $command} figures]} {
        puts stderr "$tool: $figures"
        exit 1
    }
    foreach {name format value} $figures {
        puts "$name = [format $format $value]"
    }
    exit 0
}
