set here [file dirname [file normalize [info script]]]
source [file join $here wak.tcl]
source [file join $here common.tcl]
source [file join [file dirname $here] tools probes.tcl]
wak::arguments 5 -1 "tclsh measure/p1db.tcl RUNDIR FREQUENCY LEVEL LEVEL LEVEL..."

set folder [lindex $argv 0]
set frequency [lindex $argv 1]
set levels [lrange $argv 2 end]
if {[llength $levels] < 3} {
    error "p1db: name three or more input levels"
}

set outputs_i {}
set outputs_q {}
foreach level $levels {
    set table [wak::read_table [file join $folder p1db_level_$level.dat]]
    set times [wak::column $table time]
    set start [lindex $times 0]
    lappend outputs_i [wak::db [wak::amplitude [wak::fundamental $times [differential $table ip in] $frequency $start]]]
    lappend outputs_q [wak::db [wak::amplitude [wak::fundamental $times [differential $table qp qn] $frequency $start]]]
}
set i [wak::p1db $levels $outputs_i]
set q [wak::p1db $levels $outputs_q]
wak::report input_p1db_i_dbm $i
wak::report input_p1db_q_dbm $q
set p1db [wak::least [list $i $q]]
wak::report input_p1db_dbm $p1db

# Least Vce of every HBT at the first level at or above the compression point
set hbts [probes::top_hbts [file join [file dirname $here] circuits]]
set level [level_at_or_above $levels $p1db]
lassign [least_vce [wak::read_table [file join $folder p1db_level_$level.dat]] $hbts] vce path
wak::report vce_min_p1db_v $vce
puts "note: least HBT Vce at the P1dB drive is on $path at $level dBm"
wak::report gain_small_i_db [expr {[lindex $outputs_i 0] - 20.0 * log10(sqrt(200e-3 * pow(10, [lindex $levels 0] / 10.0)))}]
report_vb_pair_shift [file join $folder p1db_op.dat]
