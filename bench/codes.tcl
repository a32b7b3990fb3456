namespace eval codes {
    variable bits 6

    # the first occurrence of every step of the binary code, and both endpoints
    variable carry {0 1 2 3 4 7 8 15 16 31 32 63}

    # the two largest carries only, 15 to 16 and 31 to 32
    variable carry_top {0 15 16 31 32 63}
}

# every code of the DAC, 0 to 63
proc codes::all {} {
    variable bits
    set codes {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        lappend codes $code
    }
    return $codes
}

# the bit that a step from code to code + 1 turns on, which is the count of trailing ones
proc codes::step_bit {code} {
    set bit 0
    while {($code >> $bit) & 1} {
        incr bit
    }
    return $bit
}

# the codes of a named set
proc codes::of {name} {
    switch -- $name {
        trim {return [codes::all]}
        carry {return $codes::carry}
        carry_top {return $codes::carry_top}
        default {error "codes: no code set '$name'"}
    }
}
