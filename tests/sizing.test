package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
source $root/sizing/limits.tcl
source $root/sizing/budget.tcl
source $root/sizing/estimate.tcl
set sizes [budget::load_sizes $root/sizing/sizes.tcl]
set kit_mismatch [mismatch::read [mismatch::kit_file $env(PDK_ROOT) ihp-sg13g2]]
dict set budget::limits iref_headroom 0.45

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# mismatch against hand calculations
test sizing-sigma-pmos {sigma of 80 pmos fingers of 10/4 at gm/ID 8} -body {
    # vt 8 x 2.2 mV/sqrt(3200), beta 0.33 %/sqrt(3200), w 4 nm/(10 sqrt 80), l 2 nm/(4 sqrt 80)
    set hand [expr {sqrt(0.031113 ** 2 + 0.0058336 ** 2 + 0.0044721 ** 2 + 0.0055902 ** 2)}]
    near [dict get [mismatch::sigma $kit_mismatch pmos 10 4 80 8] total] $hand 0.0003
} -result ok

test sizing-sigma-trim {sigma of the trim unit, two nmos 1/6.5 in series at gm/ID 12} -body {
    # vt 12 x 3.9 mV/sqrt(13), beta 0.5 %/sqrt(13), w 4 nm/(1 sqrt 2), l 2 nm/(6.5 sqrt 2)
    set hand [expr {sqrt(1.2979 ** 2 + 0.13868 ** 2 + 0.28284 ** 2 + 0.021757 ** 2)}]
    near [dict get [mismatch::sigma $kit_mismatch nmos 1 6.5 2 12] total] $hand 0.002
} -result ok

test sizing-sigma-refused {a zero size is refused} -body {
    mismatch::sigma $kit_mismatch nmos 0 6.5 2 12
} -returnCodes error -match glob -result "*must be positive*"

test sizing-kit-values {the kit's Pelgrom and spread values are read, in V um and um} -body {
    list [dict get $kit_mismatch pmos delvto] [dict get $kit_mismatch nmos factuo] \
        [format %.4f [dict get $kit_mismatch pmos dw]] [format %.4f [dict get $kit_mismatch nmos dl]]
} -result {0.0022 0.005 0.0040 0.0020}

# kit and model files
test sizing-kit-nokit {a kit other than ihp-sg13g2 is refused} -body {
    mismatch::kit_file $env(PDK_ROOT) nokit
} -returnCodes error -match glob -result "*kit 'nokit' is not supported*"

test sizing-kit-missing {a missing mismatch file fails} -body {
    mismatch::kit_file [scratch nopdk] ihp-sg13g2
} -returnCodes error -match glob -result "*cannot read the kit's mismatch file*"

test sizing-mismatch-garbled {a mismatch file with a value that is not a number fails} -body {
    set folder [scratch garbled_mismatch]
    set text [read_file [mismatch::kit_file $env(PDK_ROOT) ihp-sg13g2]]
    regsub {(sg13g2_lv_pmos_delvto_mm\s*=\s*)\S+} $text {\1two_mV} text
    write_file $folder/mismatch.lib $text
    mismatch::read $folder/mismatch.lib
} -returnCodes error -match glob -result "*sg13g2_lv_pmos_delvto_mm*not a positive number*"

test sizing-mismatch-missing-parameter {a mismatch file without the dw spread fails} -body {
    set folder [scratch short_mismatch]
    set text [read_file [mismatch::kit_file $env(PDK_ROOT) ihp-sg13g2]]
    regsub -line {^.*sg13g2_lv_nmos_dw_mm.*$} $text {} text
    write_file $folder/mismatch.lib $text
    mismatch::read $folder/mismatch.lib
} -returnCodes error -match glob -result "*no single value of sg13g2_lv_nmos_dw_mm*"

test sizing-bank-nokit {the sizing script stops on a limits file naming nokit} -body {
    set folder [scratch nokit]
    set text [read_file $root/signoff/bank.limits.toml]
    regsub {kit = "ihp-sg13g2"} $text {kit = "nokit"} text
    write_file $folder/limits.toml $text
    set status [catch {exec tclsh $root/sizing/bank.tcl -limits $folder/limits.toml 2>@1} message]
    list $status [string match "*kit 'nokit' is not supported*" $message]
} -result {1 1}

test sizing-bank-missing-table {the sizing script stops when a corner has no table} -body {
    set folder [scratch missing_table]
    foreach name {tt ss_hot ff_cold} {
        file copy $root/sizing/tables/$name.tbl $folder
    }
    set status [catch {exec tclsh $root/sizing/bank.tcl -tables $folder 2>@1} message]
    list $status [string match "*cannot read table*ss_cold.tbl*" $message]
} -result {1 1}

# tables
test sizing-table-interpolation {the gate voltage of a current between two points is log-linear} -body {
    set table [gmid::load $root/tests/cases/small.tbl]
    set point [gmid::at_current $table pmos 4 0 0.1 [expr {sqrt(1e-7 * 1e-6)}]]
    list [near [dict get $point vgs] 0.45 1e-9] [near [dict get $point gm_id] 15 1e-9]
} -result {ok ok}

test sizing-table-drain {a drain voltage between two curves blends them} -body {
    set table [gmid::load $root/tests/cases/small.tbl]
    set point [gmid::at_vgs $table pmos 4 0 0.2 0.5]
    list [near [dict get $point id_w] 1.5e-6 1e-12] [near [dict get $point gds_id] 1.5 1e-9]
} -result {ok ok}

test sizing-table-outside {a drain voltage outside the table fails} -body {
    gmid::at_vgs [gmid::load $root/tests/cases/small.tbl] pmos 4 0 0.35 0.45
} -returnCodes error -match glob -result "*vds = 0.35 lies outside the table*"

test sizing-table-missing {a missing table fails} -body {
    gmid::load $root/tests/cases/none.tbl
} -returnCodes error -match glob -result "*cannot read table*"

test sizing-table-header {a table without the line of its generator fails} -body {
    set folder [scratch table_header]
    set text [read_file $root/tests/cases/small.tbl]
    write_file $folder/table.tbl [string map {"# generated by" "# written by"} $text]
    gmid::load $folder/table.tbl
} -returnCodes error -match glob -result "*does not start with the line of its generator*"

test sizing-table-garbled {a table row with a word for a number fails} -body {
    set folder [scratch table_garbled]
    set text [read_file $root/tests/cases/small.tbl]
    write_file $folder/table.tbl [string map {"1e-06 10 2" "1e-06 ten 2"} $text]
    gmid::load $folder/table.tbl
} -returnCodes error -match glob -result "*holds 'ten', which is not a number*"

test sizing-table-short-row {a table row with a missing field fails} -body {
    set folder [scratch table_short]
    set text [read_file $root/tests/cases/small.tbl]
    write_file $folder/table.tbl [string map {"0.35 3e-13 8e-15" "0.35 3e-13"} $text]
    gmid::load $folder/table.tbl
} -returnCodes error -match glob -result "*has 11 fields, expected 12*"

test sizing-tables-current {the committed tt table equals a fresh run of the characterisation deck} -body {
    set folder [scratch tables]
    exec tclsh $root/sizing/tables.tcl -out $folder tt
    expr {[read_file $folder/tt.tbl] eq [read_file $root/sizing/tables/tt.tbl]}
} -result 1

# saturation voltage
test sizing-vdsat {vdsat is 2 ID/gm unless the model's is larger} -body {
    list [gmid::vdsat {vdss 0.1 gm_id 10}] [gmid::vdsat {vdss 0.25 gm_id 10}]
} -result {0.2 0.25}

# node limits, each just inside and just past
proc judged {overrides} {
    set point [dict create code 0 margin_m1 0.2 margin_cascode 0.2 margin_sink 0.2 \
        margin_trim 0.2 switch_drop 0.001 iref_headroom 0.6]
    set point [dict merge $point $overrides]
    set result {}
    foreach row [budget::judge $point] {
        lappend result [lindex $row 0] [lindex $row 4]
    }
    return $result
}

test sizing-limit-m1 {M1 margin at code 0: 99.9 mV fails, 100.1 mV passes} -body {
    list [dict get [judged {margin_m1 0.0999}] m1] [dict get [judged {margin_m1 0.1001}] m1]
} -result {0 1}

test sizing-limit-m1-full {M1 margin at code 63: 59.9 mV fails, 60.1 mV passes} -body {
    list [dict get [judged {code 63 margin_m1 0.0599}] m1] [dict get [judged {code 63 margin_m1 0.0601}] m1]
} -result {0 1}

test sizing-limit-cascode {cascode margin: 79.9 mV fails, 80.1 mV passes} -body {
    list [dict get [judged {margin_cascode 0.0799}] cascode] [dict get [judged {margin_cascode 0.0801}] cascode]
} -result {0 1}

test sizing-limit-sink {sink and trim unit margins: 79.9 mV fails, 80.1 mV passes} -body {
    list [dict get [judged {margin_sink 0.0799}] sink] [dict get [judged {margin_sink 0.0801}] sink] \
        [dict get [judged {margin_trim 0.0799}] trim_unit] [dict get [judged {margin_trim 0.0801}] trim_unit]
} -result {0 1 0 1}

test sizing-limit-switch {switch drop: 10.1 mV fails, 9.9 mV passes} -body {
    list [dict get [judged {switch_drop 0.0101}] switch_drop] [dict get [judged {switch_drop 0.0099}] switch_drop]
} -result {0 1}

test sizing-limit-iref {iref headroom: 449.9 mV fails, 450.1 mV passes} -body {
    list [dict get [judged {iref_headroom 0.4499}] iref_headroom] [dict get [judged {iref_headroom 0.4501}] iref_headroom]
} -result {0 1}

test sizing-limit-code {the node table refuses a code other than 0 and 63} -body {
    judged {code 31}
} -returnCodes error -match glob -result "*trim codes 0 and 63, not 31*"

# worst picks, in both orders
test sizing-worst-min {the lowest value is the worst of a minimum, in either order} -body {
    list [lindex [budget::worst {{a 0.12} {b 0.05}} 1 min] 0] [lindex [budget::worst {{b 0.05} {a 0.12}} 1 min] 0]
} -result {b b}

test sizing-worst-max {the highest value is the worst of a maximum, in either order} -body {
    list [lindex [budget::worst {{a 0.012} {b 0.005}} 1 max] 0] [lindex [budget::worst {{b 0.005} {a 0.012}} 1 max] 0]
} -result {a a}

# transducer operating points
test sizing-transducer {steady-state transducer voltages at 0.5 mA and 2.5 mA} -body {
    # R = 110 / (1 - 110 x 0.0017 x 53500 x I^2)
    list [near [budget::transducer_voltage 0.5e-3] 0.0551 0.0001] [near [budget::transducer_voltage 2.5e-3] 0.2933 0.0001]
} -result {ok ok}

test sizing-compliance-voltages {the compliance row is judged at 55.0 mV and 291.4 mV} -body {
    lassign [budget::compliance_voltages [budget::plan $sizes]] low high
    list [near $low 0.0550 1e-6] [near $high 0.29136 1e-5]
} -result {ok ok}

# bank plan and estimates
test sizing-plan {nominal currents follow from the counts of units and stacks} -body {
    set plan [budget::plan $sizes]
    list [near [dict get $plan ic] 0.5e-3 1e-12] [near [dict get $plan lsb] 2.5e-6 1e-14] \
        [near [dict get $plan msb_current] 8e-6 1e-14]
} -result {ok ok ok}

test sizing-device-count {device count of a small bank by hand} -body {
    set small $sizes
    dict set small units 2
    dict set small stacks_per_unit 2
    dict set small stacks_reference 1
    dict set small input_units 4
    dict set small sink_units 4
    dict set small trim_bits 2
    set count [estimate::device_count $small]
    # 5 stacks of 6 devices; 11 nmos units of 2 devices; 4 switches; 8 driver devices
    list [dict get $count "pmos stacks"] [dict get $count "nmos units"] \
        [dict get $count "steering switches"] [dict get $count drivers]
} -result {30 22 4 8}

test sizing-stack-area {the area of one stack is the extent of the drawn cell} -body {
    set extent [prim::unit_cell_extent [dict get $sizes stack]]
    set area [estimate::area $sizes]
    set key [lsearch -inline -glob [dict keys $area] stack*]
    near [dict get $area $key] [expr {[dict get $extent width] * [dict get $extent height]}] 1e-6
} -result ok

test sizing-driver-edge {an edge is the gate charge over the saturation current} -body {
    set table [gmid::load $root/sizing/tables/tt.tbl]
    set point [budget::operating_point $table $sizes 1.2 0]
    set edges [estimate::driver_edges $sizes $table 1.2 $point]
    set stack [dict get $sizes stack]
    set area [expr {[dict get $sizes stacks_per_unit] * [dict get $stack cascode_fingers] * [dict get $stack w] * [dict get $stack lc]}]
    set load [expr {[dict get $point cascode cgg_area] * $area}]
    set drive [expr {[dict get [gmid::at_vgs $table nmos 0.13 0 0.6 1.2] id_w] * [dict get $sizes driver nmos w]}]
    list [near [dict get $edges load] $load 1e-18] [near [dict get $edges fall] [expr {$load * 1.2 / $drive}] 1e-13]
} -result {ok ok}

# drawn sizes against the schematic
proc schematic_devices {path} {
    if {![file exists $path]} {
        error "no netlist $path; run make netlists"
    }
    set devices {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^(X\S+) .* sg13_lv_(\S+) w=(\S+)u l=(\S+)u ng=(\d+)} $line -> name type w l ng]} {
            dict set devices $name [list $type $w $l $ng]
        }
    }
    return $devices
}

test sizing-schematic-unit-cell {the unit cell schematic holds the stack of sizing/sizes.tcl} -body {
    set stack [dict get $sizes stack]
    set w [dict get $stack w]
    set mirror [list pmos [expr {[dict get $stack fingers] * $w}] [dict get $stack l] [dict get $stack fingers]]
    set cascode [list pmos [expr {[dict get $stack cascode_fingers] * $w}] [dict get $stack lc] [dict get $stack cascode_fingers]]
    set found [schematic_devices $root/build/netlist/unit_cell.spice]
    set result {}
    foreach {name expected} [list XM1 $mirror XMA $cascode XMB $cascode] {
        set actual [dict get $found $name]
        set same [expr {[lindex $actual 0] eq [lindex $expected 0] && [lindex $actual 3] == [lindex $expected 3]}]
        foreach index {1 2} {
            set same [expr {$same && abs([lindex $actual $index] - [lindex $expected $index]) < 1e-9}]
        }
        lappend result $name $same
    }
    lappend result count [dict size $found]
} -result {XM1 1 XMA 1 XMB 1 count 3}

# one unit in ngspice against the prediction at tt
test sizing-second-simulation {node X, gate line, gate current and compliance agree with a direct simulation} -body {
    set folder [scratch unit_compliance]
    set stack [dict get $sizes stack]
    set plan [budget::plan $sizes]
    lassign [budget::compliance_voltages $plan] low high
    set per_unit [dict get $sizes stacks_per_unit]
    set mirror_fingers [expr {$per_unit * [dict get $stack fingers]}]
    set cascode_fingers [expr {$per_unit * [dict get $stack cascode_fingers]}]
    write_file $folder/corner.spi ".lib cornerMOSlv.lib mos_tt\n.temp 27\n"
    set reference [dict get $sizes stacks_reference]
    set reference_fingers [expr {$reference * [dict get $stack fingers]}]
    set reference_cascode [expr {$reference * [dict get $stack cascode_fingers]}]
    set w [dict get $stack w]
    write_file $folder/params.spi [format ".param vdd=1.2 iref=%g\n.param wm=%gu lm=%gu nfm=%d wc=%gu lc=%gu nfc=%d\n.param wmr=%gu nfmr=%d wcr=%gu nfcr=%d\n.param vlow=%g vhigh=%g\n" \
        [dict get $plan sink_current] \
        [expr {$mirror_fingers * $w}] [dict get $stack l] $mirror_fingers \
        [expr {$cascode_fingers * $w}] [dict get $stack lc] $cascode_fingers \
        [expr {$reference_fingers * $w}] $reference_fingers [expr {$reference_cascode * $w}] $reference_cascode \
        $low $high]
    file copy $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $root/tests/cases/unit_compliance.sp 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed: $log"
    }
    foreach name {low high x line gate} {
        if {![regexp -line "^$name (\\S+)$" $log -> value($name)]} {
            error "no $name in the ngspice output"
        }
    }
    set simulated [expr {100 * ($value(high) - $value(low)) / $value(low)}]
    set table [gmid::load $root/sizing/tables/tt.tbl]
    set predicted [dict get [budget::compliance $table $sizes 1.2] delta_pct]
    set point [budget::operating_point $table $sizes 1.2 0]
    set gate_area [expr {$mirror_fingers * [dict get $stack w] * [dict get $stack l]}]
    set gate_predicted [expr {[dict get $point m1 ig_area] * $gate_area}]
    list [near [expr {$predicted / $simulated}] 1.0 0.35] \
        [near [dict get $point line] $value(line) 0.02] \
        [near [dict get $point x] $value(x) 0.03] \
        [near [expr {$gate_predicted / abs($value(gate))}] 1.0 0.3]
} -result {ok ok ok ok}

cleanupTests
