if {[llength $argv] != 4} {
    puts stderr "usage: tclsh measure/powerup_mismatch.tcl RUNDIR CONFIG CORNER SAMPLES"
    exit 2
}
lassign $argv folder config corner expected
set rows {
    powerup_alive powerup_live powerup_idd_peak powerup_vmir_peak startup stability
    powerup_live_slow powerup_idd_peak_slow powerup_vmir_peak_slow
}

# LIMITS FROM THE CONFIGURATION
proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
set text [contents $config]
if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
    append text \n [contents $included]
}
set limits [dict create]
foreach block [regexp -all -inline -indices {\[\[spec\]\]} $text] {
    set start [lindex $block 1]
    set next [string first {[[} $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$next < 0 ? "end" : $next - 1}]]
    if {![regexp {name\s*=\s*"([^"]+)"} $body -> name] || $name ni $rows} {
        continue
    }
    regexp {figure\s*=\s*"([^.]+)\.([^"]+)"} $body -> bench figure
    if {[regexp {max\s*=\s*([-0-9.eE+]+)} $body -> bound]} {
        dict set limits $name [list $bench $figure max $bound]
    } elseif {[regexp {min\s*=\s*([-0-9.eE+]+)} $body -> bound]} {
        dict set limits $name [list $bench $figure min $bound]
    }
}
set failed 0
foreach name $rows {
    if {![dict exists $limits $name]} {
        puts "$name: no such row with a limit in $config"
        set failed 1
    }
}
if {$failed} {
    exit 1
}

# FIGURES OF EVERY SAMPLE
# Each sample's folder holds the post script's log, one "name = value" a line.
proc figures {path} {
    set found [dict create]
    if {![file readable $path]} {
        return $found
    }
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    close $handle
    return $found
}

dict for {name limit} $limits {
    lassign $limit bench figure sense bound
    set samples [lsort -dictionary [glob -nocomplain -directory [file join $folder spec $bench] ${corner}_sample_*]]
    if {[llength $samples] != $expected} {
        puts "$name: [llength $samples] samples of $bench at $corner, expected $expected"
        set failed 1
        continue
    }
    set worst {}
    set outside {}
    foreach sample $samples {
        set number [lindex [split $sample _] end]
        set found [figures [file join $sample post.log]]
        if {![dict exists $found $figure]} {
            lappend outside "$number (no figure)"
            continue
        }
        set value [dict get $found $figure]
        if {($sense eq "max" && $value > $bound) || ($sense eq "min" && $value < $bound)} {
            lappend outside "$number ($value)"
        }
        if {$worst eq "" || ($sense eq "max" && $value > [lindex $worst 1]) || ($sense eq "min" && $value < [lindex $worst 1])} {
            set worst [list $number $value]
        }
    }
    set verdict [expr {[llength $outside] ? "FAILED in [join $outside {, }]" : "met"}]
    puts [format "%-24s %s %s %s: worst %s in sample %s, %s" $name $figure $sense $bound \
            [lindex $worst 1] [lindex $worst 0] $verdict]
    if {[llength $outside]} {
        set failed 1
    }
}
exit $failed
