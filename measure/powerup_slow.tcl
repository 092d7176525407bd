# The peaks on the way up a 1 ms supply ramp, and whether it ends in the live state that
# the op point finds.
# usage: tclsh measure/powerup_slow.tcl RUNDIR
set here [file dirname [file normalize [info script]]]
source [file join $here wak.tcl]
source [file join $here common.tcl]

set folder [lindex $argv 0]
set op [wak::read_table [file join $folder powerup_op.dat]]
set slow [wak::read_table [file join $folder powerup_slow.dat]]

report_ramp $op $slow slow_
