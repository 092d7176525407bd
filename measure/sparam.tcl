source [file join [file dirname [info script]] wak.tcl]
source [file join [file dirname [info script]] common.tcl]
wak::arguments 1 1 "tclsh measure/sparam.tcl RUNDIR"

set folder [lindex $argv 0]
set ac [wak::read_table [file join $folder sparam_ac.dat]]
set sp [wak::read_table [file join $folder sparam_sp.dat]]

# 1 V of EMF, 0.5 V available
set available 0.5

# STAGE OUTPUTS
set stages {
    pair {xdut.xbuffer.colp xdut.xbuffer.coln}
    pre_ef {xdut.xbuffer.efp xdut.xbuffer.efn}
    buffer {xdut.ppf_inp xdut.ppf_inn}
    ppf_i {xdut.xcore.ppf_ip xdut.xcore.ppf_in}
    ppf_q {xdut.xcore.ppf_qp xdut.xcore.ppf_qn}
    out_i {ip in}
    out_q {qp qn}
}

set frequencies [wak::column $ac frequency]
set gains [dict create]
set imbalances {}
set errors {}
set rejections {}
for {set index 0} {$index < [llength $frequencies]} {incr index} {
    foreach {stage nodes} $stages {
        set gain [wak::db [expr {[wak::amplitude [wak::difference $ac {*}$nodes $index]] / $available}]]
        dict lappend gains $stage $gain
    }
    set i [wak::difference $ac ip in $index]
    set q [wak::difference $ac qp qn $index]
    lassign [wak::balance $i $q] imbalance error
    lappend imbalances $imbalance
    lappend errors $error
    lappend rejections [wak::image_rejection_db $imbalance $error]
}

# INPUT MATCH
set vswrs {}
foreach re [wak::column $sp s_1_1] im [wak::column $sp s_1_1.im] {
    set gamma [expr {hypot($re, $im)}]
    lappend vswrs [expr {$gamma < 1 ? (1 + $gamma) / (1 - $gamma) : 1e9}]
}

set absolute {}
foreach value $imbalances {
    lappend absolute [expr {abs($value)}]
}
set magnitudes {}
foreach value $errors {
    lappend magnitudes [expr {abs($value)}]
}

wak::report vswr_max [wak::most $vswrs]
wak::report gain_min_db [wak::least [concat [dict get $gains out_i] [dict get $gains out_q]]]
wak::report imbalance_max_db [wak::most $absolute]
wak::report phase_error_max_deg [wak::most $magnitudes]
wak::report phase_error_worst_deg [wak::worst $errors]
wak::report image_rejection_min_db [wak::least $rejections]
foreach {stage nodes} $stages {
    wak::report gain_${stage}_min_db [wak::least [dict get $gains $stage]]
    wak::report gain_${stage}_6g_db [lindex [dict get $gains $stage] end]
}
report_vb_pair_shift [file join $folder sparam_op.dat]
