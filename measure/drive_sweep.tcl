set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here wak.tcl]
source [file join $here sweeps.tcl]

if {[llength $argv] < 5} {
    puts stderr "usage: tclsh measure/drive_sweep.tcl RUNDIR OUTDIR FREQUENCIES LEVELS CORNER..."
    exit 2
}
set corners [lassign $argv rundir outdir frequencies levels]
set levels [lsort -real $levels]
# P1dB at every frequency, the drive tables at three
set shown {1.5e9 3e9 6e9}
foreach frequency $shown {
    if {[lsearch -real $frequencies $frequency] < 0} {
        puts stderr "drive_sweep: [format %g $frequency] Hz is not among the frequencies run"
        exit 2
    }
}
file mkdir $outdir
set head [sweeps::provenance $root sweep-drive]
set failed {}

# Figures of every level at one corner and frequency, or the reason that there are none
proc sweep {folder frequency} {
    global levels
    if {[file exists [file join $folder failed]]} {
        set handle [open [file join $folder failed]]
        set reason [string trim [read $handle]]
        close $handle
        error $reason
    }
    set result {}
    foreach level $levels {
        set table [wak::read_table [file join $folder drive_$level.dat]]
        lappend result $level [sweeps::drive_figures $table $frequency $level]
    }
    return $result
}

set drive [concat $head [list \
    "# The model fitted at each corner, transient from the benches' LO source, 150 fF on each output." \
    "# Figures of the fundamental from 5 to 9 ns, the zero-crossing delay of Q behind I as its distance" \
    "# from 90 deg. Compression is against the gain at [lindex $levels 0] dBm." \
    "# One block for each corner and frequency, in the order [join $corners {, }] by [join [lmap f $shown {format %g [expr {$f / 1e9}]}] {, }] GHz."]]
set p1db [concat $head [list \
    "# Input P1dB of the model fitted at each corner, 1 dB steps from [lindex $levels 0] to [lindex $levels end] dBm." \
    "# One block a corner: [join $corners {, }]."]]
set columns "# pin_dbm gain_i_db gain_q_db compression_i_db compression_q_db imbalance_db phase_error_deg zero_crossing_error_deg image_rejection_db"
set summary [concat $head [list ""]]
set p1db_rows {}
set zero_rows {}
set drive_rows {}
set at [dict create]
set zero [dict create]

foreach corner $corners {
    if {[llength $p1db] > [llength $head] + 2} {
        lappend p1db "" ""
    }
    lappend p1db "# $corner" "# frequency_ghz p1db_i_dbm p1db_q_dbm p1db_dbm gain_small_db"
    set least {}
    foreach frequency $frequencies {
        set folder [file join $rundir $corner [sweeps::frequency_name $frequency]]
        set label "$corner [format %g [expr {$frequency / 1e9}]] GHz"
        set shown_here [expr {[lsearch -real $shown $frequency] >= 0}]
        if {$shown_here} {
            if {[llength $drive] > [llength $head] + 4} {
                lappend drive "" ""
            }
            lappend drive "# $label" $columns
        }
        if {[catch {sweep $folder $frequency} figures]} {
            lappend failed "$label: $figures"
            lappend p1db "# FAILED: $figures" [sweeps::row %9.4f [list [expr {$frequency / 1e9}] NaN NaN NaN NaN]]
            if {$shown_here} {
                lappend drive "# FAILED: $figures" [sweeps::row %9.4f [lrepeat 9 NaN]]
            }
            dict set at $corner,$frequency NaN
            continue
        }

        # P1DB
        set outputs_i {}
        set outputs_q {}
        foreach level $levels {
            lappend outputs_i [expr {$level + [dict get $figures $level gain_i_db]}]
            lappend outputs_q [expr {$level + [dict get $figures $level gain_q_db]}]
        }
        set small [dict get $figures [lindex $levels 0] gain_i_db]
        if {[catch {list [wak::p1db $levels $outputs_i] [wak::p1db $levels $outputs_q]} pair]} {
            lappend failed "$label: $pair"
            lappend p1db [sweeps::row %9.4f [list [expr {$frequency / 1e9}] NaN NaN NaN $small]]
            dict set at $corner,$frequency NaN
        } else {
            set point [wak::least $pair]
            lappend p1db [sweeps::row %9.4f [list [expr {$frequency / 1e9}] {*}$pair $point $small]]
            if {![llength $least] || $point < [lindex $least 0]} {
                set least [list $point $frequency]
            }
            dict set at $corner,$frequency $point
        }

        # DRIVE SWEEP
        if {!$shown_here} {
            continue
        }
        set small_q [dict get $figures [lindex $levels 0] gain_q_db]
        set zero_crossings {}
        set rejection {}
        foreach level $levels {
            dict with figures $level {}
            lappend drive [sweeps::row %9.4f [list $level $gain_i_db $gain_q_db \
                [expr {$small - $gain_i_db}] [expr {$small_q - $gain_q_db}] \
                $imbalance_db $phase_error_deg $zero_crossing_error_deg $image_rejection_db]]
            lappend zero_crossings [list $zero_crossing_error_deg $level]
            lappend rejection $image_rejection_db
        }
        if {[lsearch -real $levels 0] >= 0} {
            dict with figures 0 {}
            dict set zero $corner,$frequency [list $zero_crossing_error_deg $phase_error_deg [expr {$small - $gain_i_db}]]
        }
        lappend drive_rows [format "%-8s %4g %+18.2f %12g %12.2f %12.2f" $corner [expr {$frequency / 1e9}] \
            {*}[sweeps::largest $zero_crossings] [wak::least $rejection] [wak::most $rejection]]
    }

    set cells {}
    foreach frequency $shown {
        lappend cells [format %7.2f [dict get $at $corner,$frequency]]
    }
    if {[llength $least]} {
        lassign $least point frequency
        lappend p1db_rows [format "%-8s %7s %7s %7s %10.2f at %g GHz" $corner {*}$cells $point [expr {$frequency / 1e9}]]
    } else {
        lappend p1db_rows [format "%-8s %7s %7s %7s %10s" $corner {*}$cells FAILED]
    }
    foreach frequency $shown {
        if {[dict exists $zero $corner,$frequency]} {
            lassign [dict get $zero $corner,$frequency] error phase compression
            lappend zero_rows [format "%-8s %4g %+12.2f %+12.2f %12.2f" $corner [expr {$frequency / 1e9}] $error $phase $compression]
        }
    }
}

lappend summary "Input P1dB (dBm):" ""
lappend summary [format "%-8s %7s %7s %7s %10s" corner 1.5GHz 3GHz 6GHz "least, 1.5 to 6 GHz"]
lappend summary {*}$p1db_rows
lappend summary "" "At 0 dBm:" ""
lappend summary [format "%-8s %4s %12s %12s %12s" corner GHz "ZC - 90 deg" "phase (deg)" "compr. (dB)"]
lappend summary {*}$zero_rows
lappend summary "" "Over the whole drive range ([lindex $levels 0] to [lindex $levels end] dBm):" ""
lappend summary [format "%-8s %4s %18s %12s %12s %12s" corner GHz "ZC - 90 worst" "at (dBm)" "IR min (dB)" "IR max (dB)"]
lappend summary {*}$drive_rows
sweeps::finish $outdir [list drive.dat $drive p1db.dat $p1db] drive.txt $summary $failed
