# stands in for netgen: the first argument is a stored result, which is
# copied to the output file that tap_lvs names last
file copy -force [lindex $argv 0] [lindex $argv end]
