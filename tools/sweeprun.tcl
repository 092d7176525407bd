#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure sweeps.tcl]

proc usage {} {
    puts stderr "usage: tclsh tools/sweeprun.tcl ?-jobs N? ?-frequencies LIST? ?-levels LIST? DECK FITS OUTDIR CORNER..."
    exit 2
}

set jobs 2
set frequencies {}
set levels {}
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -jobs { set jobs $value }
        -frequencies { set frequencies $value }
        -levels { set levels $value }
        default { usage }
    }
}
if {[llength $argv] < 4 || ![string is integer -strict $jobs] || $jobs < 1} {
    usage
}
set corners [lassign $argv deck fits outdir]
set deck [file normalize $deck]
set fits [file normalize $fits]
set outdir [file normalize $outdir]
if {![file readable $deck]} {
    puts stderr "sweeprun: cannot read deck '$deck'"
    exit 2
}
set osdi [file join $root build wakquad.osdi]
if {![file exists $osdi] || [file mtime $osdi] < [file mtime [file join $root model wakquad.va]]} {
    puts stderr "sweeprun: build/wakquad.osdi is missing or older than model/wakquad.va; run make model"
    exit 2
}

set handle [open $deck]
set text [read $handle]
close $handle
set title [lindex [split $text \n] 0]
set name [file rootname [file tail $deck]]


# RUN FOLDERS
# A corner without a fitted card still gets its folder, with the reason in 'failed'.
set runs {}
foreach corner $corners {
    set card [file join $fits $corner model.inc]
    foreach frequency [expr {[llength $frequencies] ? $frequencies : {{}}}] {
        set folder [file join $outdir $corner]
        if {$frequency ne ""} {
            set folder [file join $folder [sweeps::frequency_name $frequency]]
        }
        file delete -force $folder
        file mkdir $folder
        if {![file readable $card]} {
            set handle [open [file join $folder failed] w]
            puts $handle "no fitted model at $card"
            close $handle
            continue
        }

        set init [open [file join $folder .spiceinit] w]
        puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi $osdi"
        close $init

        set body [join [lrange [split $text \n] 1 end] \n]
        set map [list \$ROOT $root \$FITS [file join $fits $corner] \$LEVELS $levels]
        if {$frequency ne ""} {
            lappend map \$FREQUENCY $frequency \$STEP [format %.7g [expr {1.0 / (64.0 * $frequency)}]]
        }
        set handle [open [file join $folder $name.sp] w]
        puts $handle "$title ($corner)\n[string map $map $body]"
        close $handle
        lappend runs $folder
    }
}

# RUNS, AT MOST JOBS AT ONCE
# ngspice exits 0 after most errors, so its log is read as well.
proc finish {channel folder} {
    global name failures running
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set handle [open [file join $folder $name.log]]
    set log [read $handle]
    close $handle
    if {$status || [regexp -line {^\s*(Error|ERROR|Fatal)\y|[Ee]rror:|Timestep too small|simulation\(s\) aborted|no such vector|doAnalyses: } $log]} {
        set handle [open [file join $folder failed] w]
        puts $handle "ngspice failed, see $name.log"
        close $handle
        lappend failures $folder
    }
    incr running -1
}

set failures {}
set running 0
foreach folder $runs {
    while {$running >= $jobs} {
        vwait running
    }
    set channel [open "|sh -c {cd '$folder' && exec ngspice -b $name.sp > $name.log 2>&1}" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel $folder]
    incr running
}
while {$running > 0} {
    vwait running
}

set marks [glob -nocomplain -directory $outdir -type f */failed */*/failed]
foreach mark [lsort $marks] {
    set handle [open $mark]
    puts stderr "sweeprun: [file dirname $mark]: [string trim [read $handle]]"
    close $handle
}
exit [expr {[llength $marks] > 0}]
