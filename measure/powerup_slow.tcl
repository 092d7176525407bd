set here [file dirname [file normalize [info script]]]
source [file join $here wak.tcl]
source [file join $here common.tcl]
wak::arguments 1 1 "tclsh measure/powerup_slow.tcl RUNDIR"

set folder [lindex $argv 0]
set op [wak::read_table [file join $folder powerup_op.dat]]
set slow [wak::read_table [file join $folder powerup_slow.dat]]

report_ramp $op $slow slow_
