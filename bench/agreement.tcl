# usage: tclsh bench/agreement.tcl ?-corner tt? VALUES.csv
# the dc bench's ratio error against a hand estimate from the compliance of the units: every
# unit spends five states on the hot output and one on the cold, so the averaged ratio is off
# by the mean change of a unit current between the cold and the hot voltage

source [file join [file dirname [file normalize [info script]]] values.tcl]

namespace eval agreement {
    # a factor of 2 either way, or a sign, must fail
    variable tolerance 1.4
}

# values of one row at one place, from signoff's values.csv
proc agreement::values {path row where} {
    set found {}
    foreach entry [values::load [list $path]] {
        lassign $entry name place value unit netlist
        if {$name eq $row && $place eq $where} {
            if {$netlist ne "layout"} {
                error "'$path' gives $row at $where from the $netlist netlist, not the extracted layout"
            }
            lappend found $value
        }
    }
    if {![llength $found]} {
        error "'$path' has no value of $row at $where"
    }
    return $found
}

proc agreement::judge {ratio_values compliance_values} {
    variable tolerance
    if {[llength $ratio_values] != 1} {
        error "expected one ratio error, found [llength $ratio_values]"
    }
    set ratio [lindex $ratio_values 0]
    set estimate [expr {[tcl::mathop::+ {*}$compliance_values] / [llength $compliance_values]}]
    if {$estimate == 0} {
        error "the compliance estimate is zero, so no ratio can be judged against it"
    }
    set quotient [expr {$ratio / $estimate}]
    set verdict [expr {$quotient >= 1.0 / $tolerance && $quotient <= $tolerance ? "pass" : "fail"}]
    return [list $verdict $ratio $estimate $quotient]
}

proc agreement::main {argv} {
    set corner tt
    if {[lindex $argv 0] eq "-corner"} {
        set argv [lassign $argv -> corner]
    }
    if {[llength $argv] != 1} {
        error "usage: agreement.tcl ?-corner NAME? VALUES.csv"
    }
    set path [lindex $argv 0]
    set ratio [agreement::values $path dem_ratio $corner]
    set compliance [agreement::values $path compliance $corner]
    lassign [agreement::judge $ratio $compliance] verdict measured estimate quotient
    puts [format "agreement %s: ratio error %.6f %% at %s, mean of %d compliance values %.6f %%, quotient %.3f (allowed %.3f to %.3f)" \
        $verdict $measured $corner [llength $compliance] $estimate $quotient [expr {1.0 / $agreement::tolerance}] $agreement::tolerance]
    return [expr {$verdict eq "pass"}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {agreement::main $argv} passed]} {
        puts stderr "agreement: $passed"
        exit 1
    }
    exit [expr {!$passed}]
}
