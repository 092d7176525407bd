# The peaks on the way up a 1 ms supply ramp, and whether it ends in the live state that
# the op point finds.
# usage: tclsh measure/powerup_slow.tcl RUNDIR
set here [file dirname [file normalize [info script]]]
source [file join $here wak.tcl]
source [file join $here common.tcl]

set folder [lindex $argv 0]
set op [wak::read_table [file join $folder powerup_op.dat]]
set slow [wak::read_table [file join $folder powerup_slow.dat]]

set supply [supply_current $slow]
set vmir [wak::column $slow v(xdut.vmir)]
wak::report slow_idd_peak_pct [expr {100.0 * [peak_over_final $supply] / [lindex $supply end]}]
wak::report slow_vmir_peak_mv [expr {1000.0 * [peak_over_final $vmir]}]

lassign [live_error $op $slow] error idd live_idd
wak::report slow_live_error_pct $error
wak::report slow_idd_final_ma [expr {1000.0 * $idd}]
wak::report slow_idd_live_ma [expr {1000.0 * $live_idd}]
