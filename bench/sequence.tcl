namespace eval sequence {
    # entry k names the unit that feeds out_cold in state k
    variable states {1 2 3 4 5 6}

    variable units 6

    # a safe interpreter that reads the list has no file command
    if {![interp issafe]} {
        variable source [file normalize [info script]]
    }
}

# the file runs in a safe interpreter, so it cannot touch the caller
proc sequence::load {{path ""}} {
    variable source
    variable units
    if {$path eq ""} {
        set path $source
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "sequence: cannot read '$path'"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set interpreter [interp create -safe]
    set status [catch {
        $interpreter eval $text
        $interpreter eval {set ::sequence::states}
    } result]
    interp delete $interpreter
    if {$status} {
        error "sequence: $path does not set the states: $result"
    }

    if {[catch {llength $result} count] || $count == 0} {
        error "sequence: $path holds no list of states"
    }
    foreach entry $result {
        if {![string is integer -strict $entry] || $entry < 1 || $entry > $units} {
            error "sequence: state '$entry' in $path is not a unit from 1 to $units"
        }
    }
    return $result
}
