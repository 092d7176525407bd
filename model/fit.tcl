package provide fit 1.0
source [file join [file dirname [file dirname [file normalize [info script]]]] measure wak.tcl]

namespace eval fit {
    variable pi [expr {acos(-1.0)}]
}

# NETLISTS

# Subcircuit text, continuations joined
proc fit::subckt_text {path name} {
    if {![file readable $path]} {
        error "fit: cannot read '$path'"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set joined {}
    foreach line $lines {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set body {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            set inside 1
        }
        if {$inside} {
            lappend body $line
            if {[lindex $words 0] eq ".ends"} {
                return [join $body \n]
            }
        }
    }
    if {$inside} {
        error "fit: subcircuit '$name' in '$path' has no .ends"
    }
    error "fit: '$path' has no subcircuit '$name'"
}

# SPICE number with scale suffix
proc fit::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return $text
    }
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])[a-z]*$} $text -> value suffix]
            || ![string is double -strict $value]} {
        error "fit: '$text' is not a number"
    }
    expr {$value * [dict get $scale $suffix]}
}

# Device width and length
proc fit::size {words} {
    set w ""
    set l ""
    foreach word $words {
        regexp {^w=(.+)$} $word -> w
        regexp {^l=(.+)$} $word -> l
    }
    if {$w eq "" || $l eq ""} {
        error "fit: [lindex $words 0] has no w or l"
    }
    list [number $w] [number $l]
}

# PPF stage of a net
# Nets are named as in the extracted core (xppf_ip1, ppf_ip) or in the schematic (ip1, ip).
proc fit::stage {net} {
    set net [string tolower $net]
    if {$net in {inp inn}} {
        return 0
    }
    if {[regexp {^(xppf_)?(ip|qp|in|qn)([123])$} $net -> - - stage]} {
        return $stage
    }
    if {[regexp {^(ppf_)?(ip|qp|in|qn)$} $net]} {
        return 4
    }
    return -1
}

# PPF sizes and wire loads
# The drawn core is flat, but the schematic keeps the PPF in the subcircuit ppf and has no
# wire loads there.
proc fit::ppf_from_netlist {path} {
    set core [subckt_text $path quad_core]
    set devices {}
    set caps {}
    set flat 0
    foreach line [split $core \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string match x* [lindex $words 0]] && ("rppd" in $words || "cap_cmim" in $words)} {
            set flat 1
        }
    }
    set text [expr {$flat ? $core : [subckt_text $path ppf]}]
    set sizes [dict create]
    set totals [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {[string match x* $first] && ("rppd" in $words || "cap_cmim" in $words)} {
            set kind [expr {"rppd" in $words ? "r" : "c"}]
            set a [stage [lindex $words 1]]
            set b [stage [lindex $words 2]]
            if {$a < 0 || $b < 0 || abs($a - $b) != 1} {
                error "fit: $first joins [lindex $words 1] and [lindex $words 2], which are no neighbouring PPF stages"
            }
            set which [expr {max($a, $b)}]
            set size [size $words]
            if {[dict exists $sizes $kind$which]} {
                lassign [dict get $sizes $kind$which] known count
                if {abs([lindex $known 0] - [lindex $size 0]) > 1e-12 || abs([lindex $known 1] - [lindex $size 1]) > 1e-12} {
                    error "fit: the four phases of stage $which differ in their [expr {$kind eq {r} ? {resistor} : {capacitor}}] ($first)"
                }
                dict set sizes $kind$which [list $known [incr count]]
            } else {
                dict set sizes $kind$which [list $size 1]
            }
        } elseif {[string match c* $first] && $flat} {
            if {[llength $words] < 4} {
                error "fit: short capacitor line '$line'"
            }
            set farad [number [lindex $words 3]]
            foreach net [lrange $words 1 2] {
                if {![dict exists $totals $net]} {
                    dict set totals $net 0.0
                }
                dict set totals $net [expr {[dict get $totals $net] + $farad}]
            }
        }
    }
    set result [dict create]
    foreach kind {r c} {
        for {set which 1} {$which <= 4} {incr which} {
            if {![dict exists $sizes $kind$which]} {
                error "fit: the PPF has no [expr {$kind eq {r} ? {resistor} : {capacitor}}] in stage $which"
            }
            lassign [dict get $sizes $kind$which] size count
            if {$count != 4} {
                error "fit: stage $which has $count [expr {$kind eq {r} ? {resistors} : {capacitors}}], not 4"
            }
            dict set result ${kind}${which}_w [lindex $size 0]
            dict set result ${kind}${which}_l [lindex $size 1]
        }
    }
    set nets {0 {inp inn} 1 {xppf_ip1 xppf_qp1 xppf_in1 xppf_qn1} 2 {xppf_ip2 xppf_qp2 xppf_in2 xppf_qn2}
        3 {xppf_ip3 xppf_qp3 xppf_in3 xppf_qn3} 4 {ppf_ip ppf_qp ppf_in ppf_qn}}
    foreach {which names} $nets {
        set sum 0.0
        foreach net $names {
            if {[dict exists $totals $net]} {
                set sum [expr {$sum + [dict get $totals $net]}]
            }
        }
        dict set result cn$which [expr {$sum / [llength $names]}]
    }
    return $result
}

# Pair's collector resistors
proc fit::collector_load {path} {
    set found {}
    foreach line [split [subckt_text $path input_buffer] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![string match x* [lindex $words 0]] || "rppd" ni $words} {
            continue
        }
        set nets [lrange $words 1 2]
        if {"vcc" ni $nets || ("colp" ni $nets && "coln" ni $nets)} {
            continue
        }
        lappend found [size $words]
    }
    if {[llength $found] != 2} {
        error "fit: the input buffer has [llength $found] resistors from VCC to colp or coln, not 2"
    }
    lassign $found a b
    if {abs([lindex $a 0] - [lindex $b 0]) > 1e-12 || abs([lindex $a 1] - [lindex $b 1]) > 1e-12} {
        error "fit: the pair's two collector resistors differ ([join $a x] and [join $b x] m)"
    }
    return $a
}

# PPF input coupling and bias
proc fit::ppf_input_devices {path} {
    set lines [split [subckt_text $path input_buffer] \n]
    set result [dict create]
    foreach {key kind from name} {
        coupling cap_cmim {} "PPF coupling capacitor"
        pbias rppd vcc "PPF bias resistor"
    } {
        set sizes {}
        foreach port {outp outn} {
            set found {}
            foreach line $lines {
                set words [regexp -all -inline {\S+} [string tolower $line]]
                set nets [lrange $words 1 2]
                if {![string match x* [lindex $words 0]] || $kind ni $words || $port ni $nets
                        || ($from ne "" && $from ni $nets)} {
                    continue
                }
                set instance [lindex [regexp -all -inline {\S+} $line] 0]
                if {[catch {size $words} size]} {
                    error "fit: the input buffer's $name $instance has a garbled size ([string range $size 5 end])"
                }
                lappend found $size
            }
            set place [expr {$from eq "" ? "on" : "from [string toupper $from] to"}]
            if {[llength $found] != 1} {
                error "fit: the input buffer has [llength $found] ${name}s ($kind) $place [string toupper $port], not 1"
            }
            lappend sizes [lindex $found 0]
        }
        lassign $sizes p n
        if {abs([lindex $p 0] - [lindex $n 0]) > 1e-12 || abs([lindex $p 1] - [lindex $n 1]) > 1e-12} {
            error "fit: the input buffer's two ${name}s differ ([join $p x] and [join $n x] m)"
        }
        dict set result ${key}_w [lindex $p 0]
        dict set result ${key}_l [lindex $p 1]
    }
    return $result
}

# Nodeset at one corner
# The nodeset is written out as constants, because ngspice refuses an expression for a node
# that the deck lacks.
proc fit::constant_nodeset {path vdd temp} {
    if {![file readable $path]} {
        error "fit: cannot read '$path'"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {nsu=\{\(vdd - ([-0-9.]+)\) / ([-0-9.]+)\} nsw=\{\(tnode - \(([-0-9.]+)\)\) / ([-0-9.]+)\}} $text -> v0 dv t0 dt]} {
        error "fit: '$path' has no nsu and nsw of the form that tools/nodeset.tcl writes"
    }
    set u [expr {($vdd - $v0) / $dv}]
    set w [expr {($temp - $t0) / $dt}]
    set lines {}
    foreach line [split $text \n] {
        if {![string match .nodeset* $line]} {
            continue
        }
        if {[regexp {^\.nodeset v\(([^)]+)\)=([-+0-9.eE]+)$} [string trim $line] -> node value] && [string is double -strict $value]} {
            lappend lines [format ".nodeset v(%s)=%.5f" $node $value]
            continue
        }
        if {![regexp {^\.nodeset v\(([^)]+)\)=\{nsv\(([^)]*)\)\}$} [string trim $line] -> node values]} {
            error "fit: unparsed nodeset line '$line'"
        }
        set values [split [string map {" " ""} $values] ,]
        if {[llength $values] != 4} {
            error "fit: nodeset line '$line' has [llength $values] values, not 4"
        }
        lassign $values cl hl ch hh
        set value [expr {$cl*(1-$u)*(1-$w) + $hl*(1-$u)*$w + $ch*$u*(1-$w) + $hh*$u*$w}]
        lappend lines [format ".nodeset v(%s)=%.5f" $node $value]
    }
    if {![llength $lines]} {
        error "fit: '$path' holds no nodeset"
    }
    return $lines
}

# COMPLEX NUMBERS AS {re im}

proc fit::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc fit::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc fit::cdiv {a b} {
    wak::ratio $a $b
}

proc fit::cmag {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# Row at a frequency
proc fit::row_at {frequencies f} {
    set index 0
    foreach value $frequencies {
        if {abs($value - $f) <= 1.0} {
            return $index
        }
        incr index
    }
    error "fit: no point at [expr {$f / 1e9}] GHz in the table"
}

# ONE POLE
# |H(f)| = gain / sqrt(1 + (f / pole)^2) is fitted as the straight line
# 1 / |H|^2 = 1 / gain^2 + f^2 / (gain pole)^2.
proc fit::pole {frequencies magnitudes} {
    if {[llength $frequencies] != [llength $magnitudes] || [llength $frequencies] < 3} {
        error "fit: a pole needs three or more frequencies, each with a magnitude"
    }
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach f $frequencies m $magnitudes {
        if {![string is double -strict $f] || ![string is double -strict $m] || $m <= 0} {
            error "fit: '$f' Hz with magnitude '$m' is no point of a response"
        }
        set x [expr {$f * $f}]
        set y [expr {1.0 / ($m * $m)}]
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det <= 0} {
        error "fit: a pole needs more than one frequency"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $det}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    if {$intercept <= 0} {
        error "fit: the response has no finite gain at low frequency"
    }
    if {$slope <= 0} {
        error "fit: the response does not fall with frequency, so it has no pole"
    }
    list [expr {1.0 / sqrt($intercept)}] [expr {sqrt($intercept / $slope)}]
}

# THE PAIR'S LAW

proc fit::atanh {x} {
    if {abs($x) >= 1} {
        error "fit: atanh of $x"
    }
    expr {0.5 * log((1.0 + $x) / (1.0 - $x))}
}

# v = v_lin x + v_nl atanh(x) for the steering x
# The law is fitted below |x| of 0.9. The sweep must pass 0.95 on both sides to show the clip
# and stay within 1.05, because fully steered sinks carry 2 % more at ff_cold as their Vce
# moves.
proc fit::law {inputs steerings} {
    if {[llength $inputs] != [llength $steerings]} {
        error "fit: the law needs one steering for each input"
    }
    set low 0.0
    set high 0.0
    set saa 0.0
    set sab 0.0
    set sbb 0.0
    set sav 0.0
    set sbv 0.0
    set used 0
    set curved 0
    foreach v $inputs x $steerings {
        if {![string is double -strict $v] || ![string is double -strict $x]} {
            error "fit: '$v' V at steering '$x' is no point of the law"
        }
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
        if {abs($x) >= 0.9 || abs($x) < 1e-6} {
            continue
        }
        set a $x
        set b [atanh $x]
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set sav [expr {$sav + $a * $v}]
        set sbv [expr {$sbv + $b * $v}]
        incr used
        if {abs($x) > 0.5} {
            incr curved
        }
    }
    if {$high < 0.95 || $low > -0.95} {
        error "fit: the sweep reaches a steering of $low to $high, short of the clip at -1 and 1"
    }
    if {$high > 1.05 || $low < -1.05} {
        error "fit: the steering reaches $low to $high, beyond the clip at -1 and 1"
    }
    if {$used < 4 || $curved < 2} {
        error "fit: $used points below the clip, $curved of them past half of it; the law needs 4 and 2"
    }
    set det [expr {$saa * $sbb - $sab * $sab}]
    if {$det <= 0} {
        error "fit: the points do not separate the two terms of the law"
    }
    set v_lin [expr {($sav * $sbb - $sbv * $sab) / $det}]
    set v_nl [expr {($sbv * $saa - $sav * $sab) / $det}]
    if {$v_lin <= 0 || $v_nl <= 0} {
        error "fit: the law came out as v_lin $v_lin V and v_nl $v_nl V; both must be positive"
    }
    list $v_lin $v_nl
}

# THEVENIN SOURCE
# The first run drives the source, and the second pushes inject amperes into the port with
# the source at rest.
proc fit::thevenin {v1 i1 v2 i2 inject} {
    set impedance [cdiv $v2 [csub [list $inject 0.0] $i2]]
    list [cadd $v1 [cmul $impedance $i1]] $impedance
}

# Impedance without a parallel resistance
proc fit::without_parallel {impedance r} {
    cdiv {1.0 0.0} [csub [cdiv {1.0 0.0} $impedance] [list [expr {1.0 / $r}] 0.0]]
}

# Series RC by least squares
proc fit::series_rc {impedances omegas} {
    if {[llength $impedances] != [llength $omegas] || ![llength $omegas]} {
        error "fit: a series RC needs one impedance at each frequency"
    }
    set resistance 0.0
    set sxw 0.0
    set sww 0.0
    foreach impedance $impedances omega $omegas {
        lassign $impedance re im
        if {![string is double -strict $re] || ![string is double -strict $im] || ![string is double -strict $omega] || $omega <= 0} {
            error "fit: '$impedance' ohm at '$omega' rad/s is no point of an impedance"
        }
        if {$re <= 0} {
            error "fit: the impedance $re ${im}j ohm has no positive resistance"
        }
        set resistance [expr {$resistance + $re}]
        set sxw [expr {$sxw + $im / $omega}]
        set sww [expr {$sww + 1.0 / ($omega * $omega)}]
    }
    # im = -1 / (omega c), linear in 1 / c
    set elastance [expr {-$sxw / $sww}]
    if {$elastance <= 0} {
        error "fit: the impedance is not capacitive, so it has no series capacitance"
    }
    list [expr {$resistance / [llength $impedances]}] [expr {1.0 / $elastance}]
}

# Shunt capacitance by least squares
proc fit::capacitance {admittances omegas} {
    if {[llength $admittances] != [llength $omegas] || ![llength $omegas]} {
        error "fit: a capacitance needs one admittance at each frequency"
    }
    set sbw 0.0
    set sww 0.0
    foreach admittance $admittances omega $omegas {
        lassign $admittance re im
        if {![string is double -strict $re] || ![string is double -strict $im] || ![string is double -strict $omega] || $omega <= 0} {
            error "fit: '$admittance' S at '$omega' rad/s is no point of an admittance"
        }
        set sbw [expr {$sbw + $im * $omega}]
        set sww [expr {$sww + $omega * $omega}]
    }
    set farad [expr {$sbw / $sww}]
    if {$farad < 0} {
        error "fit: the admittance is inductive ($farad F), so it has no shunt capacitance"
    }
    return $farad
}

# Bootstrapped follower input
# c_pi is taken from the conductance omega Im(gain) c_pi, and c_out from the susceptance
# omega (c_out + (1 - Re(gain)) c_pi) that remains, because the susceptance alone hardly
# tells the two apart. Both are least squares in siemens and lean to the end of the band
# where the follower loads its base most.
proc fit::bootstrapped {admittances gains omegas} {
    if {[llength $admittances] != [llength $omegas] || [llength $gains] != [llength $omegas] || ![llength $omegas]} {
        error "fit: a follower's input needs one admittance and one gain at each frequency"
    }
    set sga 0.0
    set saa 0.0
    foreach admittance $admittances gain $gains omega $omegas {
        lassign $admittance re im
        lassign $gain gre gim
        foreach number [list $re $im $gre $gim $omega] {
            if {![string is double -strict $number]} {
                error "fit: '$admittance' S with gain '$gain' at '$omega' rad/s is no point of a follower"
            }
        }
        if {$omega <= 0} {
            error "fit: a follower's input needs a frequency above zero, not $omega rad/s"
        }
        if {$gim >= 0 || $re >= 0} {
            error "fit: a follower whose emitter does not lag its base (gain $gre ${gim}j) or whose input conductance is not negative ($re S) has no bootstrapped capacitance"
        }
        set slope [expr {$omega * $gim}]
        set sga [expr {$sga + $re * $slope}]
        set saa [expr {$saa + $slope * $slope}]
    }
    set c_pi [expr {$sga / $saa}]
    set sbw 0.0
    set sww 0.0
    foreach admittance $admittances gain $gains omega $omegas {
        set rest [expr {[lindex $admittance 1] - $omega * (1.0 - [lindex $gain 0]) * $c_pi}]
        set sbw [expr {$sbw + $rest * $omega}]
        set sww [expr {$sww + $omega * $omega}]
    }
    set c_out [expr {$sbw / $sww}]
    if {$c_out < 0} {
        error "fit: the follower's input leaves a negative capacitance to ground ($c_out F)"
    }
    list $c_out $c_pi
}

# Mean of a list
proc fit::mean {values} {
    if {![llength $values]} {
        error "fit: no values to take the mean of"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "fit: '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    expr {$sum / [llength $values]}
}

# ROWS OF A SWEEP

# Rows outside a span
proc fit::rows_outside {frequencies low high} {
    set rows {}
    set index 0
    foreach f $frequencies {
        if {![string is double -strict $f]} {
            error "fit: '$f' is no frequency"
        }
        if {$f < $low || $f > $high} {
            lappend rows $index
        }
        incr index
    }
    if {![llength $rows]} {
        error "fit: no point of the sweep lies outside [expr {$low / 1e9}] to [expr {$high / 1e9}] GHz"
    }
    return $rows
}

# Rows over a span
proc fit::rows_within {frequencies low high} {
    set rows {}
    set index 0
    foreach f $frequencies {
        if {![string is double -strict $f]} {
            error "fit: '$f' is no frequency"
        }
        if {$f >= $low - 1.0 && $f <= $high + 1.0} {
            lappend rows $index
        }
        incr index
    }
    if {![llength $rows] || abs([lindex $frequencies [lindex $rows 0]] - $low) > 1.0
            || abs([lindex $frequencies [lindex $rows end]] - $high) > 1.0} {
        error "fit: the sweep does not reach from [expr {$low / 1e9}] to [expr {$high / 1e9}] GHz with a point at each end"
    }
    return $rows
}

# Two runs on one grid
proc fit::same_grid {these those} {
    if {[llength $these] != [llength $those] || ![llength $these]} {
        error "fit: the runs have [llength $these] and [llength $those] frequencies"
    }
    foreach a $these b $those {
        if {![string is double -strict $a] || ![string is double -strict $b] || abs($a - $b) > 1.0} {
            error "fit: the runs' grids differ ($a Hz against $b Hz)"
        }
    }
    llength $these
}

# WORST GAP
proc fit::worst_gap {these those} {
    if {[llength $these] != [llength $those] || ![llength $these]} {
        error "fit: the gap needs two lists of one length"
    }
    set worst 0.0
    foreach a $these b $those {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}
