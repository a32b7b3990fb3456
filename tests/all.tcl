package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# a failing case listed here stays in the run but does not fail it
set listed {}
if {[file exists $here/misses.txt]} {
    set handle [open $here/misses.txt]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend listed [lindex $line 0]
        }
    }
    close $handle
}

set failed_names {}
proc record_failure {name} {
    lappend ::failed_names $name
}
tcltest::configure -testdir $here -singleproc 1 -verbose e {*}$argv

# collect each failed test name from the result messages
rename tcltest::test tcltest::original_test
proc tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::original_test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        ::record_failure $name
    }
}

# each file ends in cleanupTests, which resets the counts
set passed 0
set failed 0
rename tcltest::cleanupTests tcltest::original_cleanupTests
proc tcltest::cleanupTests {args} {
    incr ::passed $::tcltest::numTests(Passed)
    incr ::failed $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::original_cleanupTests {*}$args]
}

# -file narrows the run to the files that match its patterns
set patterns [tcltest::configure -file]
foreach file [lsort [glob -directory $here *.test]] {
    set chosen 0
    foreach pattern $patterns {
        if {[string match $pattern [file tail $file]]} {
            set chosen 1
        }
    }
    if {!$chosen} {
        continue
    }
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file]: error: $message"
        incr failed
        lappend failed_names [file tail $file]
    }
}

set misses {}
set unlisted {}
foreach name $failed_names {
    if {$name in $listed} {
        lappend misses $name
    } else {
        lappend unlisted $name
    }
}
if {[llength $misses]} {
    puts "listed misses: [join $misses {, }]"
}
if {[llength $unlisted]} {
    puts "failed: [join $unlisted {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] ? 1 : 0}]
