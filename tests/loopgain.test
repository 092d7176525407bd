package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root measure loopgain.tcl]
source $script

# Bench folders of the script tests go under build/ and are removed at the end
set scratch [file join $root build loopgain_test]
file delete -force $scratch
file mkdir $scratch

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

set pi [expr {acos(-1.0)}]

# Logarithmic sweep, points per decade
proc sweep {low high perdecade} {
    set frequencies {}
    set count [expr {int(round(log10($high / $low) * $perdecade))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend frequencies [expr {$low * pow(10.0, double($index) / $perdecade)}]
    }
    return $frequencies
}

# T = gain / ((1 + s/p1)(1 + s/p2)) at f, poles in Hz, as {re im}
proc two_pole {gain p1 p2 frequency} {
    set d1 [list 1.0 [expr {$frequency / $p1}]]
    set d2 [list 1.0 [expr {$frequency / $p2}]]
    wak::ratio [list $gain 0.0] [loopgain::multiply $d1 $d2]
}

# Exact margin of that loop: |T| = 1 where u = (f/p1)^2 solves a quadratic
proc two_pole_margin {gain p1 p2} {
    set r [expr {($p1 / $p2) ** 2}]
    set u [expr {(-(1.0 + $r) + sqrt((1.0 + $r) ** 2 + 4.0 * $r * ($gain ** 2 - 1.0))) / (2.0 * $r)}]
    set crossing [expr {$p1 * sqrt($u)}]
    set lag [expr {atan($crossing / $p1) + atan($crossing / $p2)}]
    list [expr {180.0 - $lag * 180.0 / acos(-1.0)}] $crossing
}

# A break between two admittances with a one-way transconductance, as the bench sees it:
# the network takes y11 V(fwd) at the forward side and y21 V(fwd) + y22 V(ret) at the
# return side, so its loop gain is y21 / (y11 + y22). Returns the three complex columns.
proc break_runs {y11 y21 y22} {
    set total [loopgain::add [loopgain::add $y11 $y21] $y22]
    set fwd [loopgain::negate [wak::ratio $y22 $total]]
    set ret [loopgain::add $fwd {1.0 0.0}]
    set iloop [loopgain::negate [wak::ratio [loopgain::add $y21 $y22] $total]]
    list $fwd $ret $iloop
}

# Writes the three tables of a bench into a fresh folder; gains maps frequency to T, and
# the forward side carries 0.1 mS, the return side 0.1 mS plus whatever T needs
proc bench_folder {name frequencies gains {op {1.09 1.067 1.116 0.8455}} {final {1.09 1.067 1.116 0.8455}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder loopgain_ac.dat] w]
    puts $handle " frequency fwd fwd ret ret iloop iloop"
    foreach frequency $frequencies gain $gains {
        # y21 / (y11 + y22) = T with y11 = y22 = g
        set g 1e-4
        set y21 [loopgain::multiply $gain [list [expr {2 * $g}] 0.0]]
        set row [list $frequency]
        foreach value [break_runs [list $g 0.0] $y21 [list $g 0.0]] {
            lappend row {*}$value
        }
        puts $handle " [join $row { }]"
    }
    close $handle
    set handle [open [file join $folder loopgain_op.dat] w]
    puts $handle " xdut.xbias.x op_x op_vbg op_c op_vmir"
    puts $handle " [lindex $op 0] [join $op { }]"
    close $handle
    set handle [open [file join $folder loopgain_ramp.dat] w]
    puts $handle " time v(xdut.xbias.x) v(xdut.xbias.vbg) v(xdut.xbias.c) v(xdut.vmir)"
    puts $handle " 2.10e-06 [join $final { }]"
    puts $handle " 2.11e-06 [join $final { }]"
    close $handle
    return $folder
}

proc run_script {folder} {
    set status [catch {exec [info nameofexecutable] $::script $folder 2>@1} output]
    list $status $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

# TIAN'S REDUCTION

test tian-known {the reduction gives y21 / (y11 + y22) with both sides loaded} -body {
    set y11 {2e-4 1e-4}
    set y22 {5e-5 -3e-5}
    set y21 {3e-2 -1e-3}
    set gain [loopgain::tian {*}[break_runs $y11 $y21 $y22]]
    set exact [wak::ratio $y21 [loopgain::add $y11 $y22]]
    list [near [lindex $gain 0] [lindex $exact 0] 1e-9] [near [lindex $gain 1] [lindex $exact 1] 1e-9]
} -result {1 1}

test tian-sides {swapping the forward and return sides does not give the same gain} -body {
    lassign [break_runs {1e-4 0} {1e-2 0} {1e-4 0}] fwd ret iloop
    set right [loopgain::tian $fwd $ret $iloop]
    set swapped [loopgain::tian $ret $fwd $iloop]
    list [near [lindex $right 0] 50.0 1e-9] [near [lindex $swapped 0] 50.0 1e-3]
} -result {1 0}

# MARGINS OF A KNOWN LOOP

test margin-two-pole {a two-pole loop of 60 dB, poles at 1 kHz and 1 MHz, gives its exact margin} -body {
    lassign [two_pole_margin 1000.0 1e3 1e6] exact crossing
    set frequencies [sweep 10 1e9 40]
    set gains [lmap frequency $frequencies {two_pole 1000.0 1e3 1e6 $frequency}]
    set result [loopgain::margins $frequencies $gains]
    list [near [dict get $result phase_margin_deg] $exact 0.05] [near [dict get $result unity_hz] $crossing [expr {0.002 * $crossing}]] [dict exists $result gain_margin_db]
} -result {1 1 0}

test margin-exact-value {the exact margin of that loop is 51.90 degrees at 786.2 kHz} -body {
    lassign [two_pole_margin 1000.0 1e3 1e6] exact crossing
    list [near $exact 51.90 0.005] [near $crossing 786.15e3 0.05e3]
} -result {1 1}

test margin-gain {a third pole at 5 MHz brings the phase to -180 degrees where the gain is known} -body {
    # Three equal poles at 1 MHz and a gain of 4: -180 degrees at sqrt(3) MHz, where |T| = 4/8
    set frequencies [sweep 1e3 1e9 40]
    set gains {}
    foreach frequency $frequencies {
        set pole [list 1.0 [expr {$frequency / 1e6}]]
        lappend gains [wak::ratio {4.0 0.0} [loopgain::multiply $pole [loopgain::multiply $pole $pole]]]
    }
    set result [loopgain::margins $frequencies $gains]
    near [dict get $result gain_margin_db] [expr {20 * log10(2.0)}] 0.01
} -result 1

# LOOPS IT CANNOT JUDGE

test margin-no-crossing {a loop gain that stays above unity is refused} -body {
    set frequencies [sweep 10 1e5 20]
    loopgain::margins $frequencies [lmap frequency $frequencies {two_pole 1000.0 1e3 1e9 $frequency}]
} -returnCodes error -match glob -result {*never crosses unity*}

test margin-below-unity {a loop gain already below unity at the lowest frequency is refused} -body {
    set frequencies [sweep 1e3 1e9 20]
    loopgain::margins $frequencies [lmap frequency $frequencies {two_pole 0.5 1e6 1e8 $frequency}]
} -returnCodes error -match glob -result {*lowest frequency*}

test margin-positive {a loop of positive feedback (phase 180 at low frequency) is refused} -body {
    set frequencies [sweep 10 1e9 20]
    loopgain::margins $frequencies [lmap frequency $frequencies {loopgain::negate [two_pole 1000.0 1e3 1e6 $frequency]}]
} -returnCodes error -match glob -result {*not near 0*}

test margin-rhp-pole {two right-half-plane poles (a phase lead past 90 degrees) are refused} -body {
    # T = 1000 / ((1 - s/p1)^2 (1 + s/p2)) leads by up to 180 degrees, and its margin means nothing
    set frequencies [sweep 10 1e9 40]
    set gains {}
    foreach frequency $frequencies {
        set d1 [list 1.0 [expr {-$frequency / 1e3}]]
        set d2 [list 1.0 [expr {$frequency / 3e5}]]
        lappend gains [wak::ratio {1000.0 0.0} [loopgain::multiply $d1 [loopgain::multiply $d2 $d1]]]
    }
    loopgain::margins $frequencies $gains
} -returnCodes error -match glob -result {*right-half-plane pole*}

test margin-several-judged {a shelf that dips below unity adds two crossings, and the least margin is still the last one's} -body {
    set frequencies [sweep 10 1e9 80]
    set gains {}
    foreach frequency $frequencies {
        # T drops to a fiftieth between 30 and 60 kHz, where the phase is near -90 degrees
        set gain [two_pole 1000.0 1e3 1e6 $frequency]
        set shelf [expr {($frequency > 3e4 && $frequency < 6e4) ? 0.02 : 1.0}]
        lappend gains [list [expr {$shelf * [lindex $gain 0]}] [expr {$shelf * [lindex $gain 1]}]]
    }
    set result [loopgain::margins $frequencies $gains]
    lassign [two_pole_margin 1000.0 1e3 1e6] high
    list [dict get $result crossings] [near [dict get $result phase_margin_deg] $high 0.1]
} -result {3 1}

test margin-least-first {of two crossings, a lower margin at the first crossing wins} -body {
    set frequencies {100 1e3 2e3 3e3 4e3 5e3 6e3}
    set gains {{10.0 0.0}}
    foreach size {2 0.5 0.5 2 2 0.5} phase {-150 -150 -30 -30 -30 -30} {
        set angle [expr {$phase * $pi / 180.0}]
        lappend gains [list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]]
    }
    near [dict get [loopgain::margins $frequencies $gains] phase_margin_deg] 30.0 1e-9
} -result 1

test margin-least-last {of two crossings, a lower margin at the last crossing wins} -body {
    set frequencies {100 1e3 2e3 3e3 4e3 5e3 6e3}
    set gains {{10.0 0.0}}
    foreach size {2 0.5 0.5 2 2 0.5} phase {-30 -30 -30 -30 -150 -150} {
        set angle [expr {$phase * $pi / 180.0}]
        lappend gains [list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]]
    }
    near [dict get [loopgain::margins $frequencies $gains] phase_margin_deg] 30.0 1e-9
} -result 1

test margin-several-unjudged {several crossings with the phase past -180 below the last are refused} -body {
    set frequencies {100 1e3 2e3 3e3 4e3 5e3 6e3}
    set gains {{10.0 0.0}}
    foreach size {2 0.5 0.5 2 2 0.5} phase {-100 -170 -190 -190 -170 -100} {
        set angle [expr {$phase * $pi / 180.0}]
        lappend gains [list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]]
    }
    loopgain::margins $frequencies $gains
} -returnCodes error -match glob -result {*crosses unity 3 times*}

test margin-conditional {one crossing with the phase passing -180 twice below it is refused} -body {
    set frequencies {100 1e3 2e3 3e3 4e3 5e3}
    set gains {{10.0 0.0}}
    foreach size {8 6 4 2 0.5} phase {-100 -190 -190 -170 -120} {
        set angle [expr {$phase * $pi / 180.0}]
        lappend gains [list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]]
    }
    loopgain::margins $frequencies $gains
} -returnCodes error -match glob -result {*conditionally stable*}

test margin-unstable {one crossing with the phase past -180 gives a negative margin} -body {
    set frequencies {100 1e3 2e3 3e3}
    set gains {}
    foreach size {10 2 1 0.5} phase {-10 -170 -200 -220} {
        set angle [expr {$phase * $pi / 180.0}]
        lappend gains [list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]]
    }
    near [dict get [loopgain::margins $frequencies $gains] phase_margin_deg] -20.0 1e-9
} -result 1

# OP POINT AGAINST THE RAMP

test ramp-error-orders {the largest of the four distances wins wherever it stands} -body {
    set ramp [dict create time {0 1} xdut.xbias.x {1.0 1.0} xdut.xbias.vbg {1.0 1.0} xdut.xbias.c {1.0 1.0} xdut.vmir {1.0 1.0}]
    set first [dict create op_x 1.003 op_vbg 1.0002 op_c 1.0 op_vmir 1.0]
    set last [dict create op_x 1.0002 op_vbg 1.0 op_c 1.0 op_vmir 0.997]
    list [near [loopgain::ramp_error $first $ramp] 0.003 1e-12] [near [loopgain::ramp_error $last $ramp] 0.003 1e-12]
} -result {1 1}

test ramp-error-end {the ramp is read at its last sample, not its first} -body {
    set ramp [dict create time {0 1} xdut.xbias.x {0.0 1.0} xdut.xbias.vbg {0.0 1.0} xdut.xbias.c {0.0 1.0} xdut.vmir {0.0 1.0}]
    set op [dict create op_x 1.0 op_vbg 1.0 op_c 1.0 op_vmir 1.0]
    loopgain::ramp_error $op $ramp
} -result 0.0

# THE WHOLE SCRIPT

test script-known {the script prints the exact margin and the op distance in mV} -body {
    set frequencies [sweep 10 1e9 40]
    set folder [bench_folder known $frequencies [lmap frequency $frequencies {two_pole 1000.0 1e3 1e6 $frequency}] {1.0 1.0 1.0 1.0} {1.0 1.0 1.0005 1.0}]
    lassign [run_script $folder] status output
    lassign [two_pole_margin 1000.0 1e3 1e6] exact
    list $status [near [figure $output phase_margin_deg] $exact 0.05] [near [figure $output op_ramp_error_mv] 0.5 1e-6]
} -result {0 1 1}

test script-missing {a missing table fails the script} -body {
    set frequencies [sweep 10 1e9 10]
    set folder [bench_folder missing $frequencies [lmap frequency $frequencies {two_pole 1000.0 1e3 1e6 $frequency}]]
    file delete [file join $folder loopgain_ac.dat]
    lassign [run_script $folder] status output
    list $status [string match {*no table*} $output]
} -result {1 1}

test script-garbled {a garbled number in the loop table fails the script} -body {
    set frequencies [sweep 10 1e9 10]
    set folder [bench_folder garbled $frequencies [lmap frequency $frequencies {two_pole 1000.0 1e3 1e6 $frequency}]]
    set path [file join $folder loopgain_ac.dat]
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    lset lines 5 [lreplace [lindex $lines 5] 2 2 1.2.3]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    lassign [run_script $folder] status output
    list $status [string match {*not a finite number*} $output]
} -result {1 1}

test script-no-current {a loop table without the current run fails the script} -body {
    set frequencies [sweep 10 1e9 10]
    set folder [bench_folder nocurrent $frequencies [lmap frequency $frequencies {two_pole 1000.0 1e3 1e6 $frequency}]]
    set handle [open [file join $folder loopgain_ac.dat] w]
    puts $handle " frequency fwd fwd ret ret\n 100 -0.001 0 0.999 0\n 1000 -0.002 0 0.998 0"
    close $handle
    lassign [run_script $folder] status output
    list $status [string match {*no column 'iloop'*} $output]
} -result {1 1}

test script-far-ramp {a ramp that ends 40 mV from the op point reads 40 mV} -body {
    set frequencies [sweep 10 1e9 10]
    set folder [bench_folder far $frequencies [lmap frequency $frequencies {two_pole 1000.0 1e3 1e6 $frequency}] {1.09 1.067 1.116 0.8455} {1.09 1.067 1.116 0.8055}]
    lassign [run_script $folder] status output
    list $status [near [figure $output op_ramp_error_mv] 40.0 1e-6]
} -result {0 1}

file delete -force $scratch
cleanupTests
