# drawn sizes in um; sizing/bank.tcl evaluates them and the layout and schematics use them

set sizes [dict create]

# pmos unit stack: mirror device in two end fingers, both steering cascodes in two fingers each
dict set sizes stack {
    type pmos
    w 10
    l 4
    lc 2
    fingers 2
    cascode_fingers 2
    cascodes 2
}
dict set sizes units 6
dict set sizes stacks_per_unit 40
dict set sizes stacks_reference 4

# nmos input mirror, main sink and binary trim dac, all of two series devices of the unit length;
# the trim code is offset binary, so the main sink is the input less the nominal code
dict set sizes trim_unit {type nmos w 1 l 6.5 series 2}
dict set sizes input_units 200
dict set sizes sink_units 168
dict set sizes trim_bits 6
dict set sizes trim_nominal 32

# input diode and main sink in fingers of the trim unit's own width: with 8 um fingers the narrow-width
# shift of the 1 um units cut the trim step to 0.35 % of Ic at tt
dict set sizes wide_finger {w 1}

dict set sizes switch {type nmos w 10 l 1}
dict set sizes driver {nmos {w 20 l 0.13} pmos {w 40 l 0.13}}
dict set sizes logic {nmos {w 1 l 0.13} pmos {w 2 l 0.13}}
