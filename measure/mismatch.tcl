set here [file dirname [file normalize [info script]]]
source [file join $here wak.tcl]
wak::arguments 1 1 "tclsh measure/mismatch.tcl RUNDIR"

set folder [lindex $argv 0]

# A sample whose bias did not start has outputs of a few uV, and its phase is noise
set alive_ma 15.0
set op [wak::read_table [file join $folder mismatch_op.dat]]
set idd_ma [expr {-1000.0 * [lindex [wak::column $op idd] 0]}]
set vmir [lindex [wak::column $op vmir] 0]
if {$idd_ma < $alive_ma} {
    puts stderr [format "mismatch: the sample is dead, %.3g mA of supply current (at least %g) and VMIR at %.3g V" $idd_ma $alive_ma $vmir]
    exit 1
}

set table [wak::read_table [file join $folder mismatch_ac.dat]]
lassign [wak::balance [wak::difference $table ip in] [wak::difference $table qp qn]] imbalance error
wak::report phase_error_deg $error
wak::report imbalance_db $imbalance
