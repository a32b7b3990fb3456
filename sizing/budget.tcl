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
        codes {0 63}
    }

    # node limits in V; m1 has its own limit at full scale, and the iref
    # headroom comes from the specification row
    variable limits {
        m1 {0 0.100 63 0.060}
        cascode 0.080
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
    set ratio [expr {double([dict get $sizes stacks_per_unit]) / [dict get $sizes stacks_reference]}]
    set mirror_width [expr {[dict get $stack fingers] * [dict get $stack w]}]
    set cascode_width [expr {[dict get $stack cascode_fingers] * [dict get $stack w]}]
    set stacks [expr {[dict get $sizes units] * [dict get $sizes stacks_per_unit] + [dict get $sizes stacks_reference]}]

    return [dict create \
        trim_unit_current $unit_current \
        sink_current $sink_current \
        ratio $ratio \
        ic [expr {$sink_current * $ratio}] \
        lsb [expr {$unit_current * $ratio}] \
        stacks $stacks \
        m1_unit [expr {$mirror_width * [dict get $sizes stacks_per_unit]}] \
        m1_reference [expr {$mirror_width * [dict get $sizes stacks_reference]}] \
        cascode_unit [expr {$cascode_width * [dict get $sizes stacks_per_unit]}] \
        cascode_reference [expr {$cascode_width * [dict get $sizes stacks_reference]}] \
        m1_area_total [expr {$mirror_width * [dict get $stack l] * $stacks}] \
        msb_current [expr {$unit_current * (1 << ([dict get $sizes trim_bits] - 1))}] \
        full_code [expr {(1 << [dict get $sizes trim_bits]) - 1}]]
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

# transducer voltages between which the compliance row is judged
proc budget::compliance_voltages {plan} {
    variable conditions
    set ic [dict get $plan ic]
    set low [expr {[dict get $conditions r0] * $ic}]
    set high [expr {[dict get $conditions r0] * (1 + [dict get $conditions alpha] * [dict get $conditions compliance_rise]) * 5 * $ic}]
    return [list $low $high]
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

    set ic_nominal [expr {[dict get $plan ic] + $code * [dict get $plan lsb]}]
    set hot [budget::transducer_voltage [expr {5 * $ic_nominal}]]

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

# every node limit of one operating point: name, value, limit, sense and pass
proc budget::judge {point} {
    variable limits
    if {![dict exists $limits iref_headroom]} {
        error "budget: the iref headroom limit is not set"
    }
    set code [dict get $point code]
    if {![dict exists $limits m1 $code]} {
        error "budget: the node table holds trim codes 0 and 63, not $code"
    }
    set m1_limit [dict get $limits m1 $code]
    set rows {}
    foreach {name value limit sense} [list \
        m1 [dict get $point margin_m1] $m1_limit min \
        cascode [dict get $point margin_cascode] [dict get $limits cascode] min \
        sink [dict get $point margin_sink] [dict get $limits sink] min \
        trim_unit [dict get $point margin_trim] [dict get $limits sink] min \
        switch_drop [dict get $point switch_drop] [dict get $limits switch_drop] max \
        iref_headroom [dict get $point iref_headroom] [dict get $limits iref_headroom] min] {
        set pass [expr {$sense eq "min" ? $value >= $limit : $value <= $limit}]
        lappend rows [list $name $value $limit $sense $pass]
    }
    return $rows
}

# compliance of one unit between two output voltages, from I Rout = (gm/ID)2 VA2 VA1
proc budget::compliance {table sizes vdd} {
    set plan [budget::plan $sizes]
    lassign [budget::compliance_voltages $plan] low high
    set stack [dict get $sizes stack]
    set point [budget::operating_point $table $sizes $vdd 0]
    set vsg [dict get $point m1 vgs]
    set products {}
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
    }
    set product [expr {([lindex $products 0] + [lindex $products 1]) / 2.0}]
    return [dict create low $low high $high product $product \
        delta_pct [expr {-100.0 * ($high - $low) / $product}]]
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
