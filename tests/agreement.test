package require tcltest 2.5
namespace import ::tcltest::*

source [file join [pwd] tests helpers.tcl]
source $root/bench/agreement.tcl

set cases $root/tests/cases/agreement

proc judged {ratio compliance} {
    lrange [agreement::judge [list $ratio] $compliance] 0 0
}

test agreement-values {the values of a row at one corner, and only those} -body {
    list [agreement::values $cases/values.csv dem_ratio tt] [agreement::values $cases/values.csv compliance tt]
} -result {-0.00533 {-0.0045 -0.0041 -0.0043}}

test agreement-pass {the extracted tt figures agree with the estimate from the mean compliance} -body {
    lassign [agreement::judge [agreement::values $cases/values.csv dem_ratio tt] \
        [agreement::values $cases/values.csv compliance tt]] verdict ratio estimate quotient
    list $verdict [format %.6f $estimate] [format %.3f $quotient]
} -result {pass -0.004300 1.240}

test agreement-double {a ratio error twice the estimate fails} -body {
    judged -0.0086 {-0.0043}
} -result fail

test agreement-half {a ratio error half the estimate fails} -body {
    judged -0.00215 {-0.0043}
} -result fail

test agreement-sign {a ratio error of the other sign, as from swapped outputs, fails} -body {
    judged 0.0043 {-0.0043}
} -result fail

test agreement-edges {just inside and just past the tolerance on both sides} -body {
    list [judged -0.0059 {-0.0043}] [judged -0.0061 {-0.0043}] [judged -0.00310 {-0.0043}] [judged -0.00300 {-0.0043}]
} -result {pass fail pass fail}

test agreement-order {the estimate is the mean, whatever the order of the units} -body {
    list [lindex [agreement::judge {-0.004} {-0.003 -0.005}] 2] [lindex [agreement::judge {-0.004} {-0.005 -0.003}] 2]
} -result {-0.004 -0.004}

test agreement-zero {a zero estimate cannot judge} -body {
    agreement::judge {-0.004} {0 0}
} -returnCodes error -match glob -result "*estimate is zero*"

test agreement-two-ratios {two ratio errors at one corner fail} -body {
    agreement::judge {-0.004 -0.005} {-0.004}
} -returnCodes error -match glob -result "*expected one ratio error, found 2*"

test agreement-missing-row {a missing row fails} -body {
    agreement::values $cases/values.csv dem_ratio ff_cold
} -returnCodes error -match glob -result "*has no value of dem_ratio at ff_cold*"

test agreement-missing-file {a missing file fails} -body {
    agreement::values $cases/none.csv dem_ratio tt
} -returnCodes error -match glob -result "*is missing or empty*"

test agreement-garbled {a garbled line fails} -body {
    set folder [scratch agreement_garbled]
    write_file $folder/values.csv "row,where,value,unit,netlist\ndem_ratio,tt,minus,%,layout\n"
    agreement::values $folder/values.csv dem_ratio tt
} -returnCodes error -match glob -result "*line 2 is not row,where,value,unit,netlist*"

test agreement-header {a file without signoff's header fails} -body {
    set folder [scratch agreement_header]
    write_file $folder/values.csv "dem_ratio,tt,-0.005,%,layout\n"
    agreement::values $folder/values.csv dem_ratio tt
} -returnCodes error -match glob -result "*does not begin with the header*"

test agreement-schematic {a figure from the schematic fails} -body {
    set folder [scratch agreement_schematic]
    write_file $folder/values.csv "row,where,value,unit,netlist\ndem_ratio,tt,-0.005,%,schematic\n"
    agreement::values $folder/values.csv dem_ratio tt
} -returnCodes error -match glob -result "*from the schematic netlist, not the extracted layout*"

test agreement-main {the script passes on agreeing figures and exits 1 on others} -body {
    set folder [scratch agreement_main]
    write_file $folder/values.csv "row,where,value,unit,netlist\ndem_ratio,tt,0.0053,%,layout\ncompliance,tt,-0.0043,%,layout\n"
    set good [exec tclsh $root/bench/agreement.tcl $cases/values.csv]
    set code [catch {exec tclsh $root/bench/agreement.tcl $folder/values.csv} bad]
    list [string match "agreement pass:*quotient 1.240*" $good] $code [string match "agreement fail:*" $bad]
} -result {1 1 1}

cleanupTests
