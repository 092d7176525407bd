package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc run {folder} {
    exec [info nameofexecutable] [file join $::root measure mismatch.tcl] [file join $::cases $folder] 2>@1
}

# LIVE SAMPLE

test mismatch-live {a live sample reports its phase error and imbalance} -body {
    set output [run mismatch_live]
    list [regexp -line {^phase_error_deg = (-0\.904\d*)$} $output] [regexp -line {^imbalance_db = } $output]
} -result {1 1}

# DEAD OR MISSING OP POINT

test mismatch-dead {a sample whose bias did not start fails and reports no figure} -body {
    run mismatch_dead
} -returnCodes error -match glob -result {*the sample is dead, 0.193 mA*}

test mismatch-dead-no-figure {the dead sample prints no phase error} -body {
    catch {run mismatch_dead} output
    regexp {phase_error_deg} $output
} -result 0

test mismatch-no-op {a sample without its op table fails} -body {
    run mismatch_no_op
} -returnCodes error -match glob -result {*no table*mismatch_op.dat*}

cleanupTests
