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

test series-rc-known {11 ohm and 6.5 pF come back at 3 GHz} -body {
    set omega [expr {2 * acos(-1) * 3e9}]
    lassign [fit::series_rc [list 11.0 [expr {-1.0 / ($omega * 6.5e-12)}]] $omega] r c
    list [near $r 11.0 1e-12] [near $c 6.5e-12 1e-12]
} -result {1 1}

test series-rc-inductive {an inductive impedance has no series capacitance} -body {
    fit::series_rc {11.0 3.0} 1e10
} -returnCodes error -match glob -result {*not capacitive*}

test shunt-inductive {an inductive admittance has no shunt capacitance} -body {
    fit::shunt_cg {1e-3 -1e-4} 1e10
} -returnCodes error -match glob -result {*inductive*}

test bootstrapped-known {c_out and c_pi come back from a follower's input admittance} -body {
    set omega [expr {2 * acos(-1) * 3e9}]
    set angle [expr {-15.0 * acos(-1) / 180}]
    set gain [list [expr {0.95 * cos($angle)}] [expr {0.95 * sin($angle)}]]
    set across [fit::cmul [list 0.0 [expr {$omega * 8e-15}]] [fit::csub {1.0 0.0} $gain]]
    set admittance [fit::cadd [list 0.0 [expr {$omega * 4.6e-15}]] $across]
    lassign [fit::bootstrapped $admittance $gain $omega] c_out c_pi
    list [near $c_out 4.6e-15 1e-9] [near $c_pi 8e-15 1e-9]
} -result {1 1}

test bootstrapped-leading {an emitter that leads its base is refused} -body {
    fit::bootstrapped {-1e-5 1e-4} {0.95 0.1} 1e10
} -returnCodes error -match glob -result {*does not lag*}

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

cleanupTests
file delete -force $scratch
