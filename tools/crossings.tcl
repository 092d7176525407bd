set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools corners.tcl]
source [file join $root tools extracted.tcl]
cd $root

set crossings [expr {[llength $argv] ? $argv : {x_slow_hv x_fast_lv x_rc_hi x_rc_lo}}]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# TABLES OF THE CONFIGURATION
# Every [[KIND]] table of a TOML file, as dicts of their keys
proc tables {path kind} {
    set rows {}
    foreach block [lrange [split [string map [list "\n\[\[" \x01] \n[slurp $path]] \x01] 1 end] {
        if {![string match "$kind\]\]*" $block]} {
            continue
        }
        set row [dict create]
        foreach line [split $block \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
                dict set row $key [string trim $value {"}]
            }
        }
        lappend rows $row
    }
    return $rows
}

set options ""
if {![regexp {\[spice\][^\[]*?options\s*=\s*"([^"]*)"} [slurp signoff/wakquad.toml] -> options]} {
    puts stderr "crossings: signoff/wakquad.toml has no \[spice\] options"
    exit 2
}
set checks {}
foreach row [concat [tables signoff/wakquad.limits.toml spec] [tables signoff/wakquad.toml spec]] {
    # rows held at every corner, on the sparam, drive and p1db benches
    if {[dict exists $row corners] || [dict exists $row samples] || [dict exists $row stretch]} {
        continue
    }
    lassign [split [dict get $row figure] .] bench figure
    if {$bench in {sparam drive p1db}} {
        lappend checks $row
    }
}
if {![llength $checks]} {
    puts stderr "crossings: no row found to hold the crossings to"
    exit 2
}

# BENCHES
# The signed-off benches run as signoff runs them, with their post scripts; the buffer's
# compression bench prints its own figures.
set benches {}
foreach bench [tables signoff/wakquad.toml bench] {
    if {[dict get $bench name] in {sparam drive p1db}} {
        set post [string map {$SIGNOFF_DIR FOLDER} [dict get $bench post]]
        lappend benches [dict get $bench name] [dict get $bench deck] $post
    }
}
if {[llength $benches] != 9} {
    puts stderr "crossings: signoff/wakquad.toml does not hold the sparam, drive and p1db benches"
    exit 2
}
lappend benches compression benches/blocks/buffer_compression.sp {}

# EXTRACTED CORE
if {[catch {extracted::dut $root build/crossings/dut} dutinc]} {
    puts stderr "crossings: $dutinc"
    exit 2
}

# RUNS
set missed 0
set failed 0
foreach crossing $crossings {
    if {[catch {corners::get $crossing} message]} {
        puts stderr "crossings: $message"
        exit 2
    }
    set figures [dict create]
    foreach {bench deck script} $benches {
        set folder [file join build crossings $crossing $bench]
        file delete -force $folder
        file mkdir $folder
        # relative includes point at the deck's own folder; the project's options go first
        set lines [split [slurp $deck] \n]
        set text [lindex $lines 0]\n.options\ $options
        foreach line [lrange $lines 1 end] {
            if {[regexp {^\.include\s+(\S+)$} $line -> path] && [file pathtype $path] eq "relative" && ![string match {$*} $path]} {
                set path [file normalize [file join [file dirname $deck] $path]]
                if {$path eq [file normalize benches/dut.inc]} {
                    set path $dutinc
                }
                set line ".include $path"
            }
            if {[string tolower [string trim $line]] eq ".end"} {
                # the corner's supply goes last, as signoff puts it, over the deck's own
                append text "\n.param vdd=[dict get [corners::get $crossing] vdd]"
            }
            append text \n$line
        }
        set copy [file join $folder $bench.sp]
        set handle [open $copy w]
        puts -nonewline $handle $text
        close $handle

        if {[catch {exec [info nameofexecutable] tools/blockrun.tcl $copy $crossing $folder 2>@1} log]} {
            puts "$crossing $bench: the run failed, see $folder"
            incr failed
            continue
        }
        if {$script ne ""} {
            set command [string map [list FOLDER $folder] $script]
            if {[catch {exec {*}$command 2>@1} log]} {
                puts "$crossing $bench: the measurement failed: $log"
                incr failed
                continue
            }
        }
        foreach line [split $log \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
                dict set figures $bench.$name $value
            }
        }
        if {[regexp -line {^note: .*} $log note]} {
            foreach line [split $log \n] {
                if {[string match note:* $line]} {
                    puts "$crossing $bench $line"
                }
            }
        }
    }

    foreach row $checks {
        set figure [dict get $row figure]
        if {![dict exists $figures $figure]} {
            puts [format "%-10s %-26s no figure %s" $crossing [dict get $row name] $figure]
            incr failed
            continue
        }
        set value [dict get $figures $figure]
        set status met
        set limit {}
        if {[dict exists $row min]} {
            lappend limit "at least [dict get $row min]"
            if {$value < [dict get $row min]} { set status missed }
        }
        if {[dict exists $row max]} {
            lappend limit "at most [dict get $row max]"
            if {$value > [dict get $row max]} { set status missed }
        }
        if {$status eq "missed"} {
            incr missed
        }
        puts [format "%-10s %-26s %-8s %12.5g  (%s)" $crossing [dict get $row name] $status $value [join $limit {, }]]
    }
    foreach name {compression.input_p1db_dbm compression.vce_min_v compression.vce_pair_max_v} {
        if {[dict exists $figures $name]} {
            puts [format "%-10s %-26s printed  %12.5g" $crossing $name [dict get $figures $name]]
        } else {
            puts [format "%-10s %-26s no figure" $crossing $name]
            incr failed
        }
    }
}
puts "crossings: $missed rows missed, $failed runs or figures failed"
exit [expr {$missed || $failed}]
