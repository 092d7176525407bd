#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools corners.tcl]
source [file join $root tools extracted.tcl]

set extracted [expr {[lindex $argv 0] eq "-extracted"}]
if {$extracted} {
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/blockrun.tcl ?-extracted? DECK CORNER OUTDIR"
    exit 2
}
lassign $argv deck corner outdir
if {![file readable $deck]} {
    puts stderr "blockrun: cannot read deck '$deck'"
    exit 2
}
if {[catch {corners::header $corner} header]} {
    puts stderr "blockrun: $header"
    exit 2
}

file mkdir $outdir
set handle [open $deck]
set text [read $handle]
close $handle

# With -extracted a whole-circuit deck simulates the drawn core from its extraction, as the rows do
if {$extracted} {
    if {[string first {$ROOT/benches/dut.inc} $text] < 0} {
        puts stderr "blockrun: $deck does not include \$ROOT/benches/dut.inc"
        exit 2
    }
    if {[catch {extracted::dut $root [file join $outdir dut]} dutinc]} {
        puts stderr "blockrun: $dutinc"
        exit 2
    }
    set text [string map [list {$ROOT/benches/dut.inc} $dutinc] $text]
}
set text [string map [list {$ROOT} $root] $text]
set title [lindex [split $text \n] 0]
set body [join [lrange [split $text \n] 1 end] \n]

set init [open [file join $outdir .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
foreach osdi [lsort [glob [file join [corners::kit] libs.tech ngspice osdi *.osdi]]] {
    puts $init "osdi $osdi"
}
close $init

set name [file rootname [file tail $deck]]
set run [file join $outdir $name.$corner.sp]
set handle [open $run w]
puts $handle "$title ($corner)\n$header\n$body"
close $handle

# ngspice exits 0 after most errors, so its log is read as well
cd $outdir
set status [catch {exec ngspice -b [file tail $run] 2>@1} log]
set handle [open $name.$corner.log w]
puts $handle $log
close $handle
puts $log
if {$status || [regexp -line {^\s*(Error|ERROR|Fatal)\y|Timestep too small|simulation\(s\) aborted|not available or has zero length|no such vector|failed!?$} $log]} {
    puts stderr "blockrun: $deck at $corner failed, see [file join $outdir $name.$corner.log]"
    exit 1
}
