package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools corners.tcl]
set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] corners-test-[pid]]

proc with_root {value script} {
    global saved
    if {$value eq ""} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $value
    }
    set status [catch {uplevel 1 $script} result]
    set ::env(PDK_ROOT) $saved
    return -code $status $result
}

# KIT PATH
test kit-unset {no PDK_ROOT is an error that says so} -body {
    with_root "" {corners::header tt}
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test kit-missing {a PDK_ROOT without the kit names the path it looked in} -setup {
    file mkdir [file join $scratch nokit]
} -body {
    with_root [file join $scratch nokit] {corners::header ss_cold}
} -cleanup {
    file delete -force $scratch
} -returnCodes error -result "the IHP SG13G2 kit is not at [file join $scratch nokit ihp-sg13g2] (no libs.tech/ngspice/models there)"

test kit-present {the header loads the kit's corner sections from its models folder} -body {
    set lines [split [corners::header ss_hot] \n]
    list [lindex $lines 0] [lindex $lines 4] [lrange $lines end-1 end]
} -result [list ".lib [file join $saved ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_ss" \
        ".lib [file join $saved ihp-sg13g2 libs.tech ngspice models cornerHBT.lib] hbt_wcs" \
        {{.temp 85} {.param vdd=1.71}}]

test corner-unknown {an unknown corner lists the known ones} -body {
    corners::header nokit_corner
} -returnCodes error -match glob -result {unknown corner 'nokit_corner' (known: tt, ss_cold,*}

# CORNER TABLES
test table-known {the signed-off corners and the crossings are read from the configurations} -body {
    list [corners::get tt] [corners::get x_rc_hi_cold] [llength [corners::names]]
} -result {{mos tt res typ cap typ hbt typ vdd 1.8 temp 27} {mos ff res wcs cap wcs hbt bcs vdd 1.71 temp -40} 12}

test table-parse {a table ends at the next header, and quotes and comments are dropped} -setup {
    file mkdir $scratch
    set handle [open [file join $scratch two.toml] w]
    puts $handle "include = \"x.toml\"\n\n\[\[corner\]\]\nname = \"cold\"\nprocess = \"ss\"\nres = \"wcs\" # sheet\nvdd = 1.71\ntemp = -40\n\n\[\[spec\]\]\nname = \"gain\"\n\n\[\[corner\]\]\nname = \"hot\"\nvdd = 1.89\ntemp = 85"
    close $handle
} -body {
    corners::parse [file join $scratch two.toml]
} -cleanup {
    file delete -force $scratch
} -result {cold {mos ss res wcs cap typ hbt typ vdd 1.71 temp -40} hot {mos tt res typ cap typ hbt typ vdd 1.89 temp 85}}

test table-no-supply {a corner without its supply is refused} -setup {
    file mkdir $scratch
    set handle [open [file join $scratch nosupply.toml] w]
    puts $handle "\[\[corner\]\]\nname = \"cold\"\ntemp = -40"
    close $handle
} -body {
    corners::parse [file join $scratch nosupply.toml]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -result "[file join $scratch nosupply.toml]: a \[\[corner\]\] table has no vdd"

test table-none {a file with no corner is refused} -setup {
    file mkdir $scratch
    set handle [open [file join $scratch none.toml] w]
    puts $handle "kind = \"models\""
    close $handle
} -body {
    corners::parse [file join $scratch none.toml]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -result "[file join $scratch none.toml] holds no \[\[corner\]\] table"

# MAKEFILE
test make-missing-kit {make stops at the kit check with the path, before any tool runs} -body {
    set status [catch {exec make -s -C $root check-kit PDK_ROOT=[file join $scratch nokit] 2>@1} output]
    list $status $output
} -match glob -result [list 1 "the IHP SG13G2 kit is not at [file join $scratch nokit ihp-sg13g2]: set PDK_ROOT*"]

cleanupTests
