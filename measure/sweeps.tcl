namespace eval sweeps {}

# Peak differential voltage that the 100 ohm LO source puts across a matched load
proc sweeps::available_v {pin_dbm} {
    expr {sqrt(200e-3 * pow(10.0, $pin_dbm / 10.0))}
}

# I and Q phasors against the available voltage
proc sweeps::figures {i q available} {
    lassign [wak::balance $i $q] imbalance error
    dict create \
        gain_i_db [wak::db [expr {[wak::amplitude $i] / $available}]] \
        gain_q_db [wak::db [expr {[wak::amplitude $q] / $available}]] \
        imbalance_db $imbalance \
        phase_error_deg $error \
        image_rejection_db [wak::image_rejection_db $imbalance $error]
}

# One row of an AC table from a port whose EMF is 1 V, so 0.5 V is available
proc sweeps::ac_figures {table row} {
    figures [wak::difference $table ip in $row] [wak::difference $table qp qn $row] 0.5
}

# One drive level from a transient table that starts after the envelope has settled.
# The zero-crossing delay of Q behind I is given as its distance from 90 degrees.
proc sweeps::drive_figures {table frequency pin_dbm} {
    set times [wak::column $table time]
    set start [lindex $times 0]
    set i {}
    set q {}
    foreach ip [wak::column $table ip] in [wak::column $table in] qp [wak::column $table qp] qn [wak::column $table qn] {
        lappend i [expr {$ip - $in}]
        lappend q [expr {$qp - $qn}]
    }
    set result [figures [wak::fundamental $times $i $frequency $start] \
        [wak::fundamental $times $q $frequency $start] [available_v $pin_dbm]]
    dict set result zero_crossing_error_deg [expr {[wak::delay_deg $times $i $q $frequency $start] - 90.0}]
    return $result
}

# Run folder of a frequency: 1.5e9 is 1g5, 3e9 is 3g
proc sweeps::frequency_name {frequency} {
    set ghz [format %g [expr {$frequency / 1e9}]]
    if {[string first . $ghz] < 0} {
        return ${ghz}g
    }
    string map {. g} $ghz
}

# Index of the frequency in a list, which must match within one part in a million
proc sweeps::row_at {frequencies frequency} {
    set index 0
    foreach value $frequencies {
        if {abs($value - $frequency) <= 1e-6 * abs($frequency)} {
            return $index
        }
        incr index
    }
    error "sweeps: no row at [format %g $frequency] Hz"
}

# Points {label model reference} whose difference exceeds limit, in the order given,
# each returned as {label model reference difference}
proc sweeps::disagreements {points limit} {
    set found {}
    foreach point $points {
        lassign $point label model reference
        set difference [expr {$model - $reference}]
        if {abs($difference) > $limit} {
            lappend found [list $label $model $reference $difference]
        }
    }
    return $found
}

# The pair {value label...} whose value has the largest magnitude, the first of equals
proc sweeps::largest {pairs} {
    if {![llength $pairs]} {
        error "sweeps: nothing to take the largest of"
    }
    set chosen [lindex $pairs 0]
    foreach pair $pairs {
        if {abs([lindex $pair 0]) > abs([lindex $chosen 0])} {
            set chosen $pair
        }
    }
    return $chosen
}

# RESULTS FILES

# First lines of a results file: the make target and the commit that it ran on. Changes
# to doc/sweeps are left out, because the targets write there themselves.
proc sweeps::provenance {root target} {
    if {[catch {exec git -C $root rev-parse --short=7 HEAD} commit]} {
        error "sweeps: no git commit at $root"
    }
    set changed [exec git -C $root status --porcelain -- . :(exclude)doc/sweeps]
    set lines [list "# make $target at commit $commit"]
    if {$changed ne ""} {
        set files {}
        foreach line [split $changed \n] {
            lappend files [lindex $line end]
        }
        lappend lines "# with uncommitted changes to [join $files {, }]"
    }
    return $lines
}

proc sweeps::write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Ends a measurement script: the failures go under the summary, the tables (file names
# and their lines) and the summary are written to OUTDIR, the summary is printed, and the
# exit status is 1 if any run failed
proc sweeps::finish {outdir tables name summary failed} {
    if {[llength $failed]} {
        lappend summary "" "FAILED:" {*}$failed
    }
    foreach {table lines} $tables {
        write [file join $outdir $table] $lines
    }
    write [file join $outdir $name] $summary
    puts [join $summary \n]
    exit [expr {[llength $failed] > 0}]
}

# A row of numbers in fixed columns, NaN where a figure is missing
proc sweeps::row {format values} {
    set fields {}
    foreach value $values {
        if {[string is double -strict $value] && ![string match -nocase *nan* $value]} {
            lappend fields [format $format $value]
        } else {
            lappend fields [format %10s NaN]
        }
    }
    join $fields " "
}
