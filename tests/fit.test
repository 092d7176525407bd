package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure wak.tcl]
source [file join $root model fit.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] fit-test-[pid]]
file mkdir $scratch

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($b), 1e-300)}
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A one-pole response of known gain and pole at the benches' 16 points
proc response {gain pole} {
    set frequencies {}
    set magnitudes {}
    for {set k 1} {$k <= 16} {incr k} {
        set f [expr {$k * 0.5e9}]
        lappend frequencies $f
        lappend magnitudes [expr {$gain / sqrt(1.0 + ($f / $pole) ** 2)}]
    }
    list $frequencies $magnitudes
}

# omega at the band's ends, where the fit reads its block runs
proc ends {} {
    list [expr {2 * acos(-1) * 1.5e9}] [expr {2 * acos(-1) * 6e9}]
}

# The pair's law of known v_lin and v_nl, swept through the clip on both sides
proc law_sweep {v_lin v_nl {reach 0.999}} {
    set inputs {}
    set steerings {}
    for {set k -200} {$k <= 200} {incr k} {
        set x [expr {$reach * $k / 200.0}]
        lappend steerings $x
        lappend inputs [expr {$v_lin * $x + $v_nl * [fit::atanh $x]}]
    }
    list $inputs $steerings
}

# POLE

test pole-known {gain and pole come back from a synthetic one-pole response} -body {
    lassign [response 3.04 18e9] frequencies magnitudes
    lassign [fit::pole $frequencies $magnitudes] gain pole
    list [near $gain 3.04 1e-9] [near $pole 18e9 1e-9]
} -result {1 1}

test pole-flat {a flat response has no pole} -body {
    fit::pole {1e9 2e9 3e9} {2.0 2.0 2.0}
} -returnCodes error -match glob -result {*no pole*}

test pole-rising {a rising response has no pole} -body {
    fit::pole {1e9 2e9 3e9} {1.0 1.1 1.2}
} -returnCodes error -match glob -result {*no pole*}

test pole-short {two points are refused} -body {
    fit::pole {1e9 2e9} {2.0 1.9}
} -returnCodes error -match glob -result {*three or more*}

test pole-garbled {a magnitude that is no number is refused} -body {
    fit::pole {1e9 2e9 3e9} {2.0 abc 1.8}
} -returnCodes error -match glob -result {*no point of a response*}

# LAW

test law-known {v_lin and v_nl come back from a synthetic sweep} -body {
    lassign [law_sweep 0.222 0.054] inputs steerings
    lassign [fit::law $inputs $steerings] v_lin v_nl
    list [near $v_lin 0.222 1e-9] [near $v_nl 0.054 1e-9]
} -result {1 1}

test law-unordered {the points may come in any order, as the two sweep halves do} -body {
    lassign [law_sweep 0.15 0.06] inputs steerings
    lassign [fit::law [lreverse $inputs] [lreverse $steerings]] v_lin v_nl
    list [near $v_lin 0.15 1e-9] [near $v_nl 0.06 1e-9]
} -result {1 1}

test law-short {a sweep that stops short of the clip is refused} -body {
    lassign [law_sweep 0.2 0.05 0.8] inputs steerings
    fit::law $inputs $steerings
} -returnCodes error -match glob -result {*short of the clip*}

test law-beyond {a steering past the clip is refused} -body {
    lassign [law_sweep 0.2 0.05] inputs steerings
    fit::law [concat $inputs 1.0] [concat $steerings 1.2]
} -returnCodes error -match glob -result {*beyond the clip*}

test law-garbled {a garbled point is refused} -body {
    lassign [law_sweep 0.2 0.05] inputs steerings
    fit::law [lreplace $inputs 3 3 nan?] $steerings
} -returnCodes error -match glob -result {*no point of the law*}

test law-lengths {unequal lists are refused} -body {
    fit::law {0.1 0.2} {0.5}
} -returnCodes error -match glob -result {*one steering for each input*}

# THEVENIN SOURCE

test thevenin-known {a known source comes back from its two runs} -body {
    set open {1.0 0.3}
    set source {10.0 -5.0}
    set load {50.0 0.0}
    set total [fit::cadd $source $load]
    set i1 [fit::cdiv $open $total]
    set v1 [fit::cmul $i1 $load]
    set v2 [fit::cdiv [fit::cmul $source $load] $total]
    set i2 [fit::cdiv $v2 $load]
    lassign [fit::thevenin $v1 $i1 $v2 $i2 1.0] voc z
    list [near [lindex $voc 0] 1.0 1e-12] [near [lindex $voc 1] 0.3 1e-12] \
        [near [lindex $z 0] 10.0 1e-12] [near [lindex $z 1] -5.0 1e-12]
} -result {1 1 1 1}

# FITS AT THE BAND'S ENDS

test series-rc-known {11 ohm and 6.5 pF come back from 1.5 and 6 GHz} -body {
    set omegas [ends]
    set impedances {}
    foreach omega $omegas {
        lappend impedances [list 11.0 [expr {-1.0 / ($omega * 6.5e-12)}]]
    }
    lassign [fit::series_rc $impedances $omegas] r c
    list [near $r 11.0 1e-12] [near $c 6.5e-12 1e-12]
} -result {1 1}

test series-rc-drift {a resistance that drifts between the ends comes back as their mean, in either order} -body {
    set omegas [ends]
    set impedances [list [list 10.0 [expr {-1.0 / ([lindex $omegas 0] * 5e-12)}]] \
        [list 13.0 [expr {-1.0 / ([lindex $omegas 1] * 5e-12)}]]]
    lassign [fit::series_rc $impedances $omegas] r c
    lassign [fit::series_rc [lreverse $impedances] [lreverse $omegas]] r_back c_back
    list [near $r 11.5 1e-12] [near $c 5e-12 1e-12] [near $r_back 11.5 1e-12] [near $c_back 5e-12 1e-12]
} -result {1 1 1 1}

test series-rc-inductive {an inductive impedance has no series capacitance} -body {
    fit::series_rc {{11.0 3.0} {11.0 12.0}} [ends]
} -returnCodes error -match glob -result {*not capacitive*}

test series-rc-garbled {a garbled impedance is refused} -body {
    fit::series_rc {{11.0 -3.0} {11.0 x}} [ends]
} -returnCodes error -match glob -result {*no point of an impedance*}

test series-rc-missing {an impedance without its frequency is refused} -body {
    fit::series_rc {{11.0 -3.0} {11.0 -1.0}} [lrange [ends] 0 0]
} -returnCodes error -match glob -result {*one impedance at each frequency*}

test capacitance-known {77 fF comes back from 1.5 and 6 GHz, its conductance ignored} -body {
    set omegas [ends]
    set admittances {}
    foreach omega $omegas {
        lappend admittances [list 0.02 [expr {$omega * 77e-15}]]
    }
    near [fit::capacitance $admittances $omegas] 77e-15 1e-12
} -result 1

test capacitance-weighted {of 70 fF at 1.5 GHz and 80 fF at 6 GHz, least squares leans to 6 GHz, in either order} -body {
    set omegas [ends]
    set admittances [list [list 0.0 [expr {[lindex $omegas 0] * 70e-15}]] [list 0.0 [expr {[lindex $omegas 1] * 80e-15}]]]
    list [near [fit::capacitance $admittances $omegas] [expr {(70e-15 + 16 * 80e-15) / 17}] 1e-12] \
        [near [fit::capacitance [lreverse $admittances] [lreverse $omegas]] [expr {(70e-15 + 16 * 80e-15) / 17}] 1e-12]
} -result {1 1}

test capacitance-inductive {an inductive admittance has no shunt capacitance} -body {
    fit::capacitance {{1e-3 -1e-4} {1e-3 -4e-4}} [ends]
} -returnCodes error -match glob -result {*inductive*}

test capacitance-garbled {a garbled admittance is refused} -body {
    fit::capacitance {{1e-3 1e-4} {1e-3}} [ends]
} -returnCodes error -match glob -result {*no point of an admittance*}

test capacitance-missing {no admittance at all is refused} -body {
    fit::capacitance {} {}
} -returnCodes error -match glob -result {*one admittance at each frequency*}

# A follower's input admittance and gain at one omega, for c_out and c_pi
proc follower {omega c_out c_pi magnitude degrees} {
    set angle [expr {$degrees * acos(-1) / 180}]
    set gain [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
    set across [fit::cmul [list 0.0 [expr {$omega * $c_pi}]] [fit::csub {1.0 0.0} $gain]]
    list [fit::cadd [list 0.0 [expr {$omega * $c_out}]] $across] $gain
}

test bootstrapped-known {c_out and c_pi come back from a follower's input at 1.5 and 6 GHz} -body {
    set omegas [ends]
    lassign [follower [lindex $omegas 0] 4.6e-15 8e-15 0.99 -5.0] y1 g1
    lassign [follower [lindex $omegas 1] 4.6e-15 8e-15 0.90 -19.0] y2 g2
    lassign [fit::bootstrapped [list $y1 $y2] [list $g1 $g2] $omegas] c_out c_pi
    list [near $c_out 4.6e-15 1e-9] [near $c_pi 8e-15 1e-9]
} -result {1 1}

test bootstrapped-one {at one frequency the fit solves the admittance exactly} -body {
    set omega [expr {2 * acos(-1) * 3e9}]
    lassign [follower $omega 4.6e-15 8e-15 0.95 -15.0] y g
    lassign [fit::bootstrapped [list $y] [list $g] [list $omega]] c_out c_pi
    list [near $c_out 4.6e-15 1e-9] [near $c_pi 8e-15 1e-9]
} -result {1 1}

test bootstrapped-drift {a c_pi that differs at the two ends lands between them, nearer the end that loads more, in either order} -body {
    set omegas [ends]
    lassign [follower [lindex $omegas 0] 4.6e-15 10e-15 0.99 -5.0] y1 g1
    lassign [follower [lindex $omegas 1] 4.6e-15 7e-15 0.90 -19.0] y2 g2
    lassign [fit::bootstrapped [list $y1 $y2] [list $g1 $g2] $omegas] - c_pi
    lassign [fit::bootstrapped [list $y2 $y1] [list $g2 $g1] [lreverse $omegas]] - c_pi_back
    list [expr {$c_pi > 7e-15 && $c_pi < 7.5e-15}] [near $c_pi_back $c_pi 1e-12]
} -result {1 1}

test bootstrapped-leading {an emitter that leads its base is refused} -body {
    fit::bootstrapped {{-1e-5 1e-4}} {{0.95 0.1}} {1e10}
} -returnCodes error -match glob -result {*does not lag*}

test bootstrapped-garbled {a garbled gain is refused} -body {
    fit::bootstrapped {{-1e-5 1e-4} {-1e-4 2e-4}} {{0.99 -0.05} {0.9 ?}} [ends]
} -returnCodes error -match glob -result {*no point of a follower*}

test bootstrapped-missing {an admittance without its gain is refused} -body {
    fit::bootstrapped {{-1e-5 1e-4} {-1e-4 2e-4}} {{0.99 -0.05}} [ends]
} -returnCodes error -match glob -result {*one admittance and one gain*}

test mean-known {the mean of unequal values} -body {
    list [near [fit::mean {1.0 2.0 6.0}] 3.0 1e-12] [near [fit::mean {-6.0 2.0 1.0}] -1.0 1e-12]
} -result {1 1}

test mean-empty {no values are refused} -body {
    fit::mean {}
} -returnCodes error -match glob -result {*no values*}

test mean-garbled {a value that is no number is refused} -body {
    fit::mean {1.0 one}
} -returnCodes error -match glob -result {*'one' is not a number*}

# ROWS OF A SWEEP

# The buffer's LO sweep: 16 points from 0.5 to 8 GHz
proc sweep {} {
    set frequencies {}
    for {set k 1} {$k <= 16} {incr k} {
        lappend frequencies [format %.8e [expr {$k * 0.5e9}]]
    }
    return $frequencies
}

test rows-outside-known {2 to 4 GHz are left out of the pole's sweep, ends and all} -body {
    fit::rows_outside [sweep] 2e9 4e9
} -result {0 1 2 8 9 10 11 12 13 14 15}

test rows-outside-none {a sweep wholly inside the span is refused} -body {
    fit::rows_outside {2e9 3e9 4e9} 2e9 4e9
} -returnCodes error -match glob -result {*no point of the sweep lies outside*}

test rows-outside-garbled {a garbled frequency is refused} -body {
    fit::rows_outside {1e9 abc 5e9} 2e9 4e9
} -returnCodes error -match glob -result {*'abc' is no frequency*}

test rows-within-known {1.5 to 6 GHz of the sweep, both ends held} -body {
    fit::rows_within [sweep] 1.5e9 6e9
} -result {2 3 4 5 6 7 8 9 10 11}

test rows-within-short {a grid that misses the upper end is refused} -body {
    fit::rows_within {1.5e9 3e9 5.75e9 6.25e9} 1.5e9 6e9
} -returnCodes error -match glob -result {*with a point at each end*}

test rows-within-late {a grid that starts inside the band is refused} -body {
    fit::rows_within {1.75e9 3e9 6e9} 1.5e9 6e9
} -returnCodes error -match glob -result {*with a point at each end*}

test rows-within-garbled {a garbled frequency is refused} -body {
    fit::rows_within {1.5e9 3e9 6e9x} 1.5e9 6e9
} -returnCodes error -match glob -result {*no frequency*}

test grid-same {two runs on one grid give its length} -body {
    fit::same_grid [sweep] [sweep]
} -result 16

test grid-shifted {a point 1 kHz off is refused, in either run} -body {
    set shifted [lreplace [sweep] 5 5 3.000001e9]
    list [catch {fit::same_grid [sweep] $shifted} one] [catch {fit::same_grid $shifted [sweep]} two] \
        [string match {*grids differ*} $one] [string match {*grids differ*} $two]
} -result {1 1 1 1}

test grid-lengths {a run with a point fewer is refused} -body {
    fit::same_grid [sweep] [lrange [sweep] 0 end-1]
} -returnCodes error -match glob -result {*16 and 15 frequencies*}

test grid-garbled {a garbled frequency is refused} -body {
    fit::same_grid {1.5e9 6e9} {1.5e9 six}
} -returnCodes error -match glob -result {*grids differ*}

# WORST GAP

test gap-model-above {the larger gap is taken when the model is above at Q} -body {
    near [fit::worst_gap {-1.10 -0.90} {-1.00 -1.30}] 0.4 1e-12
} -result 1

test gap-model-below {the same gap is taken with the lists in the other order} -body {
    near [fit::worst_gap {-1.00 -1.30} {-1.10 -0.90}] 0.4 1e-12
} -result 1

test gap-first {a gap at I larger than at Q is taken} -body {
    expr {abs([fit::worst_gap {0.5 0.0} {0.0 0.1}] - 0.5) < 1e-12}
} -result 1

test gap-lengths {lists of two lengths are refused} -body {
    fit::worst_gap {1 2} {1}
} -returnCodes error -match glob -result {*one length*}

# NETLISTS

test ppf-sizes {each stage's resistor and capacitor sizes are read from the drawn core} -body {
    set ppf [fit::ppf_from_netlist [file join $cases model_cells.spice]]
    list [near [dict get $ppf r1_w] 2.2e-6 1e-9] [near [dict get $ppf r4_l] 6.64e-6 1e-9] \
        [near [dict get $ppf c1_w] 12.98e-6 1e-9] [near [dict get $ppf c4_l] 3.21e-6 1e-9]
} -result {1 1 1 1}

test ppf-caps {each stage's capacitance is the mean over its four nets, both plates counted} -body {
    set ppf [fit::ppf_from_netlist [file join $cases model_cells.spice]]
    list [near [dict get $ppf cn1] 2e-15 1e-9] [near [dict get $ppf cn0] 10e-15 1e-9] [dict get $ppf cn2]
} -result {1 1 0.0}

test ppf-uneven {a phase with a resistor of another size is refused} -body {
    set text [fit::subckt_text [file join $cases model_cells.spice] quad_core]
    regsub {(X0 INN xppf_qn1 VSS rppd l=3.98u w=)2.2u} $text {\12.4u} text
    write [file join $scratch uneven.spice] $text\n
    fit::ppf_from_netlist [file join $scratch uneven.spice]
} -returnCodes error -match glob -result {*four phases of stage 1 differ*}

test ppf-missing {a netlist without the core is refused} -body {
    write [file join $scratch nocore.spice] ".subckt bias VCC VSS VMIR VB_PAIR\n.ends\n"
    fit::ppf_from_netlist [file join $scratch nocore.spice]
} -returnCodes error -match glob -result {*no subcircuit 'quad_core'*}

test ppf-garbled {a garbled capacitance is refused} -body {
    fit::ppf_from_netlist [file join $cases extracted_garbled.spice]
} -returnCodes error -match glob -result {*'1.5q' is not a number*}

test collector-known {the collector resistors' size is read, continuation line and all} -body {
    fit::collector_load [file join $cases model_cells.spice]
} -result {7.15e-6 3.58e-6}

test collector-unequal {two collector resistors of different sizes are refused} -body {
    set text [fit::subckt_text [file join $cases model_cells.spice] input_buffer]
    write [file join $scratch unequal.spice] [string map {w=7.15u w=14.3u} [lindex [split $text \n] 0]]\n[join [lrange [split $text \n] 1 end] \n]\n
    set text [fit::subckt_text [file join $scratch unequal.spice] input_buffer]
    regsub {XRCP VCC colp VSS rppd w=7.15u} $text {XRCP VCC colp VSS rppd w=14.3u} text
    write [file join $scratch unequal.spice] $text\n
    fit::collector_load [file join $scratch unequal.spice]
} -returnCodes error -match glob -result {*collector resistors differ*}

test ppf-input-known {the PPF input's coupling capacitors and bias resistors are read, the pre-EFs' left alone} -body {
    set fixture [fit::ppf_input_devices [file join $cases model_cells.spice]]
    list [near [dict get $fixture coupling_w] 63.2e-6 1e-9] [near [dict get $fixture coupling_l] 63.2e-6 1e-9] \
        [near [dict get $fixture pbias_w] 1e-6 1e-9] [near [dict get $fixture pbias_l] 19.1e-6 1e-9]
} -result {1 1 1 1}

test ppf-input-missing-resistor {a buffer without its bias resistor on OUTN is refused} -body {
    set text [fit::subckt_text [file join $cases model_cells.spice] input_buffer]
    regsub {XRPN [^\n]*\n} $text {} text
    write [file join $scratch nobias.spice] $text\n
    fit::ppf_input_devices [file join $scratch nobias.spice]
} -returnCodes error -result {fit: the input buffer has 0 PPF bias resistors (rppd) from VCC to OUTN, not 1}

test ppf-input-missing-capacitor {a buffer without its coupling capacitor on OUTP is refused} -body {
    set text [fit::subckt_text [file join $cases model_cells.spice] input_buffer]
    regsub {XCPP [^\n]*\n} $text {} text
    write [file join $scratch nocoupling.spice] $text\n
    fit::ppf_input_devices [file join $scratch nocoupling.spice]
} -returnCodes error -result {fit: the input buffer has 0 PPF coupling capacitors (cap_cmim) on OUTP, not 1}

test ppf-input-garbled {a garbled size is refused, with the device named} -body {
    set text [fit::subckt_text [file join $cases model_cells.spice] input_buffer]
    regsub {(XCPP OUTP efp cap_cmim w=)63.2u} $text {\163.2q} text
    write [file join $scratch garbled.spice] $text\n
    fit::ppf_input_devices [file join $scratch garbled.spice]
} -returnCodes error -result {fit: the input buffer's PPF coupling capacitor XCPP has a garbled size ('63.2q' is not a number)}

test ppf-input-no-length {a device line without its length is refused, with the device named} -body {
    set text [fit::subckt_text [file join $cases model_cells.spice] input_buffer]
    regsub {(XRPP VCC OUTP VSS rppd w=1u) l=19.1u} $text {\1} text
    write [file join $scratch nolength.spice] $text\n
    fit::ppf_input_devices [file join $scratch nolength.spice]
} -returnCodes error -match glob -result {*PPF bias resistor XRPP has a garbled size*}

test ppf-input-unequal {two coupling capacitors of different sizes are refused} -body {
    set text [fit::subckt_text [file join $cases model_cells.spice] input_buffer]
    regsub {(XCPP OUTP efp cap_cmim w=)63.2u} $text {\160u} text
    write [file join $scratch uneven_coupling.spice] $text\n
    fit::ppf_input_devices [file join $scratch uneven_coupling.spice]
} -returnCodes error -match glob -result {*two PPF coupling capacitors differ*}

# NODESET

test nodeset-corners {the nodeset is evaluated at the corners that span it} -body {
    set path [file join $scratch nodeset.inc]
    write $path ".param tnode=27\n.param nsu=\{(vdd - 1.71) / 0.18\} nsw=\{(tnode - (-40)) / 125\}\n.nodeset v(a)=\{nsv(1.0, 2.0, 3.0, 4.0)\}\n"
    concat [fit::constant_nodeset $path 1.71 -40] [fit::constant_nodeset $path 1.89 85] [fit::constant_nodeset $path 1.71 85]
} -result {{.nodeset v(a)=1.00000} {.nodeset v(a)=4.00000} {.nodeset v(a)=2.00000}}

test nodeset-garbled {a nodeset line of another form is refused} -body {
    set path [file join $scratch nodeset.inc]
    write $path ".param nsu=\{(vdd - 1.71) / 0.18\} nsw=\{(tnode - (-40)) / 125\}\n.nodeset v(a)=\{0.5 * vdd\}\n"
    fit::constant_nodeset $path 1.8 27
} -returnCodes error -match glob -result {*unparsed nodeset line*}

test nodeset-plain {a plain number stands at every corner, beside the interpolated nodes} -body {
    set path [file join $scratch nodeset.inc]
    write $path ".param nsu=\{(vdd - 1.71) / 0.18\} nsw=\{(tnode - (-40)) / 125\}\n.nodeset v(a)=\{nsv(1.0, 2.0, 3.0, 4.0)\}\n.nodeset v(x.q.t)=16.25\n"
    concat [fit::constant_nodeset $path 1.71 -40] [fit::constant_nodeset $path 1.89 85]
} -result {{.nodeset v(a)=1.00000} {.nodeset v(x.q.t)=16.25000} {.nodeset v(a)=4.00000} {.nodeset v(x.q.t)=16.25000}}

test nodeset-plain-garbled {a plain value that is no number is refused} -body {
    set path [file join $scratch nodeset.inc]
    write $path ".param nsu=\{(vdd - 1.71) / 0.18\} nsw=\{(tnode - (-40)) / 125\}\n.nodeset v(a)=1.2.3\n"
    fit::constant_nodeset $path 1.8 27
} -returnCodes error -match glob -result {*unparsed nodeset line*}

test nodeset-missing {a missing nodeset is refused} -body {
    fit::constant_nodeset [file join $scratch none.inc] 1.8 27
} -returnCodes error -match glob -result {*cannot read*}

# THE BENCH

test bench-outside {the bench run outside the sign-off exits non-zero} -body {
    set environment [array get ::env]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec [info nameofexecutable] [file join $root benches model bench.tcl]} message]
    array set ::env $environment
    list $status [string match {*SIGNOFF_DIR is not set*} $message]
} -result {1 1}

test bench-arguments {the bench refuses arguments} -body {
    set status [catch {exec [info nameofexecutable] [file join $root benches model bench.tcl] tt} message]
    list $status [string match {*takes no arguments*} $message]
} -result {1 1}

test bench-garbled-supply {the bench refuses a supply that is no number} -body {
    set folder [file join $scratch run]
    file mkdir $folder
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join $folder header.spice] \
            SIGNOFF_NETLIST=[file join $folder cells.spice] SIGNOFF_VDD=1.8V SIGNOFF_TEMP=27 SIGNOFF_CORNER=tt \
            [info nameofexecutable] [file join $root benches model bench.tcl]} message]
    list $status [string match {*SIGNOFF_VDD is '1.8V', not a number*} $message]
} -result {1 1}

test bench-no-core {the bench exits non-zero when the cells' netlist lacks the core} -body {
    set folder [file join $scratch run]
    file mkdir $folder
    write [file join $folder cells.spice] ".subckt bias VCC VSS VMIR VB_PAIR\n.ends\n"
    write [file join $folder header.spice] "* none\n"
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join $folder header.spice] \
            SIGNOFF_NETLIST=[file join $folder cells.spice] SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_CORNER=tt \
            [info nameofexecutable] [file join $root benches model bench.tcl]} message]
    list $status [string match {*no subcircuit 'quad_core'*} $message]
} -result {1 1}

test bench-no-fixture {the bench exits non-zero, naming the device, when the buffer lacks a PPF bias resistor} -body {
    set folder [file join $scratch run]
    file mkdir $folder
    set handle [open [file join $cases model_cells.spice]]
    set text [read $handle]
    close $handle
    regsub {XRPP [^\n]*\n} $text {} text
    write [file join $folder cells.spice] $text
    write [file join $folder header.spice] "* none\n"
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join $folder header.spice] \
            SIGNOFF_NETLIST=[file join $folder cells.spice] SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_CORNER=tt \
            [info nameofexecutable] [file join $root benches model bench.tcl]} message]
    list $status [string match {*0 PPF bias resistors (rppd) from VCC to OUTP*} $message]
} -result {1 1}

cleanupTests
file delete -force $scratch
