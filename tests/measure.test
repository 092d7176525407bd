package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure wak.tcl]
source [file join $root measure common.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Uniform samples of amplitude * cos(2 pi f t + phase) + offset, with a third harmonic
proc tone {frequency amplitude phase_deg periods perperiod {offset 0.0} {third 0.0}} {
    set times {}
    set values {}
    set step [expr {1.0 / ($frequency * $perperiod)}]
    set phase [expr {$phase_deg * acos(-1) / 180.0}]
    for {set index 0} {$index <= $periods * $perperiod} {incr index} {
        set time [expr {$index * $step}]
        set angle [expr {2 * acos(-1) * $frequency * $time}]
        lappend times $time
        lappend values [expr {$offset + $amplitude * cos($angle + $phase) + $third * cos(3 * $angle)}]
    }
    list $times $values
}

# FUNDAMENTAL

test fundamental-amplitude {a 0.3 V tone reads 0.3 V, not 0.15 or 0.6} -body {
    lassign [tone 3e9 0.3 0 10 64 0.9] times values
    near [wak::amplitude [wak::fundamental $times $values 3e9 0]] 0.3 1e-9
} -result 1

test fundamental-phase-sign {a tone at -90 degrees has a phasor of -j} -body {
    lassign [tone 3e9 1.0 -90 10 64] times values
    lassign [wak::fundamental $times $values 3e9 0] re im
    list [near $re 0 1e-9] [near $im -1 1e-9]
} -result {1 1}

test fundamental-harmonic {a third harmonic leaves the fundamental alone} -body {
    lassign [tone 6e9 0.2 30 8 60 0.0 0.05] times values
    set phasor [wak::fundamental $times $values 6e9 0]
    list [near [wak::amplitude $phasor] 0.2 1e-9] [near [expr {atan2([lindex $phasor 1], [lindex $phasor 0]) * 180 / acos(-1)}] 30 1e-6]
} -result {1 1}

test fundamental-uneven {uneven samples are refused} -body {
    wak::fundamental {0 1e-12 3e-12 4e-12 5e-12} {0 1 0 -1 0} 2.5e11 0
} -returnCodes error -match glob -result {*evenly spaced*}

test fundamental-short {less than a period is refused} -body {
    lassign [tone 1e9 1 0 1 32] times values
    wak::fundamental $times $values 1e9 0.5e-9
} -returnCodes error -match glob -result {*less than one period*}

# BALANCE

test balance-quadrature {Q lagging I by 90 degrees has no error} -body {
    lassign [wak::balance {1 0} {0 -1}] imbalance error
    list [near $imbalance 0 1e-12] [near $error 0 1e-9]
} -result {1 1}

test balance-sign {Q lagging by 93 degrees is +3, leading by 87 is -3, and I twice Q is +6.02 dB} -body {
    set rad [expr {acos(-1) / 180}]
    lassign [wak::balance {2 0} [list [expr {cos(-93 * $rad)}] [expr {sin(-93 * $rad)}]]] imbalance late
    lassign [wak::balance {1 0} [list [expr {cos(-87 * $rad)}] [expr {sin(-87 * $rad)}]]] - early
    list [near $imbalance 6.0206 1e-4] [near $late 3 1e-9] [near $early -3 1e-9]
} -result {1 1 1}

test balance-swapped {swapping I and Q gives 180 degrees of error} -body {
    lassign [wak::balance {0 -1} {1 0}] imbalance error
    near [expr {abs($error)}] 180 1e-9
} -result 1

test balance-zero {a dead output is refused} -body {
    wak::balance {0 0} {1 0}
} -returnCodes error -match glob -result {*zero amplitude*}

test image-rejection {0.5 dB and 3 degrees gives 28.20 dB} -body {
    near [wak::image_rejection_db 0.5 3.0] 28.20 0.01
} -result 1

test vswr-known {200 ohm into 100 ohm is 2.0, 50 ohm is 2.0, 100 ohm is 1.0} -body {
    list [near [wak::vswr {200 0} 100] 2.0 1e-12] [near [wak::vswr {50 0} 100] 2.0 1e-12] [near [wak::vswr {100 0} 100] 1.0 1e-12]
} -result {1 1 1}

# WORST OF A LIST

test worst-orders {the largest magnitude wins in either order, sign kept} -body {
    list [wak::worst {0.5 -2.5 1.0}] [wak::worst {1.0 -2.5 0.5}] [wak::worst {2.4 -2.5}] [wak::worst {-2.5 2.4}]
} -result {-2.5 -2.5 -2.5 -2.5}

test most-least-orders {largest and least in both orders} -body {
    list [wak::most {1 3}] [wak::most {3 1}] [wak::least {1 3}] [wak::least {3 1}]
} -result {3 3 1 1}

test most-empty {an empty list is refused} -body {
    wak::most {}
} -returnCodes error -match glob -result {*no values*}

# ZERO CROSSINGS

test delay-lag {Q lagging I by 90 degrees reads 90} -body {
    lassign [tone 3e9 1 0 10 64] times i
    lassign [tone 3e9 1 -90 10 64] - q
    near [wak::delay_deg $times $i $q 3e9 0] 90 0.05
} -result 1

test delay-lead {Q leading I by 90 degrees reads 270, not 90} -body {
    lassign [tone 3e9 1 0 10 64] times i
    lassign [tone 3e9 1 90 10 64] - q
    near [wak::delay_deg $times $i $q 3e9 0] 270 0.05
} -result 1

test crossings-edge {rising and falling crossings of a sine are half a period apart} -body {
    lassign [tone 1e9 1 0 4 100] times values
    set rise [lindex [wak::crossings $times $values rise] 0]
    set fall [lindex [wak::crossings $times $values fall] 0]
    list [near $rise 0.75e-9 1e-13] [near $fall 0.25e-9 1e-13]
} -result {1 1}

test crossings-edge-word {an unknown edge is refused} -body {
    wak::crossings {0 1} {0 1} up
} -returnCodes error -match glob -result {*rise or fall*}

# SETTLING AND SPANS

test settle-known {a step that settles at 40 ns after t0 = 100 ns reads 40 ns} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 300} {incr index} {
        set time [expr {$index * 1e-9}]
        lappend times $time
        lappend values [expr {$time < 140e-9 ? 0.5 : 10.0}]
    }
    near [wak::settle $times $values 100e-9 0.01] 40e-9 1.1e-9
} -result 1

test pp-known {a 0.3 V tone has 0.6 V peak-to-peak} -body {
    lassign [tone 3e9 0.3 0 4 64 1.2] times values
    near [wak::pp $times $values 0] 0.6 1e-3
} -result 1

# COMPRESSION

test p1db-known {a gain that drops 0.5 dB for every dB above 0 dBm compresses 1 dB at 2 dBm} -body {
    set inputs {-10 -5 0 1 2 3 4}
    set outputs {}
    foreach input $inputs {
        lappend outputs [expr {$input - 2.0 - ($input > 0 ? 0.5 * $input : 0)}]
    }
    near [wak::p1db $inputs $outputs] 2.0 1e-9
} -result 1

test p1db-order {the input order does not matter} -body {
    near [wak::p1db {4 -10 2 0 3 1 -5} {0 -12 -1 -2 -0.5 -1.5 -7}] 2.0 1e-9
} -result 1

test p1db-none {no compression in the sweep is refused} -body {
    wak::p1db {-10 0 5} {-12 -2 3}
} -returnCodes error -match glob -result {*no 1 dB compression*}

# VCE FLOOR

test least-vce-known {collector 0.8 V over emitter 0.45 V reads 0.35 V on q1, not 0.7 or -0.35} -body {
    set table [dict create time {0 1 2} c1 {0.9 0.8 1.0} e1 {0.3 0.45 0.2} c2 {0.5 0.6 0.7}]
    lassign [least_vce $table {{q1 c1 b1 e1} {q2 c2 b2 0}}] vce path
    list [near $vce 0.35 1e-12] $path
} -result {1 q1}

test least-vce-orders {the lower device wins in either order of the list and of the values} -body {
    set table [dict create time {0 1} c1 {0.9 0.8} e1 {0.3 0.45} c2 {0.5 0.6}]
    set swapped [dict create time {0 1} c1 {0.9 0.8} e1 {0.3 0.2} c2 {0.5 0.3}]
    set hbts {{q1 c1 b1 e1} {q2 c2 b2 0}}
    set reversed [lreverse $hbts]
    list [lindex [least_vce $table $hbts] 1] [lindex [least_vce $table $reversed] 1] \
        [lindex [least_vce $swapped $hbts] 1] [lindex [least_vce $swapped $reversed] 1]
} -result {q1 q1 q2 q2}

test least-vce-missing {an HBT whose collector was not saved is refused} -body {
    least_vce [dict create time {0 1} e1 {0.3 0.45}] {{q1 c1 b1 e1}}
} -returnCodes error -match glob -result {*no column*}

test least-vce-garbled {a voltage that is no number is refused} -body {
    least_vce [dict create time {0 1} c1 {0.9 x} e1 {0.3 0.45}] {{q1 c1 b1 e1}}
} -returnCodes error -match glob -result {*}

test least-vce-none {no HBT at all is refused} -body {
    least_vce [dict create time {0 1}] {}
} -returnCodes error -match glob -result {*no HBT*}

test level-above-known {0.54 dBm picks the 1 dBm level, not 0 or 2, in any order, and 1 dBm picks itself} -body {
    list [level_at_or_above {-10 -3 -1 0 1 2 3} 0.54] [level_at_or_above {3 1 -10 2 0} 0.54] \
        [level_at_or_above {-10 0 1 2} 1.0]
} -result {1 1 1}

test level-above-none {a drive above the whole sweep is refused} -body {
    level_at_or_above {-10 0 1 2} 2.5
} -returnCodes error -match glob -result {*no level*}

# TABLES

test table-read {a wrdata table with a complex column} -body {
    set table [wak::read_table [file join $cases wrdata_ac.txt]]
    list [wak::column $table frequency] [wak::column $table v(b).im]
} -result {{1.0000000000e+09 2.0000000000e+09} {-1.5522309613e-01 -7.9076712415e-02}}

test table-names {v(n) and n name one node, i(v) and v#branch one current, and a repeated scale is kept apart} -body {
    set table [wak::read_table [file join $cases wrdata_all.txt]]
    list [wak::column $table v(ip)] [wak::column $table ip] [wak::column $table i(vcc)] [wak::column $table time]
} -result {{1.2 1.3} {1.2 1.3} {-0.02 -0.021} {0.0 1e-12}}

test table-missing {a missing file is refused} -body {
    wak::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*no table*}

test table-garbled {a garbled number is refused} -body {
    wak::read_table [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*not a finite number*}

test table-short-row {a short row is refused} -body {
    wak::read_table [file join $cases wrdata_short.txt]
} -returnCodes error -match glob -result {*fields*}

test table-column {an absent column is refused} -body {
    wak::column [wak::read_table [file join $cases wrdata_ac.txt]] v(c)
} -returnCodes error -match glob -result {*no column*}

test report-number {a figure that is no number is refused} -body {
    wak::report gain_db nan
} -returnCodes error -match glob -result {*not a number*}

# LIVE STATE

test live-error-known {a run ending at 25 mA against a live 20 mA is 25 % off, whatever VMIR does} -body {
    set op [dict create idd {-0.020} vmir {0.85}]
    set run [dict create time {0 1} vcc#branch {-0.001 -0.025} xdut.vmir {0.5 0.86}]
    lassign [live_error $op $run] error idd live
    list [near $error 25.0 1e-9] [near $idd 0.025 1e-12] [near $live 0.020 1e-12]
} -result {1 1 1}

test live-error-vmir {VMIR 10 % off outweighs the current 1 % off, in either order of size} -body {
    set op [dict create idd {-0.020} vmir {0.80}]
    set run [dict create time {0 1} vcc#branch {0 -0.0202} xdut.vmir {0 0.88}]
    set reversed [dict create time {0 1} vcc#branch {0 -0.022} xdut.vmir {0 0.808}]
    list [near [lindex [live_error $op $run] 0] 10.0 1e-9] [near [lindex [live_error $op $reversed] 0] 10.0 1e-9]
} -result {1 1}

test live-error-dead {a dead op point is refused} -body {
    live_error [dict create idd {0.0} vmir {0.0}] [dict create vcc#branch {0} xdut.vmir {0}]
} -returnCodes error -match glob -result {*no supply current*}

test differential-missing {a missing output column is refused} -body {
    differential [dict create ip {1 2}] ip in
} -returnCodes error -match glob -result {*no column*}

# ARGUMENTS
proc run_script {args} {
    global root
    set status [catch {exec [info nameofexecutable] {*}$args 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code $output
}

test arguments-missing {a bench script without its run folder stops with its usage} -body {
    run_script [file join $root measure sparam.tcl]
} -result {2 {usage: tclsh measure/sparam.tcl RUNDIR}}

test arguments-extra {one word too many is refused as well} -body {
    run_script [file join $root measure quadrature.tcl] folder 3e9 extra
} -result {2 {usage: tclsh measure/quadrature.tcl RUNDIR FREQUENCY}}

test arguments-levels {the compression script needs three levels or more} -body {
    run_script [file join $root measure p1db.tcl] folder 6e9 -10 0
} -result {2 {usage: tclsh measure/p1db.tcl RUNDIR FREQUENCY LEVEL LEVEL LEVEL...}}

cleanupTests
