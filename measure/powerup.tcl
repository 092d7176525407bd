set here [file dirname [file normalize [info script]]]
source [file join $here wak.tcl]
source [file join $here common.tcl]
wak::arguments 1 1 "tclsh measure/powerup.tcl RUNDIR"

set folder [lindex $argv 0]
set ramp_end 110e-9
set ripple_from 1.6e-6

set op [wak::read_table [file join $folder powerup_op.dat]]

set fast [wak::read_table [file join $folder powerup_fast.dat]]
set times [wak::column $fast time]
set supply [supply_current $fast]
wak::report settle_ns [expr {1e9 * [wak::settle $times $supply $ramp_end 0.01]}]

# A bias-loop oscillation is common to both sides and cancels in the differential
# outputs, so the ripple is read on each single-ended output and on the bias lines.
lassign [largest_ripple $fast {ip in qp qn xdut.vmir xdut.vb_pair} $ripple_from] ripple
wak::report idle_ripple_mv [expr {1000.0 * $ripple}]

report_ramp $op $fast ""
