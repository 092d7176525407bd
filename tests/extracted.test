package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools extracted.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] extracted-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A project tree in a temporary folder, the extraction written after the GDS
proc tree {} {
    set top [file join [temporaryDirectory] tree]
    file delete -force $top
    write [file join $top circuits wakquad.sp] ".subckt wakquad\n.ends\n"
    write [file join $top circuits quad_core.sp] "* schematic core\n"
    write [file join $top benches dut.inc] "* bench\n.include ../circuits/wakquad.sp\n"
    write [file join $top build gds quad_core.gds] gds
    write [file join $top build extracted quad_core.spice] "* extracted core\n"
    file mtime [file join $top build gds quad_core.gds] [expr {[clock seconds] - 10}]
    return $top
}

# THE COPY

test dut-extracted {the copy's core is the extraction and its dut.inc reads the copy} -body {
    set top [tree]
    set inc [extracted::dut $top [file join $top build run dut]]
    list [slurp [file join [file dirname $inc] quad_core.sp]] \
        [string match "*[file join $top build run dut wakquad.sp]*" [slurp $inc]] \
        [string match *../circuits* [slurp $inc]]
} -result [list "* extracted core\n" 1 0]

# BAD INPUT

test dut-missing {no extraction is an error} -body {
    set top [tree]
    file delete [file join $top build extracted quad_core.spice]
    extracted::dut $top [file join $top build run dut]
} -returnCodes error -match glob -result {*missing or older than the GDS*}

test dut-stale {an extraction older than the GDS is an error} -body {
    set top [tree]
    file mtime [file join $top build extracted quad_core.spice] [expr {[clock seconds] - 100}]
    extracted::dut $top [file join $top build run dut]
} -returnCodes error -match glob -result {*missing or older than the GDS*}

test dut-no-include {a dut.inc that does not read the top level is an error} -body {
    set top [tree]
    write [file join $top benches dut.inc] "* bench\n"
    extracted::dut $top [file join $top build run dut]
} -returnCodes error -match glob -result {*does not include ../circuits/wakquad.sp*}

file delete -force $scratch
cleanupTests
