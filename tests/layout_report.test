package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout report.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc row {rows group} {
    foreach row $rows {
        if {[lindex $row 0] eq $group} {
            return $row
        }
    }
    error "no row $group"
}

# TOTALS

test totals-known {each net sums its capacitors in fF, a coupling counts on both nets} -body {
    set totals [report::read_caps [file join $cases extracted_core.spice]]
    list [near [dict get $totals xppf_ip1] 1.25 1e-9] [near [dict get $totals xppf_qp1] 2.25 1e-9] \
        [near [dict get $totals xppf_in1] 1.5 1e-9] [near [dict get $totals vss] 28.5 1e-9]
} -result {1 1 1 1}

test totals-suffix {a value with a unit suffix reads as plain farads} -body {
    list [near [report::value 1.5f] 1.5e-15 1e-24] [near [report::value 2p] 2e-12 1e-21] [report::value 3e-15]
} -result {1 1 3e-15}

# WORST AND SPREAD

test spread-order {the largest net and the spread do not depend on which phase is larger} -body {
    set rows [report::rows [report::read_caps [file join $cases extracted_core.spice]]]
    lassign [row $rows stage1] group nets values limit spread
    set largest [lindex [lsort -real $values] end]
    lassign [row $rows output] group nets values limit spread_out
    set largest_out [lindex [lsort -real $values] end]
    list [near $largest 2.25 1e-9] [near $spread 1.25 1e-9] [near $largest_out 3.0 1e-9] [near $spread_out 2.0 1e-9]
} -result {1 1 1 1}

test table-verdict {a group over its spread is marked over, one within both limits within} -body {
    set table [report::table [report::rows [report::read_caps [file join $cases extracted_core.spice]]]]
    list [regexp {\| stage1 [^\n]*\| over \|} $table] [regexp {\| stage2 [^\n]*\| within \|} $table] \
        [regexp {\| input [^\n]*\| 5.00 \| 10.0 \| 1.00 \| 0.5 \| over \|} $table]
} -result {1 1 1}

# BAD INPUT

test input-missing {a missing netlist is refused} -body {
    report::read_caps [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*cannot read*}

test input-garbled {a garbled value is refused} -body {
    report::read_caps [file join $cases extracted_garbled.spice]
} -returnCodes error -match glob -result {*not a capacitance*}

test input-net-missing {a netlist without a PPF net is refused} -body {
    report::rows [dict create vss 1.0]
} -returnCodes error -match glob -result {*has no capacitance*}

cleanupTests
