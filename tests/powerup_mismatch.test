package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root measure powerup_mismatch.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] powerup-mismatch-test-[pid]]

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A configuration with the nine power-up rows, and sample folders with known figures
proc config {} {
    set text "include = \"[file join $::scratch limits.toml]\"\n"
    foreach {name figure sense bound} {
        powerup_alive powerup.idd_live_ma min 15.0
        powerup_live powerup.live_error_pct max 5.0
        powerup_idd_peak powerup.idd_peak_pct max 10.0
        powerup_vmir_peak powerup.vmir_peak_mv max 10.0
        powerup_live_slow powerup_slow.slow_live_error_pct max 5.0
        powerup_idd_peak_slow powerup_slow.slow_idd_peak_pct max 10.0
        powerup_vmir_peak_slow powerup_slow.slow_vmir_peak_mv max 10.0
    } {
        append text "\[\[spec\]\]\nname = \"$name\"\nfigure = \"$figure\"\n$sense = $bound\n\n"
    }
    write [file join $::scratch signoff.toml] $text
    write [file join $::scratch limits.toml] "\[\[spec\]\]\nname = \"startup\"\nfigure = \"powerup.settle_ns\"\nmax = 1000.0\n\n\[\[spec\]\]\nname = \"stability\"\nfigure = \"powerup.idle_ripple_mv\"\nmax = 1.0\n"
}
proc sample {number fast slow} {
    write [file join $::scratch run spec powerup ss_cold_sample_$number post.log] $fast
    write [file join $::scratch run spec powerup_slow ss_cold_sample_$number post.log] $slow
}
proc good {{peak 2.0}} {
    return "idd_live_ma = 21.0\nlive_error_pct = 0.001\nidd_peak_pct = $peak\nvmir_peak_mv = 3.0\nsettle_ns = 400\nidle_ripple_mv = 3e-05\n"
}
set slow "slow_live_error_pct = 0.001\nslow_idd_peak_pct = 2.5\nslow_vmir_peak_mv = 2.0\n"
proc judge {samples} {
    set status [catch {exec [info nameofexecutable] $::script [file join $::scratch run] [file join $::scratch signoff.toml] ss_cold $samples 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

test worst-both-orders {the worst sample is found whichever order the samples come in} -setup {
    config
    sample 1 [good 3.0] $slow
    sample 2 [good 7.5] $slow
    sample 3 [good 1.0] $slow
} -body {
    set first [judge 3]
    file delete -force [file join $scratch run]
    sample 1 [good 1.0] $slow
    sample 2 [good 3.0] $slow
    sample 3 [good 7.5] $slow
    list [lindex $first 0] [regexp {powerup_idd_peak +idd_peak_pct max 10.0: worst 7.5 in sample 2, met} [lindex $first 1]] \
        [regexp {powerup_idd_peak +idd_peak_pct max 10.0: worst 7.5 in sample 3, met} [lindex [judge 3] 1]]
} -cleanup {
    file delete -force $scratch
} -result {0 1 1}

test sample-outside {one sample over a row's limit fails the target and is named} -setup {
    config
    sample 1 [good] $slow
    sample 2 [good 12.0] $slow
} -body {
    set result [judge 2]
    list [lindex $result 0] [regexp {FAILED in 2 \(12.0\)} [lindex $result 1]]
} -cleanup {
    file delete -force $scratch
} -result {1 1}

test sample-dead {a dead sample fails the live row, a minimum} -setup {
    config
    sample 1 [string map {"idd_live_ma = 21.0" "idd_live_ma = 0.19"} [good]] $slow
} -body {
    set result [judge 1]
    list [lindex $result 0] [regexp {powerup_alive +idd_live_ma min 15.0: worst 0.19 in sample 1, FAILED} [lindex $result 1]]
} -cleanup {
    file delete -force $scratch
} -result {1 1}

test sample-missing {fewer sample folders than asked for fail} -setup {
    config
    sample 1 [good] $slow
} -body {
    set result [judge 2]
    list [lindex $result 0] [regexp {1 samples of powerup at ss_cold, expected 2} [lindex $result 1]]
} -cleanup {
    file delete -force $scratch
} -result {1 1}

test figure-garbled {a garbled figure counts as missing and fails} -setup {
    config
    sample 1 [string map {"vmir_peak_mv = 3.0" "vmir_peak_mv = 3.0.1"} [good]] $slow
} -body {
    set result [judge 1]
    list [lindex $result 0] [regexp {1 \(no figure\)} [lindex $result 1]]
} -cleanup {
    file delete -force $scratch
} -result {1 1}

test arguments {a call without its four words stops with its usage} -body {
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    list $status [string match "usage: tclsh measure/powerup_mismatch.tcl*" $output]
} -result {1 1}

cleanupTests
