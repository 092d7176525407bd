source [file join [file dirname [info script]] wak.tcl]
wak::arguments 1 1 "tclsh measure/quad_core.tcl RUNDIR"

set folder [lindex $argv 0]
set ac [wak::read_table [file join $folder quad_core_ac.dat]]

# 1 V differential source
set gains_i {}
set gains_q {}
set imbalances {}
set errors {}
set frequencies [wak::column $ac frequency]
for {set index 0} {$index < [llength $frequencies]} {incr index} {
    set i [wak::difference $ac ip in $index]
    set q [wak::difference $ac qp qn $index]
    lappend gains_i [wak::db [wak::amplitude $i]]
    lappend gains_q [wak::db [wak::amplitude $q]]
    lassign [wak::balance $i $q] imbalance error
    lappend imbalances [expr {abs($imbalance)}]
    lappend errors [expr {abs($error)}]
}

set top -1
foreach frequency $frequencies {
    if {abs($frequency - 6e9) < 1e3} {
        set top [lsearch -exact $frequencies $frequency]
    }
}
if {$top < 0} {
    error "quad_core: [file join $folder quad_core_ac.dat] has no row at 6 GHz"
}

wak::report gain_i_min_db [wak::least $gains_i]
wak::report gain_q_min_db [wak::least $gains_q]
wak::report gain_i_6g_db [lindex $gains_i $top]
wak::report imbalance_max_db [wak::most $imbalances]
wak::report phase_error_max_deg [wak::most $errors]
