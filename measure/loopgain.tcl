source [file join [file dirname [file normalize [info script]]] wak.tcl]

namespace eval loopgain {
    variable nodes {x xdut.xbias.x vbg xdut.xbias.vbg c xdut.xbias.c vmir xdut.vmir}
}

# COMPLEX ARITHMETIC ON {re im}

proc loopgain::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc loopgain::multiply {a b} {
    lassign $a are aim
    lassign $b bre bim
    list [expr {$are * $bre - $aim * $bim}] [expr {$are * $bim + $aim * $bre}]
}

proc loopgain::negate {a} {
    list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]
}

# LOOP GAIN

# Tian's reduction at one frequency. Voltage run: Tv = -ret / fwd. Current run, 1 A into the
# forward side: the network takes 1 + iloop at the forward side and -iloop at the return
# side, so Ti = -iloop / (1 + iloop). T = (Tv Ti - 1) / (Tv + Ti + 2).
proc loopgain::tian {fwd ret iloop} {
    set tv [negate [wak::ratio $ret $fwd]]
    set ti [negate [wak::ratio $iloop [add {1.0 0.0} $iloop]]]
    set numerator [add [multiply $tv $ti] {-1.0 0.0}]
    set denominator [add [add $tv $ti] {2.0 0.0}]
    wak::ratio $numerator $denominator
}

# Loop gain over frequency
proc loopgain::from_table {table} {
    set columns {}
    foreach name {fwd ret iloop} {
        lappend columns [wak::column $table $name] [wak::column $table $name.im]
    }
    lassign $columns fwd_re fwd_im ret_re ret_im iloop_re iloop_im
    set gains {}
    foreach a $fwd_re b $fwd_im c $ret_re d $ret_im e $iloop_re f $iloop_im {
        lappend gains [tian [list $a $b] [list $c $d] [list $e $f]]
    }
    list [wak::column $table frequency] $gains
}

# Unwrapped phase and magnitude
proc loopgain::bode {gains} {
    set magnitudes {}
    set phases {}
    set previous {}
    foreach gain $gains {
        lassign $gain re im
        set size [expr {hypot($re, $im)}]
        if {$size == 0} {
            error "loopgain: a loop gain of zero has no phase"
        }
        lappend magnitudes [expr {20.0 * log10($size)}]
        set phase [expr {atan2($im, $re) * 180.0 / $wak::pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    list $magnitudes $phases
}

# Level crossings on a log axis
proc loopgain::passes {frequencies values level} {
    set found {}
    for {set index 0} {$index < [llength $values] - 1} {incr index} {
        set a [expr {[lindex $values $index] - $level}]
        set b [expr {[lindex $values $index+1] - $level}]
        if {($a >= 0) != ($b >= 0)} {
            set fraction [expr {$a / ($a - $b)}]
            set low [expr {log([lindex $frequencies $index])}]
            set high [expr {log([lindex $frequencies $index+1])}]
            lappend found [list [expr {exp($low + $fraction * ($high - $low))}] $fraction $index]
        }
    }
    return $found
}

proc loopgain::between {values index fraction} {
    set a [lindex $values $index]
    expr {$a + $fraction * ([lindex $values $index+1] - $a)}
}

# Phase and gain margins
# A loop that Bode margins cannot judge (no gain at low frequency, no crossing in the sweep,
# right-half-plane poles, or the phase passing -180 degrees below a crossing) is an error,
# because its margin would be a number with no meaning.
proc loopgain::margins {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $frequencies] < 3} {
        error "loopgain: the sweep needs three or more frequencies, each with a gain"
    }
    set previous 0.0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "loopgain: the frequencies do not rise from above zero"
        }
        set previous $frequency
    }
    lassign [bode $gains] magnitudes phases

    set low [lindex $frequencies 0]
    if {abs([lindex $phases 0]) >= 90.0} {
        error [format "loopgain: the loop gain at %g Hz has a phase of %.1f degrees, not near 0: the break is read the wrong way round, or the loop is not negative feedback" $low [lindex $phases 0]]
    }
    if {[lindex $magnitudes 0] <= 0} {
        error [format "loopgain: the loop gain is %.2f dB at %g Hz, the lowest frequency, so the sweep must start lower" [lindex $magnitudes 0] $low]
    }
    if {[lindex $magnitudes end] >= 0} {
        error [format "loopgain: the loop gain never crosses unity: it is still %.2f dB at %g Hz, the highest frequency" [lindex $magnitudes end] [lindex $frequencies end]]
    }

    set crossings [passes $frequencies $magnitudes 0.0]
    set last [lindex $crossings end 0]
    foreach frequency $frequencies phase $phases {
        if {$frequency > $last} {
            break
        }
        if {$phase > 90.0} {
            error [format "loopgain: the phase leads by %.1f degrees at %g Hz, below the unity crossing at %g Hz, so the loop gain has right-half-plane poles, as from a loop that the break does not cut, and no phase margin judges it" $phase $frequency $last]
        }
    }
    set lags {}
    foreach turn [passes $frequencies $phases -180.0] {
        if {[lindex $turn 0] < $last} {
            lappend lags $turn
        }
    }
    if {[llength $crossings] == 1 && [llength $lags] > 1} {
        error "loopgain: the phase passes -180 degrees [llength $lags] times while the gain is above unity (a conditionally stable loop), which the phase margin cannot judge"
    }
    if {[llength $crossings] > 1 && [llength $lags]} {
        set places [lmap crossing $crossings {format %.4g [lindex $crossing 0]}]
        error "loopgain: the gain crosses unity [llength $crossings] times (at [join $places {, }] Hz) and the phase reaches -180 degrees below the last crossing, which the phase margin cannot judge"
    }

    set result [dict create crossings [llength $crossings]]
    foreach crossing $crossings {
        lassign $crossing frequency fraction index
        set margin [expr {180.0 - abs([between $phases $index $fraction])}]
        if {![dict exists $result phase_margin_deg] || $margin < [dict get $result phase_margin_deg]} {
            dict set result phase_margin_deg $margin
            dict set result unity_hz $frequency
        }
    }
    foreach turn [passes $frequencies $phases -180.0] {
        lassign $turn frequency fraction index
        if {$frequency > $last} {
            dict set result gain_margin_db [expr {-[between $magnitudes $index $fraction]}]
            break
        }
    }
    return $result
}

# OP POINT AGAINST THE RAMP

# Op point against the ramp's end
proc loopgain::ramp_error {op ramp} {
    variable nodes
    set distances {}
    foreach {name node} $nodes {
        set live [lindex [wak::column $op op_$name] 0]
        set final [lindex [wak::column $ramp v($node)] end]
        lappend distances [expr {abs($live - $final)}]
    }
    wak::most $distances
}

# FIGURES OUT

proc loopgain::main {folder} {
    set op [wak::read_table [file join $folder loopgain_op.dat]]
    set ramp [wak::read_table [file join $folder loopgain_ramp.dat]]
    set ac [wak::read_table [file join $folder loopgain_ac.dat]]

    wak::report op_ramp_error_mv [expr {1000.0 * [ramp_error $op $ramp]}]
    set margins [margins {*}[from_table $ac]]
    wak::report phase_margin_deg [dict get $margins phase_margin_deg]
    wak::report unity_gain_mhz [expr {1e-6 * [dict get $margins unity_hz]}]
    wak::report unity_crossings [dict get $margins crossings]
    if {[dict exists $margins gain_margin_db]} {
        wak::report gain_margin_db [dict get $margins gain_margin_db]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh measure/loopgain.tcl RUNDIR"
        exit 2
    }
    if {[catch {loopgain::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
