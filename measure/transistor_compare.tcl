set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here wak.tcl]
source [file join $here sweeps.tcl]

if {[llength $argv] < 4} {
    puts stderr "usage: tclsh measure/transistor_compare.tcl TRANSISTORS MODEL OUTDIR CORNER..."
    exit 2
}
set corners [lassign $argv transistor_runs model_runs outdir]
file mkdir $outdir
set failed {}

# The levels of the p1db bench, so that both P1dB figures take their small-signal gain
# at the same drive, and the model row's limit for every gain
set levels {-20 -10 -6 -3 -1 0 1 2 3 4 5 6 7 8}
set gain_limit 0.5

# The drive row's limit, read from the configuration
set handle [open [file join $root signoff wakquad.toml]]
set text [read $handle]
close $handle
if {![regexp {name = "zero_crossing_drive"[^\[]*?max = ([0-9.]+)} $text -> zero_limit]} {
    puts stderr "transistor_compare: no zero_crossing_drive row in signoff/wakquad.toml"
    exit 2
}

proc printed {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "no $name in $path"
    }
    return $value
}

set head [sweeps::provenance $root sweep-compare]
set curves [concat $head [list \
    "# Gain at 6 GHz over the p1db bench's levels, the model fitted at each corner against the transistors." \
    "# One block a corner: [join $corners {, }]. diff is model minus transistors."]]
set points [concat $head [list \
    "# Input P1dB at 6 GHz, one row a corner: [join $corners {, }]." \
    "# frequency_ghz model_dbm transistors_dbm"]]
set zero [concat $head [list \
    "# The drive bench at 0 dBm, model fitted at each corner against the transistors." \
    "# One block a corner: [join $corners {, }]."]]
set summary [concat $head [list ""]]
set p1db_rows {}
set gain_rows {}
set drive_rows {}
set misses {}

foreach corner $corners {
    if {[llength $curves] > [llength $head] + 2} {
        lappend curves "" ""
    }
    lappend curves "# $corner" "# pin_dbm model_i_db transistors_i_db diff_i_db model_q_db transistors_q_db diff_q_db"

    # COMPRESSION AT 6 GHZ
    set status [catch {
        set theirs {}
        set ours {}
        foreach level $levels {
            lappend theirs [sweeps::drive_figures [wak::read_table [file join $transistor_runs p1db $corner p1db_level_$level.dat]] 6e9 $level]
            lappend ours [sweeps::drive_figures [wak::read_table [file join $model_runs $corner 6g drive_$level.dat]] 6e9 $level]
        }
    } message]
    if {$status} {
        lappend failed "$corner, compression at 6 GHz: $message"
        lappend curves "# FAILED: $message" [sweeps::row %9.4f [lrepeat 7 NaN]]
        lappend points [sweeps::row %9.4f {6 NaN NaN}]
    } else {
        set outputs {}
        set gaps {}
        foreach level $levels figures_model $ours figures_transistors $theirs {
            set values [list $level]
            foreach output {i q} {
                set a [dict get $figures_model gain_${output}_db]
                set b [dict get $figures_transistors gain_${output}_db]
                lappend values $a $b [expr {$a - $b}]
                dict lappend outputs model_$output [expr {$level + $a}]
                dict lappend outputs transistors_$output [expr {$level + $b}]
                lappend gaps [list [expr {$a - $b}] [string toupper $output] $level]
            }
            lappend curves [sweeps::row %9.4f $values]
        }
        set model [wak::least [list [wak::p1db $levels [dict get $outputs model_i]] [wak::p1db $levels [dict get $outputs model_q]]]]
        set transistors [wak::least [list [wak::p1db $levels [dict get $outputs transistors_i]] [wak::p1db $levels [dict get $outputs transistors_q]]]]
        set printed_p1db [printed [file join $transistor_runs p1db $corner post.log] input_p1db_dbm]
        if {abs($transistors - $printed_p1db) > 0.01} {
            lappend failed "$corner: P1dB of the transistors reads $transistors dBm here and $printed_p1db dBm in the bench's post.log"
        }
        set difference [expr {$model - $transistors}]
        lappend points [sweeps::row %9.4f [list 6 $model $transistors]]
        lappend p1db_rows [format "%-8s %10.2f %12.2f %+10.2f" $corner $model $transistors $difference]
        if {abs($difference) > $gain_limit} {
            lappend misses [format "%s: input P1dB at 6 GHz %.2f dBm on the model, %.2f dBm on the transistors (%+.2f dB)" \
                $corner $model $transistors $difference]
        }
        set largest [sweeps::largest $gaps]
        lassign $largest gap output level
        lappend gain_rows [format "%-8s %+12.2f %10s %6s" $corner $gap $level $output]
        set apart {}
        foreach level $levels figures_model $ours figures_transistors $theirs {
            foreach output {i q} {
                set gap [expr {[dict get $figures_model gain_${output}_db] - [dict get $figures_transistors gain_${output}_db]}]
                if {abs($gap) > $gain_limit && $level ni $apart} {
                    lappend apart $level
                }
            }
        }
        if {[llength $apart]} {
            lappend misses [format "%s: gain at 6 GHz more than %.1f dB apart at %s dBm, at most %+.2f dB (%s at %+d dBm)" \
                $corner $gain_limit [join $apart {, }] {*}$largest]
        }
    }

    # DRIVE BENCH AT 0 DBM
    if {[llength $zero] > [llength $head] + 2} {
        lappend zero "" ""
    }
    lappend zero "# $corner" "# frequency_ghz model_zero_crossing_error_deg transistors_zero_crossing_error_deg model_phase_error_deg transistors_phase_error_deg model_gain_i_db transistors_gain_i_db"
    if {[catch {printed [file join $transistor_runs drive $corner post.log] zero_crossing_error_max_deg} worst]} {
        lappend failed "$corner, drive: $worst"
        lappend zero [sweeps::row %9.4f [lrepeat 7 NaN]]
        continue
    }
    set margin [expr {$zero_limit - $worst}]
    foreach {name frequency} {1g5 1.5e9 3g 3e9 6g 6e9} {
        if {[catch {
            set theirs [sweeps::drive_figures [wak::read_table [file join $transistor_runs drive $corner drive_$name.dat]] $frequency 0]
            set ours [sweeps::drive_figures [wak::read_table [file join $model_runs $corner $name drive_0.dat]] $frequency 0]
        } message]} {
            lappend failed "$corner, drive at $name: $message"
            lappend zero [sweeps::row %9.4f [list [expr {$frequency / 1e9}] NaN NaN NaN NaN NaN NaN]]
            continue
        }
        set printed_delay [printed [file join $transistor_runs drive $corner post.log] zero_crossing_delay_${name}_deg]
        set theirs_zero [dict get $theirs zero_crossing_error_deg]
        if {abs($theirs_zero + 90.0 - $printed_delay) > 0.01} {
            lappend failed "$corner: the transistors' delay at $name reads [expr {$theirs_zero + 90}] deg here and $printed_delay deg in post.log"
        }
        set ours_zero [dict get $ours zero_crossing_error_deg]
        set gap [expr {[dict get $ours gain_i_db] - [dict get $theirs gain_i_db]}]
        lappend zero [sweeps::row %9.4f [list [expr {$frequency / 1e9}] $ours_zero $theirs_zero \
            [dict get $ours phase_error_deg] [dict get $theirs phase_error_deg] [dict get $ours gain_i_db] [dict get $theirs gain_i_db]]]
        lappend drive_rows [format "%-8s %4g %+9.2f %+9.2f %+9.2f %+9.2f %+9.2f %+9.2f %6.2f" $corner [expr {$frequency / 1e9}] \
            $gap [dict get $ours phase_error_deg] [dict get $theirs phase_error_deg] \
            $ours_zero $theirs_zero [expr {$ours_zero - $theirs_zero}] $margin]
        if {abs($gap) > $gain_limit} {
            lappend misses [format "%s: gain of I at %g GHz and 0 dBm differs by %+.2f dB" $corner [expr {$frequency / 1e9}] $gap]
        }
        if {abs($ours_zero - $theirs_zero) > $margin} {
            lappend misses [format "%s: zero-crossing delay at %g GHz and 0 dBm %+.2f deg from 90 on the model, %+.2f deg on the transistors, more apart than the drive row's margin of %.2f deg" \
                $corner [expr {$frequency / 1e9}] $ours_zero $theirs_zero $margin]
        }
    }
}

lappend summary "Input P1dB at 6 GHz (dBm), levels of the p1db bench:" ""
lappend summary [format "%-8s %10s %12s %10s" corner model transistors diff] {*}$p1db_rows
lappend summary "" "Largest gain difference at 6 GHz over those levels (model minus transistors):" ""
lappend summary [format "%-8s %12s %10s %6s" corner "diff (dB)" "at (dBm)" output] {*}$gain_rows
lappend summary "" "Drive bench at 0 dBm (model against transistors). Margin is the drive row's $zero_limit deg less the transistors' worst at the corner:" ""
lappend summary [format "%-8s %4s %9s %9s %9s %9s %9s %9s %6s" corner GHz "gain diff" "PE model" "PE trans" "ZC model" "ZC trans" "ZC diff" margin]
lappend summary {*}$drive_rows
lappend summary "" "Disagreements:" ""
if {[llength $misses]} {
    lappend summary {*}[lmap miss $misses {string cat "* " $miss}]
} else {
    lappend summary none
}
sweeps::finish $outdir [list compression_6g.dat $curves p1db_6g.dat $points drive_0dbm.dat $zero] transistors.txt $summary $failed
