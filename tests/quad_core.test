package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc figures {folder} {
    set output [exec [info nameofexecutable] [file join $::root measure quad_core.tcl] [file join $::cases $folder] 2>@1]
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# KNOWN ANSWERS
# 1.5 GHz: I 0.5 V, Q 0.4 V lagging by 92 deg. 6 GHz: I and Q 0.3 V, Q lagging by 89 deg.

test core-known {gains, imbalance and phase error of two known rows} -body {
    set found [figures quad_core_known]
    list [near [dict get $found gain_i_min_db] -10.458 0.001] [near [dict get $found gain_q_min_db] -10.458 0.001] \
        [near [dict get $found gain_i_6g_db] -10.458 0.001] [near [dict get $found imbalance_max_db] 1.938 0.001] \
        [near [dict get $found phase_error_max_deg] 2.0 1e-6]
} -result {1 1 1 1 1}

test core-swapped {the same rows in the other order give the same worst figures and the 6 GHz row's gain} -body {
    set found [figures quad_core_swapped]
    list [near [dict get $found gain_i_min_db] -10.458 0.001] [near [dict get $found gain_i_6g_db] -6.021 0.001] \
        [near [dict get $found imbalance_max_db] 1.938 0.001] [near [dict get $found phase_error_max_deg] 2.0 1e-6]
} -result {1 1 1 1}

# BAD INPUT

test core-no-6g {a table without a 6 GHz row fails} -body {
    figures quad_core_no_6g
} -returnCodes error -match glob -result {*no row at 6 GHz*}

test core-missing {a missing table fails} -body {
    figures quad_core_none
} -returnCodes error -match glob -result {*no table*}

cleanupTests
