namespace eval prim {}

# layout coordinates go to Magic on the 5 nm grid
proc prim::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc prim::paint_rect {type llx lly urx ury} {
    set coords {}
    foreach value [list $llx $lly $urx $ury] {
        lappend coords "[prim::snap $value]um"
    }
    box values {*}$coords
    paint $type
}

proc prim::port_label {name type llx lly urx ury index} {
    set coords {}
    foreach value [list $llx $lly $urx $ury] {
        lappend coords "[prim::snap $value]um"
    }
    box values {*}$coords
    label $name c $type
    port make $index
}

# Magic layer names of a device type: diffusion and its contact, body tap and its contact
proc prim::diffusion_types {type} {
    if {$type eq "pmos"} {
        return {diff pdiff diff_contact_type pdc tap_type nsd tap_contact_type nsc}
    }
    return {diff ndiff diff_contact_type ndc tap_type psd tap_contact_type psc}
}

# defaults overlaid by the given parameters; an unknown key is refused
proc prim::merge_parameters {name defaults parameters} {
    set checked $defaults
    dict for {key value} $parameters {
        if {![dict exists $checked $key]} {
            error "$name: unknown parameter '$key'"
        }
        dict set checked $key $value
    }
    return $checked
}

# batch builds only: writes build/gds/NAME.gds and build/mag/NAME.mag
proc prim::write_cell {name} {
    file mkdir build/gds build/mag

    # fixed seed, so every build writes the same geometry
    random seed 1
    gds write build/gds/$name.gds

    # save renames the cell after its path, so it comes last
    save build/mag/$name.mag
}
