source [file join [file dirname [info script]] gmid.tcl]
source [file join [file dirname [info script]] mismatch.tcl]

namespace eval budget {
    # operating conditions of the bank
    variable conditions {
        iref 50e-6
        r0 110.0
        alpha 0.0017
        theta 53500.0
        compliance_rise 35.0
        codes {0 32 63}
    }

    # node limits in V by trim code; at full scale the cascode is judged by the
    # full-scale compliance in %, which with the iref headroom comes from the specification
    variable limits {
        m1 {0 0.100 32 0.100 63 0.060}
        cascode {0 0.080 32 0.080}
        sink 0.080
        switch_drop 0.010
    }
}

# the sizes file runs in an interpreter of its own, so it cannot touch the caller's variables
proc budget::load_sizes {path} {
    if {![file readable $path]} {
        error "budget: cannot read sizes '$path'"
    }
    set interpreter [interp create]
    set status [catch {
        $interpreter eval [list source $path]
        $interpreter eval {set sizes}
    } result]
    interp delete $interpreter
    if {$status} {
        error "budget: $path does not set sizes: $result"
    }
    return $result
}

# derived currents and widths of the bank, in A and um
proc budget::plan {sizes} {
    variable conditions
    set stack [dict get $sizes stack]
    set unit [dict get $sizes trim_unit]
    set iref [dict get $conditions iref]

    set unit_current [expr {$iref / [dict get $sizes input_units]}]
    set sink_current [expr {$unit_current * [dict get $sizes sink_units]}]
    set full_code [expr {(1 << [dict get $sizes trim_bits]) - 1}]
    set nominal_code [dict get $sizes trim_nominal]
    if {$nominal_code < 0 || $nominal_code > $full_code} {
        error "budget: nominal trim code $nominal_code lies outside 0 to $full_code"
    }
    set ratio [expr {double([dict get $sizes stacks_per_unit]) / [dict get $sizes stacks_reference]}]
    set mirror_width [expr {[dict get $stack fingers] * [dict get $stack w]}]
    set cascode_width [expr {[dict get $stack cascode_fingers] * [dict get $stack w]}]
    set stacks [expr {[dict get $sizes units] * [dict get $sizes stacks_per_unit] + [dict get $sizes stacks_reference]}]

    # ic is the cold current at code 0, and every code adds one lsb
    return [dict create \
        trim_unit_current $unit_current \
        sink_current $sink_current \
        ratio $ratio \
        ic [expr {$sink_current * $ratio}] \
        lsb [expr {$unit_current * $ratio}] \
        nominal_code $nominal_code \
        ic_nominal [expr {($sink_current + $nominal_code * $unit_current) * $ratio}] \
        ic_full [expr {($sink_current + $full_code * $unit_current) * $ratio}] \
        reference_full [expr {$sink_current + $full_code * $unit_current}] \
        input_fingers [budget::fingers $sizes input_units] \
        sink_fingers [budget::fingers $sizes sink_units] \
        stacks $stacks \
        m1_unit [expr {$mirror_width * [dict get $sizes stacks_per_unit]}] \
        m1_reference [expr {$mirror_width * [dict get $sizes stacks_reference]}] \
        cascode_unit [expr {$cascode_width * [dict get $sizes stacks_per_unit]}] \
        cascode_reference [expr {$cascode_width * [dict get $sizes stacks_reference]}] \
        m1_area_total [expr {$mirror_width * [dict get $stack l] * $stacks}] \
        msb_current [expr {$unit_current * (1 << ([dict get $sizes trim_bits] - 1))}] \
        full_code $full_code]
}

# wide fingers of the unit length that make up a count of trim units
proc budget::fingers {sizes key} {
    set units [dict get $sizes $key]
    set unit [dict get [dict get $sizes trim_unit] w]
    set wide [dict get [dict get $sizes wide_finger] w]
    set fingers [expr {$units * $unit / double($wide)}]
    if {$fingers < 1 || abs($fingers - round($fingers)) > 1e-9} {
        error "budget: $units trim units of $unit um do not make whole fingers of $wide um"
    }
    return [expr {round($fingers)}]
}

# steady-state transducer voltage at a current, with its self-heating
proc budget::transducer_voltage {current} {
    variable conditions
    dict with conditions {}
    set heating [expr {$r0 * $alpha * $theta * $current ** 2}]
    if {$heating >= 1} {
        error "budget: the transducer runs away at [expr {$current * 1e3}] mA"
    }
    return [expr {$current * $r0 / (1 - $heating)}]
}

# transducer voltages between which the compliance row is judged, at the nominal code
proc budget::compliance_voltages {plan} {
    variable conditions
    set ic [dict get $plan ic_nominal]
    set low [expr {[dict get $conditions r0] * $ic}]
    set high [expr {[dict get $conditions r0] * (1 + [dict get $conditions alpha] * [dict get $conditions compliance_rise]) * 5 * $ic}]
    return [list $low $high]
}

# steady-state cold and hot transducer voltages at full scale
proc budget::fullscale_voltages {plan} {
    set ic [dict get $plan ic_full]
    return [list [budget::transducer_voltage $ic] [budget::transducer_voltage [expr {5 * $ic}]]]
}

# root of a rising or falling function, called as a command prefix with x appended
proc budget::bisect {command low high target {steps 50}} {
    set f_low [expr {[{*}$command $low] - $target}]
    set f_high [expr {[{*}$command $high] - $target}]
    if {$f_low * $f_high > 0} {
        error "budget: no solution between $low and $high"
    }
    for {set k 0} {$k < $steps} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        set f_middle [expr {[{*}$command $middle] - $target}]
        if {$f_middle * $f_low > 0} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# source node of a pmos cascode whose gate is at vss: its source voltage is its vsg
proc budget::cascode_source {table length vdd density drain} {
    set command [list budget::cascode_density $table $length $vdd $drain]
    set deepest [lindex [lsort -real [gmid::grid $table pmos $length vsb]] end]
    set widest [lindex [lsort -real [gmid::grid $table pmos $length vds]] end]
    set low [expr {max($drain + 1e-4, $vdd - $deepest)}]
    set high [expr {min($vdd - 0.05, $drain + $widest)}]
    set source [budget::bisect $command $low $high $density]
    set point [gmid::at_vgs $table pmos $length [expr {$vdd - $source}] [expr {$source - $drain}] $source]
    return [list $source $point]
}

proc budget::cascode_density {table length vdd drain source} {
    return [dict get [gmid::at_vgs $table pmos $length [expr {$vdd - $source}] [expr {$source - $drain}] $source] id_w]
}

# diode-connected trim units carrying one unit current
proc budget::diode {table unit current} {
    set density [expr {$current / [dict get $unit w]}]
    set vgs 0.4
    for {set k 0} {$k < 50} {incr k} {
        set point [gmid::at_current $table pair [dict get $unit l] 0 $vgs $density]
        set next [dict get $point vgs]
        if {abs($next - $vgs) < 1e-7} {
            return $point
        }
        set vgs $next
    }
    error "budget: the input diode does not settle"
}

# drop across the on steering switch, whose source sits on the trim unit drain
proc budget::switch_drop {table switch vdd line current} {
    set command [list budget::switch_current $table $switch $vdd $line]
    return [budget::bisect $command 1e-6 [expr {min(0.3, $line - 1e-3)}] $current]
}

proc budget::switch_current {table switch vdd line drop} {
    set source [expr {$line - $drop}]
    set point [gmid::at_vgs $table nmos [dict get $switch l] $source $drop [expr {$vdd - $source}]]
    return [expr {[dict get $point id_w] * [dict get $switch w]}]
}

# operating point of the bank at one corner and trim code
proc budget::operating_point {table sizes vdd code} {
    set plan [budget::plan $sizes]
    set stack [dict get $sizes stack]
    set unit [dict get $sizes trim_unit]
    set l [dict get $stack l]
    set lc [dict get $stack lc]

    set ic_code [expr {[dict get $plan ic] + $code * [dict get $plan lsb]}]
    set hot [budget::transducer_voltage [expr {5 * $ic_code}]]

    set input [budget::diode $table $unit [dict get $plan trim_unit_current]]
    set v_iref [dict get $input vgs]
    set trim_current [expr {$code * [dict get $plan trim_unit_current]}]

    # the gate line settles where the reference stack carries the sinks less the gate current
    set gate_current 0.0
    set x_reference [expr {$vdd / 2.0}]
    set x_unit [expr {$vdd / 2.0}]
    set line 0.0
    for {set k 0} {$k < 100} {incr k} {
        set reference_current [expr {[dict get $plan sink_current] + $trim_current - $gate_current}]
        set m1_reference [gmid::at_current $table pmos $l 0 [expr {$vdd - $x_reference}] \
            [expr {$reference_current / [dict get $plan m1_reference]}]]
        set vsg [dict get $m1_reference vgs]
        set next_line [expr {$vdd - $vsg}]
        lassign [budget::cascode_source $table $lc $vdd \
            [expr {$reference_current / [dict get $plan cascode_reference]}] $next_line] \
            x_reference cascode_reference

        set m1 [gmid::at_vgs $table pmos $l 0 [expr {$vdd - $x_unit}] $vsg]
        set unit_current [expr {[dict get $m1 id_w] * [dict get $plan m1_unit]}]
        lassign [budget::cascode_source $table $lc $vdd \
            [expr {$unit_current / [dict get $plan cascode_unit]}] $hot] x_unit cascode
        set gate_current [expr {[dict get $m1 ig_area] * [dict get $plan m1_area_total]}]

        if {abs($next_line - $line) < 1e-7} {
            break
        }
        set line $next_line
    }
    if {$k == 100} {
        error "budget: the gate line does not settle at vdd = $vdd, code $code"
    }

    set drop [budget::switch_drop $table [dict get $sizes switch] $vdd $line [dict get $plan msb_current]]
    set sink [gmid::at_vgs $table pair [dict get $unit l] 0 $line $v_iref]
    set trim [gmid::at_vgs $table pair [dict get $unit l] 0 [expr {$line - $drop}] $v_iref]

    return [dict create \
        vdd $vdd code $code hot $hot \
        x $x_unit x_reference $x_reference line $line v_iref $v_iref \
        unit_current $unit_current reference_current $reference_current gate_current $gate_current \
        m1 $m1 cascode $cascode m1_reference $m1_reference cascode_reference $cascode_reference \
        input $input sink $sink trim $trim \
        margin_m1 [expr {$vdd - $x_unit - [gmid::vdsat $m1]}] \
        margin_cascode [expr {$x_unit - $hot - [gmid::vdsat $cascode]}] \
        margin_sink [expr {$line - [gmid::vdsat $sink]}] \
        margin_trim [expr {$line - $drop - [gmid::vdsat $trim]}] \
        switch_drop $drop \
        iref_headroom [expr {$vdd - $v_iref}]]
}

# every node limit of one operating point: name, value, limit, sense and pass;
# a sense of magnitude judges the absolute value against a maximum
proc budget::judge {point} {
    variable limits
    foreach key {iref_headroom fullscale} {
        if {![dict exists $limits $key]} {
            error "budget: the $key limit is not set"
        }
    }
    set code [dict get $point code]
    if {![dict exists $limits m1 $code]} {
        error "budget: the node table holds trim codes [join [dict keys [dict get $limits m1]] {, }], not $code"
    }
    set rows [list m1 [dict get $point margin_m1] [dict get $limits m1 $code] min]
    if {[dict exists $limits cascode $code]} {
        lappend rows cascode [dict get $point margin_cascode] [dict get $limits cascode $code] min
    } else {
        if {![dict exists $point fullscale_pct]} {
            error "budget: code $code is judged by the full-scale compliance, which the point does not hold"
        }
        lappend rows fullscale [dict get $point fullscale_pct] [dict get $limits fullscale] magnitude
    }
    lappend rows \
        sink [dict get $point margin_sink] [dict get $limits sink] min \
        trim_unit [dict get $point margin_trim] [dict get $limits sink] min \
        switch_drop [dict get $point switch_drop] [dict get $limits switch_drop] max \
        iref_headroom [dict get $point iref_headroom] [dict get $limits iref_headroom] min
    set judged {}
    foreach {name value limit sense} $rows {
        set pass [expr {[budget::slack $value $limit $sense] >= 0}]
        lappend judged [list $name $value $limit $sense $pass]
    }
    return $judged
}

# room left to a limit as a share of the limit; negative is a miss
proc budget::slack {value limit sense} {
    switch $sense {
        min {set room [expr {$value - $limit}]}
        max {set room [expr {$limit - $value}]}
        magnitude {set room [expr {$limit - abs($value)}]}
        default {error "budget: unknown sense '$sense'"}
    }
    return [expr {$room / abs(double($limit))}]
}

# compliance of one unit between two output voltages at a trim code, from
# I Rout = (gm/ID)2 VA2 VA1 averaged over the two ends
proc budget::unit_compliance {table sizes vdd code low high} {
    set plan [budget::plan $sizes]
    set stack [dict get $sizes stack]
    set point [budget::operating_point $table $sizes $vdd $code]
    set vsg [dict get $point m1 vgs]
    set products {}
    set margins {}
    foreach output [list $low $high] {
        set x [dict get $point x]
        for {set k 0} {$k < 50} {incr k} {
            set m1 [gmid::at_vgs $table pmos [dict get $stack l] 0 [expr {$vdd - $x}] $vsg]
            set current [expr {[dict get $m1 id_w] * [dict get $plan m1_unit]}]
            lassign [budget::cascode_source $table [dict get $stack lc] $vdd \
                [expr {$current / [dict get $plan cascode_unit]}] $output] next cascode
            if {abs($next - $x) < 1e-7} {
                break
            }
            set x $next
        }
        lappend products [expr {[dict get $cascode gm_id] / ([dict get $cascode gds_id] * [dict get $m1 gds_id])}]
        lappend margins [expr {$x - $output - [gmid::vdsat $cascode]}]
    }
    set product [expr {([lindex $products 0] + [lindex $products 1]) / 2.0}]
    return [dict create code $code low $low high $high current [dict get $point unit_current] \
        product $product margin [lindex $margins 1] \
        delta_pct [expr {-100.0 * ($high - $low) / $product}]]
}

# the compliance row, at the nominal code between its own voltages
proc budget::compliance {table sizes vdd} {
    set plan [budget::plan $sizes]
    lassign [budget::compliance_voltages $plan] low high
    return [budget::unit_compliance $table $sizes $vdd [dict get $plan nominal_code] $low $high]
}

# the same estimate at full scale, between the transducer voltages of the full code
proc budget::fullscale {table sizes vdd} {
    set plan [budget::plan $sizes]
    lassign [budget::fullscale_voltages $plan] low high
    return [budget::unit_compliance $table $sizes $vdd [dict get $plan full_code] $low $high]
}

# worst row of a list by a value at an index; lowest for min, highest for max
proc budget::worst {rows index sense} {
    set best {}
    foreach row $rows {
        set value [lindex $row $index]
        if {$best eq "" || ($sense eq "min" ? $value < [lindex $best $index] : $value > [lindex $best $index])} {
            set best $row
        }
    }
    return $best
}
