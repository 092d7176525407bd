set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here wak.tcl]
source [file join $here sweeps.tcl]

if {[llength $argv] < 4} {
    puts stderr "usage: tclsh measure/frequency_sweep.tcl RUNDIR FITS OUTDIR CORNER..."
    exit 2
}
set corners [lassign $argv rundir fits outdir]
file mkdir $outdir
set head [sweeps::provenance $root sweep-frequency]
set band {1.5e9 6e9}
# the model row's limit, used here at every point of the transistors' table
set limit 0.5

set sweep [concat $head [list \
    "# The model fitted at each corner, LO port of 1 V EMF, 150 fF on each output." \
    "# Gain is referred to the 0.5 V available. One block a corner: [join $corners {, }]."]]
set check [concat $head [list \
    "# The model against the transistors' small-signal table of the same fit (reference_ac.dat)." \
    "# One block a corner: [join $corners {, }]. diff is model minus transistors."]]
set summary [concat $head [list ""]]
set failed {}
set misses {}

lappend summary "Worst over 1.5 to 6 GHz, and over 0.5 to 8 GHz in parentheses:" ""
lappend summary [format "%-8s %17s %17s %17s %17s" corner "gain min (dB)" "imbalance (dB)" "phase error (deg)" "image rej. (dB)"]

foreach corner $corners {
    if {[llength $sweep] > [llength $head] + 2} {
        lappend sweep "" ""
        lappend check "" ""
    }
    lappend sweep "# $corner" "# frequency_ghz gain_i_db gain_q_db imbalance_db phase_error_deg image_rejection_db"
    lappend check "# $corner" "# frequency_ghz model_i_db transistors_i_db diff_i_db model_q_db transistors_q_db diff_q_db transistors_imbalance_db transistors_phase_error_deg model_phase_error_deg transistors_image_rejection_db model_image_rejection_db"

    # MODEL SWEEP
    set mark [file join $rundir $corner failed]
    if {[file exists $mark]} {
        set handle [open $mark]
        set reason [string trim [read $handle]]
        close $handle
    } elseif {[catch {wak::read_table [file join $rundir $corner frequency.dat]} table]} {
        set reason $table
    } else {
        set reason ""
    }
    if {$reason ne ""} {
        lappend failed "$corner: $reason"
        lappend sweep "# FAILED: $reason" [sweeps::row %10.4f {NaN NaN NaN NaN NaN NaN}]
        lappend check "# FAILED: $reason" [sweeps::row %10.4f [lrepeat 12 NaN]]
        lappend summary [format "%-8s FAILED: %s" $corner $reason]
        continue
    }

    set frequencies [wak::column $table frequency]
    set worst [dict create]
    for {set row 0} {$row < [llength $frequencies]} {incr row} {
        set f [lindex $frequencies $row]
        set figures [sweeps::ac_figures $table $row]
        dict with figures {}
        lappend sweep [sweeps::row %10.4f [list [expr {$f / 1e9}] $gain_i_db $gain_q_db $imbalance_db $phase_error_deg $image_rejection_db]]
        foreach span {all band} {
            if {$span eq "band" && ($f < [lindex $band 0] * (1 - 1e-9) || $f > [lindex $band 1] * (1 + 1e-9))} {
                continue
            }
            dict lappend worst $span.gain $gain_i_db $gain_q_db
            dict lappend worst $span.imbalance [expr {abs($imbalance_db)}]
            dict lappend worst $span.error [expr {abs($phase_error_deg)}]
            dict lappend worst $span.rejection $image_rejection_db
        }
    }
    set cells {}
    foreach {name pick} {gain least imbalance most error most rejection least} {
        lappend cells [format "%7.3f (%7.3f)" [wak::$pick [dict get $worst band.$name]] [wak::$pick [dict get $worst all.$name]]]
    }
    lappend summary [format "%-8s %17s %17s %17s %17s" $corner {*}$cells]

    # AGAINST THE TRANSISTORS
    if {[catch {wak::read_table [file join $fits $corner reference_ac.dat]} reference]} {
        lappend failed "$corner: $reference"
        lappend check "# FAILED: $reference" [sweeps::row %10.4f [lrepeat 12 NaN]]
        continue
    }
    set points {}
    set rows 0
    foreach f [wak::column $reference frequency] {
        set theirs [sweeps::ac_figures $reference $rows]
        incr rows
        if {[catch {sweeps::row_at $frequencies $f} row]} {
            lappend failed "$corner: $row"
            continue
        }
        set ours [sweeps::ac_figures $table $row]
        set values [list [expr {$f / 1e9}]]
        foreach output {i q} {
            set model [dict get $ours gain_${output}_db]
            set transistors [dict get $theirs gain_${output}_db]
            lappend values $model $transistors [expr {$model - $transistors}]
            lappend points [list [format "%-8s %5.2f GHz %s" $corner [expr {$f / 1e9}] [string toupper $output]] $model $transistors]
        }
        lappend values [dict get $theirs imbalance_db] [dict get $theirs phase_error_deg] [dict get $ours phase_error_deg] \
            [dict get $theirs image_rejection_db] [dict get $ours image_rejection_db]
        lappend check [sweeps::row %10.4f $values]
    }
    lappend misses {*}[sweeps::disagreements $points $limit]
}

lappend summary "" "Model gain against the transistors' small-signal table, points more than $limit dB apart:" ""
if {[llength $misses]} {
    lappend summary [format "%-23s %10s %16s %10s" point "model (dB)" "transistors (dB)" "diff (dB)"]
    foreach miss $misses {
        lappend summary [format "%-23s %10.3f %16.3f %+10.3f" {*}$miss]
    }
} else {
    lappend summary "none"
}
sweeps::finish $outdir [list frequency.dat $sweep frequency_reference.dat $check] frequency.txt $summary $failed
