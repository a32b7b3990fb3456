package require csv

namespace eval values {}

# entries {row where value unit netlist} of signoff's values.csv files
proc values::load {paths} {
    set entries {}
    foreach path $paths {
        if {![file isfile $path] || [file size $path] == 0} {
            error "'$path' is missing or empty"
        }
        set handle [open $path]
        set lines [split [string trim [read $handle]] \n]
        close $handle
        if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
            error "'$path' does not begin with the header row,where,value,unit,netlist"
        }
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            set fields [csv::split $line]
            if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
                error "'$path' line $number is not row,where,value,unit,netlist: $line"
            }
            lappend entries $fields
        }
    }
    return $entries
}
