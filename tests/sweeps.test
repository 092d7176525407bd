package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure wak.tcl]
source [file join $root measure sweeps.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# A transient table of the four outputs over whole periods: I of amplitude a_i, Q of
# amplitude a_q lagging I by lag_deg, each with a third harmonic of relative size third,
# Q's lagging I's by third_lag_deg of the harmonic's own cycle
proc outputs {frequency a_i a_q lag_deg {third 0.0} {third_lag_deg {}} {periods 8} {perperiod 64}} {
    if {$third_lag_deg eq ""} {
        set third_lag_deg [expr {3 * $lag_deg}]
    }
    set pi [expr {acos(-1)}]
    set table [dict create time {} ip {} in {} qp {} qn {}]
    set step [expr {1.0 / ($frequency * $perperiod)}]
    set start 5e-9
    for {set index 0} {$index <= $periods * $perperiod} {incr index} {
        set time [expr {$start + $index * $step}]
        set angle [expr {2 * $pi * $frequency * $time}]
        set late [expr {$angle - $lag_deg * $pi / 180.0}]
        set i [expr {$a_i * (cos($angle) + $third * cos(3 * $angle))}]
        set q [expr {$a_q * (cos($late) + $third * cos(3 * $angle - $third_lag_deg * $pi / 180.0))}]
        dict lappend table time $time
        dict lappend table ip [expr {0.9 + $i / 2}]
        dict lappend table in [expr {0.9 - $i / 2}]
        dict lappend table qp [expr {0.9 + $q / 2}]
        dict lappend table qn [expr {0.9 - $q / 2}]
    }
    return $table
}

# AVAILABLE VOLTAGE

test available-0dbm {0 dBm puts 0.447 V peak across 100 ohm, not 0.224 or 0.894} -body {
    near [sweeps::available_v 0] 0.44721 1e-5
} -result 1

test available-10db {10 dB more is 3.162 times the voltage} -body {
    near [expr {[sweeps::available_v 10] / [sweeps::available_v 0]}] 3.16228 1e-5
} -result 1

# DRIVE FIGURES

test drive-known {I of 0.4 V and Q of 0.2 V lagging by 93 deg at 0 dBm} -body {
    set figures [sweeps::drive_figures [outputs 6e9 0.4 0.2 93] 6e9 0]
    list [near [dict get $figures gain_i_db] [expr {20 * log10(0.4 / 0.44721)}] 1e-3] \
        [near [dict get $figures gain_q_db] [expr {20 * log10(0.2 / 0.44721)}] 1e-3] \
        [near [dict get $figures imbalance_db] 6.0206 1e-3] \
        [near [dict get $figures phase_error_deg] 3.0 1e-6] \
        [near [dict get $figures zero_crossing_error_deg] 3.0 1e-3] \
        [near [dict get $figures image_rejection_db] [wak::image_rejection_db 6.0206 3.0] 1e-3]
} -result {1 1 1 1 1 1}

test drive-early {Q lagging by 87 deg reads -3 in phase and in zero crossings} -body {
    set figures [sweeps::drive_figures [outputs 1.5e9 0.3 0.3 87] 1.5e9 -10]
    list [near [dict get $figures phase_error_deg] -3.0 1e-6] [near [dict get $figures zero_crossing_error_deg] -3.0 1e-3] \
        [near [dict get $figures imbalance_db] 0.0 1e-9]
} -result {1 1 1}

test drive-swapped {Q leading I is 180 deg off in both figures} -body {
    set figures [sweeps::drive_figures [outputs 3e9 0.3 0.3 -90] 3e9 0]
    list [near [expr {abs([dict get $figures phase_error_deg])}] 180 1e-6] [near [dict get $figures zero_crossing_error_deg] 180 1e-3]
} -result {1 1}

test drive-level {the same outputs at 10 dB more drive read 10 dB less gain} -body {
    set table [outputs 3e9 0.3 0.3 90]
    expr {[dict get [sweeps::drive_figures $table 3e9 0] gain_i_db] - [dict get [sweeps::drive_figures $table 3e9 10] gain_i_db]}
} -match glob -result 10.0*

test drive-third-delayed {a third harmonic delayed with the fundamental leaves the crossings in quadrature} -body {
    set figures [sweeps::drive_figures [outputs 3e9 0.3 0.3 90 0.1] 3e9 0]
    list [near [dict get $figures phase_error_deg] 0.0 1e-6] [near [dict get $figures zero_crossing_error_deg] 0.0 1e-3]
} -result {1 1}

test drive-third-early {a third harmonic of Q 45 deg early in its own cycle moves Q's crossings about 5 deg early, not the fundamental} -body {
    set figures [sweeps::drive_figures [outputs 3e9 0.3 0.3 90 0.1 315] 3e9 0]
    set error [dict get $figures zero_crossing_error_deg]
    list [near [dict get $figures phase_error_deg] 0.0 1e-6] [near [dict get $figures gain_q_db] [expr {20 * log10(0.3 / 0.44721)}] 1e-3] \
        [expr {$error < -3.0 && $error > -7.0}]
} -result {1 1 1}

test drive-missing {a table without QN is refused} -body {
    set table [outputs 3e9 0.3 0.3 90]
    dict unset table qn
    sweeps::drive_figures $table 3e9 0
} -returnCodes error -match glob -result {*no column 'qn'*}

test drive-short {less than a period is refused} -body {
    sweeps::drive_figures [outputs 3e9 0.3 0.3 90 0.0 {} 0 64] 3e9 0
} -returnCodes error -match glob -result {*}

# SMALL SIGNAL

test ac-known {0.25 V at I and 0.5 V at Q lagging by 90 deg from a 1 V EMF} -body {
    set table [dict create frequency {3e9} ip {0.125} ip.im {0.0} in {-0.125} in.im {0.0} \
        qp {0.0} qp.im {-0.25} qn {0.0} qn.im {0.25}]
    set figures [sweeps::ac_figures $table 0]
    list [near [dict get $figures gain_i_db] -6.0206 1e-4] [near [dict get $figures gain_q_db] 0.0 1e-9] \
        [near [dict get $figures imbalance_db] -6.0206 1e-4] [near [dict get $figures phase_error_deg] 0.0 1e-9]
} -result {1 1 1 1}

# ROWS AND POINTS

test row-at {6 GHz is found among values printed to nine digits} -body {
    sweeps::row_at {5.00000000e+08 5.75000000e+09 6.00000000e+09 6.25000000e+09} 6e9
} -result 2

test row-missing {a frequency not swept is refused} -body {
    sweeps::row_at {5e8 1e9 1.5e9} 1.25e9
} -returnCodes error -match glob -result {*no row at 1.25e+09*}

test frequency-name {run folders 1g5, 3g and 5g5} -body {
    list [sweeps::frequency_name 1.5e9] [sweeps::frequency_name 3e9] [sweeps::frequency_name 5.5e9]
} -result {1g5 3g 5g5}

test disagreements {only points more than 0.5 dB apart, either way, in the order given} -body {
    set found [sweeps::disagreements {{a -2.0 -2.6} {b -1.0 -1.4} {c -3.0 -2.2} {d 0.0 0.5}} 0.5]
    list [lmap point $found {lindex $point 0}] [near [lindex $found 0 3] 0.6 1e-9] [near [lindex $found 1 3] -0.8 1e-9]
} -result {{a c} 1 1}

test largest-orders {the largest magnitude wins in either order, sign and label kept} -body {
    list [sweeps::largest {{1.0 a} {-3.0 b} {2.0 c}}] [sweeps::largest {{2.0 c} {-3.0 b} {1.0 a}}]
} -result {{-3.0 b} {-3.0 b}}

test largest-empty {nothing to choose from is refused} -body {
    sweeps::largest {}
} -returnCodes error -match glob -result {*nothing*}

# RESULTS FILES

test row-missing-figure {a missing figure is written as NaN, the rest in fixed columns} -body {
    sweeps::row %7.2f {1.5 NaN -0.126}
} -result {   1.50        NaN   -0.13}

cleanupTests
