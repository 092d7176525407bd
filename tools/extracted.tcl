namespace eval extracted {}

proc extracted::dut {root folder} {
    set netlist [file join $root build extracted quad_core.spice]
    set gds [file join $root build gds quad_core.gds]
    if {![file exists $netlist] || ![file exists $gds] || [file mtime $netlist] < [file mtime $gds]} {
        error "[file join build extracted quad_core.spice] is missing or older than the GDS; run make layout-report"
    }
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob [file join $root circuits *.sp]] {
        file copy $path $folder
    }
    file copy -force $netlist [file join $folder quad_core.sp]

    return [retarget $root $folder [file join $folder wakquad.sp]]
}

# Writes FOLDER/dut.inc, a copy of benches/dut.inc that includes TOP in place of
# circuits/wakquad.sp, and returns its path
proc extracted::retarget {root folder top} {
    set handle [open [file join $root benches dut.inc]]
    set text [read $handle]
    close $handle
    if {[string first ../circuits/wakquad.sp $text] < 0} {
        error "benches/dut.inc does not include ../circuits/wakquad.sp"
    }
    set handle [open [file join $folder dut.inc] w]
    puts -nonewline $handle [string map [list ../circuits/wakquad.sp $top] $text]
    close $handle
    return [file join $folder dut.inc]
}
