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
