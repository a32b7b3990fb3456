namespace eval mismatch {
    variable names {delvto factuo dw dl}
}

proc mismatch::kit_file {pdk_root kit} {
    if {$kit ne "ihp-sg13g2"} {
        error "mismatch: kit '$kit' is not supported, only ihp-sg13g2"
    }
    set path [file join $pdk_root $kit libs.tech ngspice models sg13g2_moslv_mismatch.lib]
    if {![file readable $path]} {
        error "mismatch: cannot read the kit's mismatch file '$path'"
    }
    return $path
}

# Pelgrom and spread parameters of the lv devices, in V um, um, um and um
proc mismatch::read {path} {
    variable names
    if {![file readable $path]} {
        error "mismatch: cannot read '$path'"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set result {}
    foreach type {nmos pmos} {
        foreach name $names {
            set pattern "^\\s*\\.param\\s+sg13g2_lv_${type}_${name}_mm\\s*=\\s*(\\S+)\\s*$"
            set found [regexp -all -inline -line $pattern $text]
            if {[llength $found] != 2} {
                error "mismatch: $path has no single value of sg13g2_lv_${type}_${name}_mm"
            }
            set value [lindex $found 1]
            if {![string is double -strict $value] || $value <= 0} {
                error "mismatch: sg13g2_lv_${type}_${name}_mm in $path is '$value', not a positive number"
            }
            # the kit gives delvto and factuo per um, dw and dl in metres
            switch $name {
                delvto - factuo {dict set result $type $name $value}
                dw - dl {dict set result $type $name [expr {$value * 1e6}]}
            }
        }
    }
    return $result
}

# relative current spread of a device made of count instances of w by l, in percent
proc mismatch::sigma {parameters type w l count gm_id} {
    foreach value [list $w $l $count $gm_id] {
        if {![string is double -strict $value] || $value <= 0} {
            error "mismatch: sizes and gm/ID must be positive, not '$value'"
        }
    }
    set p [dict get $parameters $type]
    set area [expr {$w * $l * $count}]
    set threshold [expr {$gm_id * [dict get $p delvto] / sqrt($area)}]
    set beta [expr {[dict get $p factuo] / sqrt($area)}]
    set width [expr {[dict get $p dw] / ($w * sqrt($count))}]
    set length [expr {[dict get $p dl] / ($l * sqrt($count))}]
    set total [expr {sqrt($threshold ** 2 + $beta ** 2 + $width ** 2 + $length ** 2)}]
    return [dict create total [expr {100 * $total}] threshold [expr {100 * $threshold}] \
        beta [expr {100 * $beta}] width [expr {100 * $width}] length [expr {100 * $length}]]
}
