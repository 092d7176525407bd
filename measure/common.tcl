proc differential {table plus minus} {
    set values {}
    foreach a [wak::column $table v($plus)] b [wak::column $table v($minus)] {
        lappend values [expr {$a - $b}]
    }
    return $values
}

proc report_vb_pair_shift {path} {
    set table [wak::read_table $path]
    set attached [lindex [wak::column $table vb_attached] 0]
    set detached [lindex [wak::column $table vb_detached] 0]
    wak::report vb_pair_shift_mv [expr {1000.0 * abs($attached - $detached)}]
}

# Ramp end against the op point
proc live_error {op table} {
    set live_idd [expr {-[lindex [wak::column $op idd] 0]}]
    set live_vmir [lindex [wak::column $op vmir] 0]
    if {$live_idd == 0 || $live_vmir == 0} {
        error "live_error: the op point has no supply current or no VMIR"
    }
    set idd [expr {-[lindex [wak::column $table i(vcc)] end]}]
    set vmir [lindex [wak::column $table v(xdut.vmir)] end]
    set error [wak::most [list [expr {abs($idd - $live_idd) / abs($live_idd)}] [expr {abs($vmir - $live_vmir) / abs($live_vmir)}]]]
    list [expr {100.0 * $error}] $idd $live_idd
}

# Peak above the final value
proc peak_over_final {values} {
    if {![llength $values]} {
        error "peak_over_final: no values"
    }
    expr {[wak::most $values] - [lindex $values end]}
}

# Worst peak-to-peak of the columns
proc largest_ripple {table names t0} {
    if {![llength $names]} {
        error "largest_ripple: no columns named"
    }
    set times [wak::column $table time]
    set worst -1.0
    foreach name $names {
        set ripple [wak::pp $times [wak::column $table $name] $t0]
        if {$ripple > $worst} {
            set worst $ripple
            set where $name
        }
    }
    list $worst $where
}

# Supply current, positive inward
proc supply_current {table} {
    set current {}
    foreach value [wak::column $table i(vcc)] {
        lappend current [expr {-$value}]
    }
    return $current
}

# Snaps on a supply sweep, as {supply change} pairs
proc supply_snaps {supply current window step} {
    if {[llength $supply] != [llength $current] || [llength $supply] < 2} {
        error "supply_snaps: [llength $supply] supplies against [llength $current] currents"
    }
    set found {}
    set first 0
    set inside 0
    set count [llength $supply]
    for {set index 1} {$index < $count} {incr index} {
        while {$first < $index - 1 && abs([lindex $supply $index] - [lindex $supply $first]) > $window} {
            incr first
        }
        set moving [expr {abs([lindex $current $index] - [lindex $current $first]) > $step}]
        if {$moving && !$inside} {
            set begin $first
        }
        if {!$moving && $inside} {
            lappend found [list [lindex $supply $begin] [expr {[lindex $current $index] - [lindex $current $begin]}]]
        }
        set inside $moving
    }
    if {$inside} {
        lappend found [list [lindex $supply $begin] [expr {[lindex $current end] - [lindex $current $begin]}]]
    }
    return $found
}

# Ramp figures under a prefix
proc report_ramp {op table prefix} {
    set supply [supply_current $table]
    set vmir [wak::column $table v(xdut.vmir)]
    wak::report ${prefix}idd_peak_pct [expr {100.0 * [peak_over_final $supply] / [lindex $supply end]}]
    wak::report ${prefix}vmir_peak_mv [expr {1000.0 * [peak_over_final $vmir]}]

    lassign [live_error $op $table] error idd live_idd
    wak::report ${prefix}live_error_pct $error
    wak::report ${prefix}idd_final_ma [expr {1000.0 * $idd}]
    wak::report ${prefix}idd_live_ma [expr {1000.0 * $live_idd}]
}

# Voltage of a net over a table, with the ground net 0 as zeros
proc node_voltage {table net} {
    if {$net eq "0"} {
        return [lrepeat [llength [wak::column $table time]] 0.0]
    }
    wak::column $table v($net)
}

# Least Vce over a table among the HBTs given as {path collector base emitter}, as {vce path}
proc least_vce {table hbts} {
    if {![llength $hbts]} {
        error "least_vce: no HBT given"
    }
    set found {}
    foreach hbt $hbts {
        lassign $hbt path collector base emitter
        set values {}
        foreach c [node_voltage $table $collector] e [node_voltage $table $emitter] {
            lappend values [expr {$c - $e}]
        }
        lappend found [list [wak::least $values] $path]
    }
    lindex [lsort -real -index 0 $found] 0
}

# The lowest level of a sweep at or above a given drive
proc level_at_or_above {levels drive} {
    set above {}
    foreach level $levels {
        if {$level >= $drive} {
            lappend above $level
        }
    }
    if {![llength $above]} {
        error "level_at_or_above: no level of {$levels} reaches $drive"
    }
    lindex [lsort -real $above] 0
}
