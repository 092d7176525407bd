package provide wak 1.0

namespace eval wak {
    variable pi [expr {acos(-1.0)}]
}

# TABLES

# A complex vector's two columns come back as NAME and NAME.im.
proc wak::read_table {path} {
    if {![file readable $path]} {
        error "wak: no table at '$path'"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "wak: '$path' holds no data rows"
    }

    set names {}
    set previous ""
    foreach name [lindex $lines 0] {
        set name [plain_name $name]
        if {$name eq $previous} {
            lappend names $name.im
            set previous ""
        } elseif {$name in $names} {
            lappend names $name#[llength $names]
            set previous $name
        } else {
            lappend names $name
            set previous $name
        }
    }

    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "wak: '$path' line $row has [llength $line] fields, the header has [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "wak: '$path' line $row: '$value' is not a finite number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# ngspice names a node voltage v(n) or n, and a source current i(v) or v#branch
proc wak::plain_name {name} {
    set name [string tolower $name]
    if {[regexp {^v\(([^,()]+)\)(\.im)?$} $name -> node part]} {
        return $node$part
    }
    if {[regexp {^i\(([^,()]+)\)(\.im)?$} $name -> source part]} {
        return $source#branch$part
    }
    return $name
}

proc wak::column {table name} {
    set name [plain_name $name]
    if {![dict exists $table $name]} {
        error "wak: the table has no column '$name' (it has: [join [dict keys $table] {, }])"
    }
    dict get $table $name
}

# Columns matching a pattern
proc wak::columns_like {table pattern} {
    set found {}
    foreach name [dict keys $table] {
        if {[string match $pattern $name]} {
            lappend found $name
        }
    }
    return $found
}

# WORST OF A LIST

proc wak::most {values} {
    if {![llength $values]} {
        error "wak: no values to take the largest of"
    }
    tcl::mathfunc::max {*}$values
}

proc wak::least {values} {
    if {![llength $values]} {
        error "wak: no values to take the least of"
    }
    tcl::mathfunc::min {*}$values
}

# Largest magnitude, signed
proc wak::worst {values} {
    if {![llength $values]} {
        error "wak: no values to take the worst of"
    }
    set chosen [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($chosen)} {
            set chosen $value
        }
    }
    return $chosen
}

proc wak::db {ratio} {
    if {$ratio <= 0} {
        error "wak: no decibels for a ratio of $ratio"
    }
    expr {20.0 * log10($ratio)}
}

# Wrap to (-180, 180]
proc wak::wrap_deg {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180.0} {
        set angle [expr {$angle - 360.0}]
    } elseif {$angle <= -180.0} {
        set angle [expr {$angle + 360.0}]
    }
    return $angle
}

# SMALL SIGNAL

# Differential phasor at one row
proc wak::difference {table plus minus {index 0}} {
    set re [expr {[lindex [column $table v($plus)] $index] - [lindex [column $table v($minus)] $index]}]
    set im [expr {[lindex [column $table v($plus).im] $index] - [lindex [column $table v($minus).im] $index]}]
    list $re $im
}

# Imbalance (I over Q) and phase error, positive when Q lags by more than 90 degrees
proc wak::balance {i q} {
    lassign $i ire iim
    lassign $q qre qim
    set imag [expr {hypot($ire, $iim)}]
    set qmag [expr {hypot($qre, $qim)}]
    if {$imag == 0 || $qmag == 0} {
        error "wak: an output of zero amplitude has no balance"
    }
    set lag [expr {atan2($iim, $ire) - atan2($qim, $qre)}]
    set error [wrap_deg [expr {$lag * 180.0 / $wak::pi - 90.0}]]
    list [db [expr {$imag / $qmag}]] $error
}

# Image rejection
proc wak::image_rejection_db {imbalance_db error_deg} {
    set gain [expr {pow(10.0, $imbalance_db / 20.0)}]
    set cosine [expr {cos($error_deg * $wak::pi / 180.0)}]
    set wanted [expr {1.0 + 2.0 * $gain * $cosine + $gain * $gain}]
    set image [expr {1.0 - 2.0 * $gain * $cosine + $gain * $gain}]
    if {$image <= 0} {
        return 999.0
    }
    expr {10.0 * log10($wanted / $image)}
}

# Differential VSWR
proc wak::vswr {impedance reference} {
    lassign $impedance re im
    set denominator [expr {hypot($re + $reference, $im)}]
    if {$denominator == 0} {
        error "wak: no reflection for an impedance of -$reference ohm"
    }
    set gamma [expr {hypot($re - $reference, $im) / $denominator}]
    if {$gamma >= 1.0} {
        return 1e9
    }
    expr {(1.0 + $gamma) / (1.0 - $gamma)}
}

proc wak::ratio {numerator denominator} {
    lassign $numerator nre nim
    lassign $denominator dre dim
    set size [expr {$dre * $dre + $dim * $dim}]
    if {$size == 0} {
        error "wak: division by a zero phasor"
    }
    list [expr {($nre * $dre + $nim * $dim) / $size}] [expr {($nim * $dre - $nre * $dim) / $size}]
}

# TRANSIENT

# Whole periods from t0
proc wak::window {times frequency t0} {
    set count [llength $times]
    if {$count < 3} {
        error "wak: too few samples"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "wak: time does not rise"
    }
    foreach index {1 end} {
        set gap [expr {[lindex $times $index] - [lindex $times [expr {$index eq "end" ? $count - 2 : 0}]]}]
        if {abs($gap - $step) > 1e-3 * $step} {
            error "wak: the samples are not evenly spaced (linearize first)"
        }
    }
    set first [expr {int(ceil(($t0 - [lindex $times 0]) / $step - 1e-6))}]
    if {$first < 0} {
        set first 0
    }
    set span [expr {[lindex $times end] - [lindex $times $first]}]
    set periods [expr {int(floor($span * $frequency + 1e-6))}]
    if {$periods < 1} {
        error "wak: less than one period after t = $t0"
    }
    set perperiod [expr {1.0 / ($frequency * $step)}]
    set samples [expr {int(round($periods * $perperiod))}]
    if {abs($samples - $periods * $perperiod) > 1e-3 * $perperiod} {
        error "wak: the time step does not divide the period"
    }
    list $first [expr {$first + $samples - 1}]
}

# Fundamental of v at frequency over whole periods from t0: {re im} of the phasor,
# so that v = re cos(w t) - im sin(w t) + harmonics
proc wak::fundamental {times values frequency t0} {
    if {[llength $times] != [llength $values]} {
        error "wak: [llength $times] times against [llength $values] values"
    }
    lassign [window $times $frequency $t0] first last
    set omega [expr {2.0 * $wak::pi * $frequency}]
    set re 0.0
    set im 0.0
    for {set index $first} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        set re [expr {$re + $value * cos($omega * $time)}]
        set im [expr {$im + $value * sin($omega * $time)}]
    }
    set count [expr {$last - $first + 1}]
    list [expr {2.0 * $re / $count}] [expr {-2.0 * $im / $count}]
}

proc wak::amplitude {phasor} {
    lassign $phasor re im
    expr {hypot($re, $im)}
}

# Zero crossings of one edge
proc wak::crossings {times values edge {t0 -1e99}} {
    if {$edge ni {rise fall}} {
        error "wak: edge is rise or fall, not '$edge'"
    }
    set found {}
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set last_time [lindex $times 0]
    set last_value [expr {$sign * [lindex $values 0]}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set value [expr {$sign * $value}]
        if {$last_value < 0 && $value >= 0 && $time >= $t0} {
            lappend found [expr {$last_time + ($time - $last_time) * (-$last_value) / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

# Delay of late behind early, 0 to 360 degrees
proc wak::delay_deg {times early late frequency t0} {
    set early_edges [crossings $times $early rise $t0]
    set late_edges [crossings $times $late rise $t0]
    if {[llength $early_edges] < 2 || ![llength $late_edges]} {
        error "wak: too few zero crossings after t = $t0 to time a delay"
    }
    set period [expr {1.0 / $frequency}]
    set delays {}
    foreach edge [lrange $early_edges 0 end-1] {
        foreach other $late_edges {
            if {$other >= $edge} {
                lappend delays [expr {($other - $edge) / $period}]
                break
            }
        }
    }
    if {![llength $delays]} {
        error "wak: no crossing of the later signal follows one of the earlier"
    }
    set sum 0.0
    foreach delay $delays {
        if {$delay >= 1.0} {
            error "wak: a crossing is missing (a delay of more than one period)"
        }
        set sum [expr {$sum + $delay}]
    }
    expr {360.0 * $sum / [llength $delays]}
}

# Peak-to-peak, least and mean from t0
proc wak::after {times values t0} {
    set kept {}
    foreach time $times value $values {
        if {$time >= $t0} {
            lappend kept $value
        }
    }
    if {![llength $kept]} {
        error "wak: no samples after t = $t0"
    }
    return $kept
}

proc wak::pp {times values t0} {
    set kept [after $times $values $t0]
    expr {[most $kept] - [least $kept]}
}

proc wak::mean {times values t0 {t1 1e99}} {
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $t0 && $time <= $t1} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {!$count} {
        error "wak: no samples from t = $t0 to $t1"
    }
    expr {$sum / $count}
}

# Settling time to a fraction of the final value
proc wak::settle {times values t0 tolerance} {
    set final [lindex $values end]
    set band [expr {abs($final) * $tolerance}]
    if {$band == 0} {
        error "wak: a final value of zero has no relative band"
    }
    set settled $t0
    foreach time $times value $values {
        if {$time >= $t0 && abs($value - $final) > $band} {
            set settled $time
        }
    }
    if {$settled == [lindex $times end]} {
        error "wak: the signal never settled within the run"
    }
    expr {$settled - $t0}
}

# COMPRESSION

# Input P1dB, with the lowest input's gain as the small-signal gain
proc wak::p1db {inputs outputs} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 3} {
        error "wak: P1dB needs three or more input and output levels, paired"
    }
    set points {}
    foreach input $inputs output $outputs {
        lappend points [list $input [expr {$output - $input}]]
    }
    set points [lsort -real -index 0 $points]
    set small [lindex $points 0 1]
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous input_a gain_a
        lassign $point input_b gain_b
        set drop_a [expr {$small - $gain_a}]
        set drop_b [expr {$small - $gain_b}]
        if {$drop_b >= 1.0} {
            return [expr {$input_a + ($input_b - $input_a) * (1.0 - $drop_a) / ($drop_b - $drop_a)}]
        }
        set previous $point
    }
    error "wak: no 1 dB compression up to [lindex $points end 0] dBm"
}

# ARGUMENTS

# Argument count, or the usage
proc wak::arguments {least most usage} {
    set count [llength $::argv]
    if {$count < $least || ($most >= 0 && $count > $most)} {
        puts stderr "usage: $usage"
        exit 2
    }
}

# FIGURES OUT

# Figure line for the sign-off
proc wak::report {name value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "wak: figure $name is '$value', not a number"
    }
    puts [format "%s = %.6g" $name $value]
}
