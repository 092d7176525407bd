package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools probes.tcl]
set circuits [file join $root circuits]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] probes-test-[pid]]

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A top cell with one follower in a drawn cell and one sink outside it
proc toy {folder} {
    write [file join $folder wakquad.sp] ".subckt wakquad LOP LON IP IN QP QN VCC VSS\nxcore a IP VCC VSS quad_core\nxsink IP b VSS VSS npn13G2 Nx=1\n.ends wakquad\n"
    write [file join $folder quad_core.sp] ".subckt quad_core A OUT VCC VSS\nxdriver_i A OUT VCC VSS driver\n.ends quad_core\n"
    write [file join $folder driver.sp] ".subckt driver A OUT VCC VSS\nXQF VCC A OUT VSS npn13G2 Nx=1 ; follower\n.ends driver\n"
}

# NAMES OF BOTH NETLISTS
test names-drawn {below a drawn cell the extracted name is flat and the schematic's hierarchical} -setup {
    toy $scratch
} -body {
    list [probes::top_hbts $scratch] [probes::top_hbts $scratch schematic]
} -cleanup {
    file delete -force $scratch
} -result {{{xdut.xcore.xdriver_i_xqf vcc xdut.a ip} {xdut.xsink ip xdut.b 0}} {{xdut.xcore.xdriver_i.xqf vcc xdut.a ip} {xdut.xsink ip xdut.b 0}}}

test names-order {the project's two lists pair device for device and differ only below the core} -body {
    set pairs {}
    foreach extracted [probes::top_hbts $circuits] schematic [probes::top_hbts $circuits schematic] {
        if {[lrange $extracted 1 end] ne [lrange $schematic 1 end] && ![string match xdut.xcore.* [lindex $extracted 0]]} {
            lappend pairs $extracted $schematic
        }
        if {[string match xdut.xcore.* [lindex $extracted 0]] == ([lindex $extracted 0] eq [lindex $schematic 0])} {
            lappend pairs $extracted $schematic
        }
    }
    list [llength [probes::top_hbts $circuits]] [llength [probes::top_hbts $circuits schematic]] $pairs
} -match glob -result {[1-9]* [1-9]* {}}

test followers {only a device with its collector on VCC and its emitter off ground is a follower} -body {
    list [probes::is_follower {x vcc b out}] [probes::is_follower {x out b 0}] [probes::is_follower {x vcc b 0}]
} -result {1 0 0}

# BAD INPUT
test netlist-unknown {a netlist kind other than the two is refused} -body {
    probes::top_hbts $circuits layout
} -returnCodes error -result {probes: netlist 'layout' is neither extracted nor schematic}

test folder-empty {a folder without the top cell is refused} -setup {
    file mkdir [file join $scratch empty]
    write [file join $scratch empty other.sp] ".subckt other A\n.ends other\n"
} -body {
    probes::top_hbts [file join $scratch empty]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -result {probes: no subcircuit 'wakquad' in circuits/}

test ports-miscounted {an instance with the wrong number of nets is refused} -setup {
    toy $scratch
    write [file join $scratch quad_core.sp] ".subckt quad_core A OUT VCC VSS\nxdriver_i A OUT VCC driver\n.ends quad_core\n"
} -body {
    probes::top_hbts $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -result {probes: xdut.xcore.xdriver_i places driver with 3 nets, it has 4 ports}

cleanupTests
