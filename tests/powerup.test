package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure wak.tcl]
source [file join $root measure common.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Figures that a measurement script prints, as a dict
proc figures {script folder} {
    set output [exec [info nameofexecutable] [file join $::root measure $script] $folder 2>@1]
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# PEAKS

test peak-known {a run that peaks at 1.3 and ends at 1.0 is 0.3 over, not -0.3 or 0.6} -body {
    near [peak_over_final {0 0.5 1.3 1.0}] 0.3 1e-12
} -result 1

test peak-monotonic {a run that rises to its end has no peak over it} -body {
    peak_over_final {0 0.2 0.7 0.9}
} -result 0.0

test peak-empty {no values are refused} -body {
    peak_over_final {}
} -returnCodes error -match glob -result {*no values*}

test supply-sign {the source current into the supply reads as a positive current} -body {
    supply_current [dict create vcc#branch {-0.02 -0.025}]
} -result {0.02 0.025}

# RIPPLE

test ripple-largest {the largest peak-to-peak wins in either order of the columns and of their sizes} -body {
    set table [dict create time {0 1 2 3} a {9 1.0 1.2 1.0} b {-9 2.0 2.5 2.0}]
    set swapped [dict create time {0 1 2 3} a {-9 2.0 2.5 2.0} b {9 1.0 1.2 1.0}]
    lassign [largest_ripple $table {a b} 1] first where_first
    lassign [largest_ripple $table {b a} 1] second where_second
    lassign [largest_ripple $swapped {a b} 1] third where_third
    list [near $first 0.5 1e-12] $where_first [near $second 0.5 1e-12] [near $third 0.5 1e-12] $where_third
} -result {1 b 1 1 a}

test ripple-window {samples before the window start are left out} -body {
    lassign [largest_ripple [dict create time {0 1 2} a {5 1.0 1.1}] a 1] ripple
    near $ripple 0.1 1e-12
} -result 1

test ripple-missing {a missing bias line is refused} -body {
    largest_ripple [dict create time {0 1} ip {1 1}] {ip xdut.vb_pair} 0
} -returnCodes error -match glob -result {*no column*}

# SCRIPTS ON KNOWN RUNS

test powerup-known {25 % and 12 mV over the end, 90 ns settling, 0.8 mV of ripple common to IP and IN} -body {
    set found [figures powerup.tcl [file join $cases powerup_known]]
    list [near [dict get $found idd_peak_pct] 25.0 1e-3] [near [dict get $found vmir_peak_mv] 12.0 1e-3] \
        [near [dict get $found settle_ns] 90.0 1e-3] [near [dict get $found idle_ripple_mv] 0.8 1e-3] \
        [near [dict get $found live_error_pct] 0.0 1e-6]
} -result {1 1 1 1 1}

test powerup-slow-known {10 % and 3 mV over the end of a 1 ms ramp that ends live} -body {
    set found [figures powerup_slow.tcl [file join $cases powerup_slow_known]]
    list [near [dict get $found slow_idd_peak_pct] 10.0 1e-3] [near [dict get $found slow_vmir_peak_mv] 3.0 1e-3] \
        [near [dict get $found slow_live_error_pct] 0.0 1e-6]
} -result {1 1 1}

test powerup-garbled {a garbled number stops the script} -body {
    figures powerup.tcl [file join $cases powerup_garbled]
} -returnCodes error -match glob -result {*not a finite number*}

test powerup-slow-missing {a run without its table stops the script} -body {
    figures powerup_slow.tcl [file join $cases powerup_known]
} -returnCodes error -match glob -result {*no table*}

# SNAPS

test snaps-known {a 20 mA step at 1.5 V on the way up is one snap of +20 mA, and a smooth slope none} -body {
    set supply {1.40 1.45 1.49 1.495 1.50 1.505 1.51 1.55 1.60}
    set current {0.0010 0.0011 0.0012 0.0012 0.0212 0.0213 0.0213 0.0215 0.0220}
    set snaps [supply_snaps $supply $current 0.01 0.002]
    lassign [lindex $snaps 0] level change
    list [llength $snaps] [near $level 1.495 1e-9] [near $change 0.0201 1e-9]
} -result {1 1 1}

test snaps-down {a drop on the way down has a negative change, taken at the higher supply} -body {
    set supply {1.60 1.55 1.50 1.49 1.48 1.40}
    set current {0.022 0.0215 0.021 0.001 0.001 0.0009}
    lassign [lindex [supply_snaps $supply $current 0.01 0.002] 0] level change
    list [near $level 1.50 1e-9] [near $change -0.020 1e-9]
} -result {1 1}

test snaps-smooth {a slope under the step gives no snap} -body {
    supply_snaps {1.0 1.1 1.2 1.3} {0.001 0.002 0.003 0.004} 0.01 0.002
} -result {}

test snaps-unpaired {supplies and currents of unequal length are refused} -body {
    supply_snaps {1.0 1.1} {0.001} 0.01 0.002
} -returnCodes error -match glob -result {*supplies against*}

test sweep-known {snaps at 1.49 V up and 1.45 V down pass, and both ways agree above 1.71 V} -body {
    exec [info nameofexecutable] [file join $root measure sweep.tcl] [file join $cases sweep_known.dat] known
} -match glob -result {known up: snap of +21.36 mA at 1.490 V, below 1.71 V*known down: snap of -21.31 mA at 1.450 V*differ by at most 0.00 %*}

test sweep-late {a snap at 1.79 V on the way up fails the sweep} -body {
    exec [info nameofexecutable] [file join $root measure sweep.tcl] [file join $cases sweep_late.dat] late
} -returnCodes error -match glob -result {*snap of +21.63 mA at 1.790 V, IN THE SUPPLY RANGE*late: FAILED*}

test sweep-one-way {a sweep that never comes back down is refused} -body {
    exec [info nameofexecutable] [file join $root measure sweep.tcl] [file join $cases sweep_up_only.dat] short
} -returnCodes error -match glob -result {*does not run from 0 to 1.9 V and back*}

test sweep-no-supply {a table without the supply is refused} -body {
    exec [info nameofexecutable] [file join $root measure sweep.tcl] [file join $cases powerup_slow_known powerup_slow.dat] short
} -returnCodes error -match glob -result {*no column*}

cleanupTests
