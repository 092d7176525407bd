package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root measure noise.tcl]

proc figures {corner} {
    set output [exec [info nameofexecutable] [file join $::root measure noise.tcl] $::cases $corner 2>@1]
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
# One printout has 8 nV/sqrt(Hz) out and 20 in, the other 10 and 25, both with the source
# legs at 290 K. The carrier is 0.3 V on one pair and 0.15 V on the other.

test noise-known {densities, noise figure, carrier and floor of a known run} -body {
    set found [figures noise_known]
    list [near [dict get $found output_i_nv] 8.0 1e-6] [near [dict get $found output_q_nv] 10.0 1e-6] \
        [near [dict get $found input_nv] 25.0 1e-6] [near [dict get $found noise_figure_db] 25.913 0.001] \
        [near [dict get $found carrier_i_mv] 300.0 1e-3] [near [dict get $found carrier_q_mv] 150.0 1e-3] \
        [near [dict get $found floor_dbc] -140.512 0.001] [near [dict get $found pm_dbc] -143.522 0.001]
} -result {1 1 1 1 1 1 1 1}

test noise-swapped {the same runs on the other pairs give the same worst figures} -body {
    set found [figures noise_swapped]
    list [near [dict get $found input_nv] 25.0 1e-6] [near [dict get $found noise_figure_db] 25.913 0.001] \
        [near [dict get $found floor_dbc] -140.512 0.001]
} -result {1 1 1}

test noise-devices {device totals are told from their parts, underscores in the name or not} -body {
    set totals [noise::devices [noise::read_print [file join $cases noise_known noise_i.txt]]]
    lsort [dict keys $totals]
} -result {n.xdut.xbias.xm3.nsg13_hv_pmos n.xdut.xcore.x2.nr1 q.xdut.xbuffer.xsinkp.qnpn13g2 q.xdut.xcore.xdriver_i_xqfp.qnpn13g2 rlo_n rlo_p}

test noise-shares {the largest share comes first and the blocks are named} -body {
    set result [noise::analyse [noise::read_print [file join $cases noise_known noise_i.txt]]]
    set shares [noise::shares $result]
    list [lindex $shares 0 0] [near [lindex $shares 1 1] 25.0 1e-6] [lindex [noise::block_shares $shares] 1 0]
} -result {q.xdut.xcore.xdriver_i_xqfp.qnpn13g2 1 ppf}

# BAD INPUT

test noise-no-q {a run without the Q printout fails} -body {
    figures noise_no_q
} -returnCodes error -match glob -result {*no noise printout*}

test noise-garbled {a value that is not a number fails} -body {
    figures noise_garbled
} -returnCodes error -match glob -result {*not a finite number*}

test noise-hot-source {source legs at the circuit temperature rather than 290 K fail} -body {
    figures noise_hot_source
} -returnCodes error -match glob -result {*times its noise at 290 K*}

test noise-sum {a missing device fails the sum against the total} -body {
    set kept {}
    foreach {name value} [noise::read_print [file join $cases noise_known noise_i.txt]] {
        if {![string match onoise_n.xdut.xcore.x2.nr1* $name]} {
            lappend kept $name $value
        }
    }
    noise::analyse $kept
} -returnCodes error -match glob -result {*devices add up to*}

cleanupTests
