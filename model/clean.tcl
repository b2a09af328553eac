# Empty a build folder of an earlier run, so that no result of it is read again
#   tclsh model/clean.tcl build/NAME
if {[llength $argv] != 1 || ![string match build/* [lindex $argv 0]]} {
    puts stderr "usage: tclsh model/clean.tcl build/NAME"
    exit 1
}
file delete -force [lindex $argv 0]
file mkdir [lindex $argv 0]
