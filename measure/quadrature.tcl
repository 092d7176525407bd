source [file join [file dirname [info script]] wak.tcl]
source [file join [file dirname [info script]] common.tcl]
wak::arguments 2 2 "tclsh measure/quadrature.tcl RUNDIR FREQUENCY"

lassign $argv folder frequency
set table [wak::read_table [file join $folder quadrature_tran.dat]]
set times [wak::column $table time]
set i [differential $table ip in]
set q [differential $table qp qn]
set start [lindex $times 0]

wak::report phase_deg [wak::delay_deg $times $i $q $frequency $start]
wak::report swing_min_mv [expr {1000.0 * [wak::least [list [wak::pp $times $i $start] [wak::pp $times $q $start]]]}]
report_vb_pair_shift [file join $folder quadrature_op.dat]
