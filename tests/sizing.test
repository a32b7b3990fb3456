package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
source $root/sizing/limits.tcl
source $root/sizing/budget.tcl
source $root/sizing/estimate.tcl
source $root/sizing/fullscale.tcl
set sizes [budget::load_sizes $root/sizing/sizes.tcl]
set kit_mismatch [mismatch::read [mismatch::kit_file $env(PDK_ROOT) ihp-sg13g2]]
dict set budget::limits iref_headroom 0.45
dict set budget::limits fullscale 0.02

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

test sizing-bank-missing-sizes {the sizing script stops on a missing sizes file, with or without -devices} -body {
    set first [catch {exec tclsh $root/sizing/bank.tcl -sizes $root/tests/cases/none.tcl 2>@1} message]
    set second [catch {exec tclsh $root/sizing/bank.tcl -devices -sizes $root/tests/cases/none.tcl 2>@1} message]
    list $first $second [string match "*cannot read sizes*" $message]
} -result {1 1 1}

test sizing-bank-garbled-sizes {the sizing script stops on a sizes file that does not set sizes} -body {
    set folder [scratch garbled_sizes]
    write_file $folder/sizes.tcl "set size \[dict create\]\n"
    set status [catch {exec tclsh $root/sizing/bank.tcl -devices -sizes $folder/sizes.tcl 2>@1} message]
    list $status [string match "*does not set sizes*" $message]
} -result {1 1}

test sizing-bank-no-compliance-row {the sizing script stops when the limits file has no compliance row} -body {
    set folder [scratch no_compliance]
    set text [read_file $root/signoff/bank.limits.toml]
    regsub {name = "compliance"} $text {name = "compliance_removed"} text
    write_file $folder/limits.toml $text
    set status [catch {exec tclsh $root/sizing/bank.tcl -limits $folder/limits.toml 2>@1} message]
    list $status [string match "*has no row compliance*" $message]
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
        margin_trim 0.2 switch_drop 0.001 iref_headroom 0.6 fullscale_pct -0.001]
    set point [dict merge $point $overrides]
    set result {}
    foreach row [budget::judge $point] {
        lappend result [lindex $row 0] [lindex $row 4]
    }
    return $result
}

test sizing-limit-m1 {M1 margin at codes 0 and 32: 99.9 mV fails, 100.1 mV passes} -body {
    set result {}
    foreach code {0 32} {
        lappend result [dict get [judged [list code $code margin_m1 0.0999]] m1] \
            [dict get [judged [list code $code margin_m1 0.1001]] m1]
    }
    return $result
} -result {0 1 0 1}

test sizing-limit-m1-full {M1 margin at code 63: 59.9 mV fails, 60.1 mV passes} -body {
    list [dict get [judged {code 63 margin_m1 0.0599}] m1] [dict get [judged {code 63 margin_m1 0.0601}] m1]
} -result {0 1}

test sizing-limit-cascode {cascode margin at codes 0 and 32: 79.9 mV fails, 80.1 mV passes} -body {
    set result {}
    foreach code {0 32} {
        lappend result [dict get [judged [list code $code margin_cascode 0.0799]] cascode] \
            [dict get [judged [list code $code margin_cascode 0.0801]] cascode]
    }
    return $result
} -result {0 1 0 1}

test sizing-limit-fullscale {full-scale compliance at code 63: 0.0201 % fails and 0.0199 % passes, in either sign} -body {
    set result {}
    foreach change {-0.0201 -0.0199 0.0201 0.0199} {
        lappend result [dict get [judged [list code 63 fullscale_pct $change]] fullscale]
    }
    return $result
} -result {0 1 0 1}

test sizing-limit-fullscale-replaces {at code 63 the cascode margin is not judged, and at code 32 the full-scale figure is not} -body {
    list [dict exists [judged {code 63 margin_cascode -0.05}] cascode] [dict get [judged {code 63 margin_cascode -0.05}] fullscale] \
        [dict exists [judged {code 32 fullscale_pct 0.5}] fullscale]
} -result {0 1 0}

test sizing-limit-fullscale-missing {a code 63 point without its full-scale compliance fails} -body {
    budget::judge [dict create code 63 margin_m1 0.2 margin_cascode 0.2 margin_sink 0.2 \
        margin_trim 0.2 switch_drop 0.001 iref_headroom 0.6]
} -returnCodes error -match glob -result "*judged by the full-scale compliance, which the point does not hold*"

test sizing-limit-unset {the node table fails while the full-scale limit is not set} -body {
    set saved $budget::limits
    dict unset budget::limits fullscale
    set status [catch {judged {}} message]
    set budget::limits $saved
    list $status $message
} -result {1 {budget: the fullscale limit is not set}}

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

test sizing-limit-code {the node table refuses a code other than 0, 32 and 63} -body {
    judged {code 31}
} -returnCodes error -match glob -result "*trim codes 0, 32, 63, not 31*"

# room to a limit as a share of it
test sizing-slack {slack of a minimum, a maximum and a magnitude by hand} -body {
    list [near [budget::slack 0.12 0.1 min] 0.2 1e-12] [near [budget::slack 0.008 0.01 max] 0.2 1e-12] \
        [near [budget::slack -0.015 0.02 magnitude] 0.25 1e-12] [near [budget::slack 0.07 0.08 min] -0.125 1e-12]
} -result {ok ok ok ok}

test sizing-slack-unknown {an unknown sense fails} -body {
    budget::slack 1 1 least
} -returnCodes error -result "budget: unknown sense 'least'"

test sizing-tightest {the tightest row is the one with the least room for its limit, in either order} -body {
    # m1 at 150 mV against 100 mV has half its limit to spare, the full-scale figure 0.018 % a tenth
    set rows {}
    foreach {name figure limit sense} {m1 0.150 0.100 min fullscale -0.018 0.02 magnitude} {
        lappend rows [list $name $figure $limit $sense [budget::slack $figure $limit $sense]]
    }
    list [lindex [budget::worst $rows 4 min] 0] [lindex [budget::worst [lreverse $rows] 4 min] 0]
} -result {fullscale fullscale}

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

test sizing-fullscale-voltages {at code 63 the transducers settle at 63.7 mV and 346.5 mV} -body {
    # 0.5775 mA: 0.063525 V / (1 - 10004.5 x 0.5775e-3^2); 2.8875 mA: 0.317625 V / (1 - 10004.5 x 2.8875e-3^2)
    lassign [budget::fullscale_voltages [budget::plan $sizes]] low high
    list [near $low 0.063738 2e-6] [near $high 0.34653 2e-5] [format %.1f [expr {$low * 1e3}]] [format %.1f [expr {$high * 1e3}]]
} -result {ok ok 63.7 346.5}

# bank plan and estimates
test sizing-plan {currents at codes 0, 32 and 63 follow from the counts of units and stacks} -body {
    # 168, 200 and 231 units of 0.25 uA, times 10
    set plan [budget::plan $sizes]
    list [near [dict get $plan ic] 0.42e-3 1e-12] [near [dict get $plan ic_nominal] 0.5e-3 1e-12] \
        [near [dict get $plan ic_full] 0.5775e-3 1e-12] [near [dict get $plan reference_full] 57.75e-6 1e-13] \
        [near [dict get $plan lsb] 2.5e-6 1e-14] [near [dict get $plan msb_current] 8e-6 1e-14] \
        [dict get $plan nominal_code] [dict get $plan full_code]
} -result {ok ok ok ok ok ok 32 63}

test sizing-plan-fingers {200 and 168 trim units of 1 um make 200 and 168 fingers of 1 um} -body {
    set plan [budget::plan $sizes]
    list [dict get $plan input_fingers] [dict get $plan sink_fingers]
} -result {200 168}

test sizing-plan-fingers-wide {with 8 um fingers the same units make 25 and 21} -body {
    set wide $sizes
    dict set wide wide_finger w 8
    set plan [budget::plan $wide]
    list [dict get $plan input_fingers] [dict get $plan sink_fingers]
} -result {25 21}

test sizing-plan-fingers-refused {trim units that do not fill whole wide fingers are refused} -body {
    set odd $sizes
    dict set odd wide_finger w 7
    budget::plan $odd
} -returnCodes error -result "budget: 200 trim units of 1 um do not make whole fingers of 7 um"

test sizing-plan-nominal-refused {a nominal code past the full code is refused} -body {
    set odd $sizes
    dict set odd trim_nominal 64
    budget::plan $odd
} -returnCodes error -result "budget: nominal trim code 64 lies outside 0 to 63"

test sizing-device-count {device count of a small bank by hand} -body {
    set small $sizes
    dict set small units 2
    dict set small stacks_per_unit 2
    dict set small stacks_reference 1
    dict set small input_units 16
    dict set small sink_units 8
    dict set small trim_nominal 1
    dict set small trim_bits 2
    dict set small wide_finger w 8
    set count [estimate::device_count $small]
    # 5 stacks of 6 devices; 3 trim units and 2 + 1 wide fingers of 2 devices; 4 switches;
    # 8 driver devices; 2 logic inverters of 2 devices
    list [dict get $count "pmos stacks"] [dict get $count "trim units"] [dict get $count "input and sink fingers"] \
        [dict get $count "steering switches"] [dict get $count drivers] [dict get $count logic]
} -result {30 6 6 4 8 4}

test sizing-device-count-wide {the input diode and main sink of the drawn bank with their dummies, by hand} -body {
    # 368 cells of 1.6 by 14.8: ceil(sqrt(368 x 14.8 / 1.6)) = 59 columns, 7 rows,
    # 45 spare cells and a ring of 2 (59 + 7) + 4 = 136, two devices a cell
    set count [estimate::device_count $sizes]
    list [dict get $count "input and sink fingers"] [dict get $count "input and sink dummies"] [dict get $count "trim units"]
} -result {736 362 126}

test sizing-device-count-eight {the same with fingers of 8 um, by hand} -body {
    # 46 cells of 8.6 by 14.8: ceil(sqrt(46 x 14.8 / 8.6)) = 9 columns, 6 rows,
    # 8 spare cells and a ring of 2 (9 + 6) + 4 = 34, two devices a cell
    set wide $sizes
    dict set wide wide_finger w 8
    set count [estimate::device_count $wide]
    list [dict get $count "input and sink fingers"] [dict get $count "input and sink dummies"] [dict get $count "trim units"]
} -result {92 84 126}

test sizing-nmos-area {the nmos arrays of a small bank by hand} -body {
    set small $sizes
    dict set small input_units 8
    dict set small sink_units 8
    dict set small trim_nominal 0
    dict set small trim_bits 1
    dict set small wide_finger w 8
    # one trim cell of 1.6 x 14.8 in one column, two wide cells of 8.6 x 14.8 in
    # ceil(sqrt(2 x 14.8 / 8.6)) = 2 columns, each array with a ring of one cell and 2 um of tap ring
    set trim [expr {(3 * 1.6 + 4) * (3 * 14.8 + 4)}]
    set wide [expr {(4 * 8.6 + 4) * (3 * 14.8 + 4)}]
    near [dict get [estimate::area $small] "nmos arrays and rings"] [expr {$trim + $wide}] 1e-6
} -result ok

test sizing-grid {a near-square grid never has more columns than cells} -body {
    list [estimate::grid 1 1.6 14.8] [estimate::grid 63 1.6 14.8] [estimate::grid 46 8.6 14.8]
} -result {{1 1} {25 3} {9 6}}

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

# device lines for the schematic tests
test sizing-devices {the device lines of the drawn sizes} -body {
    exec tclsh $root/sizing/bank.tcl -devices
} -result {device m1 pmos 20 4 240
device cascode pmos 20 2 480
device m1_reference pmos 20 4 4
device cascode_reference pmos 20 2 8
device input_diode nmos 1 6.5 400
device main_sink nmos 1 6.5 336
device trim_unit nmos 1 6.5 126
device switch nmos 10 1 12
device driver_nmos nmos 20 0.13 12
device driver_pmos pmos 40 0.13 12
device logic_nmos nmos 1 0.13 6
device logic_pmos pmos 2 0.13 6}

test sizing-devices-follow-sizes {the device lines follow a changed sizes file} -body {
    set folder [scratch devices_sizes]
    set text [read_file $root/sizing/sizes.tcl]
    append text "dict set sizes stacks_per_unit 20\ndict set sizes wide_finger {w 4}\n"
    append text "dict set sizes stack \[dict merge \[dict get \$sizes stack\] {fingers 4 lc 1.5}\]\n"
    append text "dict set sizes logic pmos {w 3 l 0.25}\n"
    write_file $folder/sizes.tcl $text
    set lines {}
    foreach line [split [exec tclsh $root/sizing/bank.tcl -devices -sizes $folder/sizes.tcl] \n] {
        if {[lindex $line 1] in {m1 cascode input_diode main_sink logic_pmos}} {
            lappend lines [lrange $line 1 end]
        }
    }
    return $lines
} -result {{m1 pmos 40 4 120} {cascode pmos 20 1.5 240} {input_diode nmos 4 6.5 100} {main_sink nmos 4 6.5 84} {logic_pmos pmos 3 0.25 6}}

test sizing-devices-drawn {the device table prints the nmos devices as drawn} -body {
    set result {}
    foreach device [estimate::devices $sizes] {
        if {[dict get $device name] in {input_diode main_sink trim_unit switch logic_nmos}} {
            lappend result [dict get $device drawn]
        }
    }
    return $result
} -result {{200 fingers of 1/6.5 + 1/6.5 in series} {168 fingers of 1/6.5 + 1/6.5 in series} {63 instances of 1/6.5 + 1/6.5 in series} {12 of 10/1} {6 trim complement inverters, 1/0.13}}

# the printed report
test sizing-bank-report {the report holds every corner and code, the full-scale lines and the verdict} -body {
    set text [exec tclsh $root/sizing/bank.tcl]
    set rows 0
    foreach name {tt ss_hot ff_cold ss_cold} {
        foreach code {0 32 63} {
            incr rows [regexp -line "^$name +$code +\\d+ " $text]
        }
    }
    set table [gmid::load $root/sizing/tables/tt.tbl]
    set estimate [format %.4f [dict get [budget::fullscale $table $sizes 1.2] delta_pct]]
    list $rows [llength [regexp -all -inline -line {^  \S+ +0\.5\d+ mA .* cascode margin -?\d+ mV  (?:within|over)$} $text]] \
        [regexp -line "^  tt +\\S+ mA .* change $estimate % +cascode margin" $text] \
        [regexp -line {^budget (closes at every corner and code|does not close: .*)$} $text]
} -result {12 4 1 1}

test sizing-bank-attempts {the attempts listing prints six sizings with their full-scale compliance} -body {
    set text [exec tclsh $root/sizing/bank.tcl -attempts]
    llength [regexp -all -inline -line {^[1-6] +M1 \d+/4, cascodes \d+/[12] +(?:-?\d+ +){3}-0\.\d{4} +-0\.\d{4}$} $text]
} -result 6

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
        [expr {[dict get $plan ic_nominal] / [dict get $plan ratio]}] \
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
        if {![regexp -line "^$name (\\S+)$" $log -> compliance_run($name)]} {
            error "no $name in the ngspice output"
        }
    }
    set simulated [expr {100 * ($compliance_run(high) - $compliance_run(low)) / $compliance_run(low)}]
    set table [gmid::load $root/sizing/tables/tt.tbl]
    set predicted [dict get [budget::compliance $table $sizes 1.2] delta_pct]
    set point [budget::operating_point $table $sizes 1.2 [dict get $plan nominal_code]]
    set gate_area [expr {$mirror_fingers * [dict get $stack w] * [dict get $stack l]}]
    set gate_predicted [expr {[dict get $point m1 ig_area] * $gate_area}]
    list [near [expr {$predicted / $simulated}] 1.0 0.35] \
        [near [dict get $point line] $compliance_run(line) 0.02] \
        [near [dict get $point x] $compliance_run(x) 0.03] \
        [near [expr {$gate_predicted / abs($compliance_run(gate))}] 1.0 0.3]
} -result {ok ok ok ok}

# one unit at full scale in ngspice against the estimate at ss_hot, the worst corner.
# The estimate leaves out the body effect of the cascode, so it reads high; a ratio within
# 0.65 to 1.35 still fails a factor of 2 either way and a swapped sign.
test sizing-fullscale-simulation {the full-scale compliance at ss_hot agrees with a direct simulation} -body {
    set result [fullscale::simulate ss_hot -work [scratch fullscale]]
    set table [gmid::load $root/sizing/tables/ss_hot.tbl]
    set estimate [budget::fullscale $table $sizes 1.08]
    set point [budget::operating_point $table $sizes 1.08 63]
    # 57.75 uA times 10
    list [near [expr {[dict get $estimate delta_pct] / [dict get $result change]}] 1.0 0.35] \
        [near [dict get $result low] 0.5775e-3 0.006e-3] \
        [near [dict get $point x] [dict get $result x] 0.03] \
        [near [dict get $point line] [dict get $result line] 0.02] \
        [near [dict get $result change] [expr {100 * ([dict get $result high] - [dict get $result low]) / [dict get $result low]}] 1e-4]
} -result {ok ok ok ok ok}

test sizing-fullscale-parameters {the full-scale deck gets one unit as drawn, 57.75 uA and the full-scale voltages} -body {
    set text [fullscale::parameters $sizes {name ss_hot vdd 1.08}]
    list [string match "* generated by sizing/fullscale.tcl*" $text] \
        [regexp {iref=5\.775e-05 vlow=0\.0637377 vhigh=0\.346531} $text] \
        [regexp {wm=20u lm=4u ngm=2 wc=20u lc=2u ngc=2} $text] \
        [regexp {stacks_unit=40 stacks_reference=4} $text]
} -result {1 1 1 1}

test sizing-fullscale-no-simulator {the full-scale run fails when ngspice cannot start} -body {
    fullscale::simulate ss_hot -work [scratch fullscale_nongspice] -ngspice nongspice
} -returnCodes error -match glob -result "fullscale: ngspice failed in *"

test sizing-fullscale-nocorner {the full-scale run fails on a corner the limits file does not hold} -body {
    fullscale::simulate nocorner -work [scratch fullscale_nocorner]
} -returnCodes error -result "fullscale: signoff/bank.limits.toml has no corner nocorner"

test sizing-fullscale-garbled {ngspice output without the high current or with a word for a number fails} -body {
    set good "low 0.000577594\nx 0.6377\nline 0.4302\nhigh 0.000577534\nchange -0.0104528\n"
    set first [catch {fullscale::parse [string map {"high 0.000577534\n" ""} $good]} one]
    set second [catch {fullscale::parse [string map {"line 0.4302" "line nan_volts"} $good]} two]
    set third [catch {fullscale::parse "$good$good"} three]
    list $first $one $second $two $third $three [dict get [fullscale::parse $good] change]
} -result {1 {fullscale: the ngspice output has 0 lines of high, expected one} 1 {fullscale: line is 'nan_volts', not a number} 1 {fullscale: the ngspice output has 2 lines of low, expected one} -0.0104528}

cleanupTests
