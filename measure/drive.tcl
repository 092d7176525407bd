set here [file dirname [file normalize [info script]]]
source [file join $here wak.tcl]
source [file join $here common.tcl]
source [file join [file dirname $here] tools probes.tcl]
wak::arguments 1 1 "tclsh measure/drive.tcl RUNDIR"

set folder [lindex $argv 0]
set hbts [probes::top_hbts [file join [file dirname $here] circuits]]
set schematic_hbts [probes::top_hbts [file join [file dirname $here] circuits] schematic]
set runs {1g5 1.5e9 3g 3e9 6g 6e9}
set labels {1g5 "1.5 GHz" 3g "3 GHz" 6g "6 GHz"}

# Per HBT: largest and least Vce over a table
proc vce_span {table hbt} {
    lassign $hbt path collector base emitter
    set values {}
    foreach c [node_voltage $table $collector] e [node_voltage $table $emitter] {
        lappend values [expr {$c - $e}]
    }
    list [wak::most $values] [wak::least $values]
}

set vce_max {}
set vce_min {}
set idd {}
set imbalances {}
set errors {}
set delays {}
set pp_imbalances {}
set ef_least {}

# IDLE
set idle [wak::read_table [file join $folder drive_idle.dat]]
set times [wak::column $idle time]
lappend idd [expr {-1000.0 * [wak::mean $times [wak::column $idle i(vcc)] [lindex $times 0]]}]
foreach hbt $hbts {
    lappend vce_max [lindex [vce_span $idle $hbt] 0]
}
set dc_least [least_vce $idle $hbts]

# 0 DBM AT EACH FREQUENCY
foreach {name frequency} $runs {
    set table [wak::read_table [file join $folder drive_$name.dat]]
    set times [wak::column $table time]
    set start [lindex $times 0]
    set i [differential $table ip in]
    set q [differential $table qp qn]

    lassign [wak::balance [wak::fundamental $times $i $frequency $start] [wak::fundamental $times $q $frequency $start]] imbalance error
    lappend imbalances [expr {abs($imbalance)}]
    lappend errors $error
    set delay [wak::delay_deg $times $i $q $frequency $start]
    lappend delays $delay
    lappend pp_imbalances [expr {abs([wak::db [expr {[wak::pp $times $i $start] / [wak::pp $times $q $start]}]])}]
    lappend idd [expr {-1000.0 * [wak::mean $times [wak::column $table i(vcc)] $start]}]

    lassign [least_vce $table $hbts] least path
    lappend vce_min [list $least $path [dict get $labels $name]]
    foreach hbt $hbts schematic $schematic_hbts {
        lappend vce_max [lindex [vce_span $table $hbt] 0]
        if {[probes::is_follower $hbt]} {
            # extracted name first, and the schematic's under signoff sim --schematic
            set column @q.[lindex $hbt 0].qnpn13g2\[ie\]
            if {![dict exists $table $column]} {
                set column @q.[lindex $schematic 0].qnpn13g2\[ie\]
            }
            set current [wak::column $table $column]
            lappend ef_least [list [expr {-1000.0 * [wak::most $current]}] [lindex $hbt 0] $name]
        }
    }
    wak::report zero_crossing_delay_${name}_deg $delay
    wak::report phase_error_${name}_deg $error
    wak::report imbalance_${name}_db $imbalance
}

wak::report imbalance_max_db [wak::most $imbalances]
set magnitudes {}
foreach error $errors {
    lappend magnitudes [expr {abs($error)}]
}
wak::report phase_error_max_deg [wak::most $magnitudes]
wak::report vce_max_v [wak::most $vce_max]
wak::report vce_min_dc_v [lindex $dc_least 0]
puts "note: least DC Vce is on [lindex $dc_least 1]"
set cycle_least [lindex [lsort -real -index 0 $vce_min] 0]
wak::report vce_min_cycle_v [lindex $cycle_least 0]
puts "note: least Vce over the 0 dBm cycle is on [lindex $cycle_least 1] at [lindex $cycle_least 2]"
set floor [lindex [lsort -real -index 0 [list [linsert $dc_least end DC] $cycle_least]] 0]
wak::report vce_min_v [lindex $floor 0]
puts "note: least HBT Vce at DC and over the 0 dBm cycle is [format %.3f [lindex $floor 0]] V on [lindex $floor 1] at [lindex $floor 2], of [llength $hbts] HBTs"
wak::report idd_ma [wak::most $idd]
set worst_delay {}
foreach delay $delays {
    lappend worst_delay [expr {$delay - 90.0}]
}
wak::report zero_crossing_error_max_deg [expr {abs([wak::worst $worst_delay])}]
wak::report pp_imbalance_max_db [wak::most $pp_imbalances]
if {![llength $ef_least]} {
    error "drive: no emitter follower found under the top cell"
}
set weakest [lindex [lsort -real -index 0 $ef_least] 0]
wak::report ef_current_min_ma [lindex $weakest 0]
puts "note: least emitter-follower current is on [lindex $weakest 1] at [lindex $weakest 2]"
report_vb_pair_shift [file join $folder drive_op.dat]
