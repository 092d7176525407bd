package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] datasheet-test-[pid]]
file mkdir $scratch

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

# A clone with one committed input and a whole run's outputs, as signoff leaves them
proc clone {} {
    set top [file join $::scratch clone]
    file delete -force $top
    write [file join $top circuits wakquad.sp] "* top\n"
    exec git -C [file dirname $top] init -q $top
    exec git -C $top -c user.name=ci -c user.email=ci@localhost add circuits
    exec git -C $top -c user.name=ci -c user.email=ci@localhost commit -qm start
    set digest [lindex [exec sha256sum [file join $top circuits wakquad.sp]] 0]
    foreach config {quad_core wakquad} {
        write [file join $top build signoff $config report.json] \
            "\{\"verdict\": \"PASS\", \"inputs\": \{\"circuits/wakquad.sp\": \"$digest\"\}\}\n"
    }
    set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    write [file join $top build signoff quad_core spec table.md] \
        "$header| core phase error | at most 3 | 0.65 | deg | ff_cold | 0.62 | 0.65 | met |\n"
    write [file join $top build signoff quad_core spec values.csv] "row,where,value,unit,netlist\ncore_phase_error,tt,0.62,deg,extracted\n"
    write [file join $top build signoff wakquad spec table.md] \
        "$header| gain | at least -4 | -3.26 | dB | ss_hot | -3.26 | -1.7 | met on the schematic |\n| model agreement | at most 0.5 | 0.02 | dB | ss_hot | 0.004 | 0.02 | met on the schematic |\n"
    write [file join $top build signoff wakquad spec values.csv] \
        "row,where,value,unit,netlist\ngain,tt,-2.3,dB,schematic\ngain,ss_hot,-3.26,dB,schematic\nmodel_gain,tt,0.004,dB,schematic\n"
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        write [file join $top build signoff wakquad spec drive $corner post.log] \
            "idd_ma = 26.0\nzero_crossing_delay_1g5_deg = 92.0\nzero_crossing_delay_3g_deg = 88.5\nzero_crossing_delay_6g_deg = 90.5\npp_imbalance_max_db = 0.2\nimbalance_1g5_db = 0.01\nphase_error_1g5_deg = 0.6\nimbalance_3g_db = 0.01\nphase_error_3g_deg = -0.4\nimbalance_6g_db = 0.01\nphase_error_6g_deg = 0.6\nvce_min_v = 0.412\n"
        write [file join $top build signoff wakquad spec sparam $corner post.log] "gain_min_db = -2.4\nimage_rejection_min_db = 45.0\n"
        write [file join $top build signoff wakquad spec model $corner command.log] "transistor_gain_3g_db = -1.1\nmodel_gain_3g_db = -1.1\ngain_band_error_db = 0.1\n"
    }
    return $top
}

proc generate {top} {
    exec [info nameofexecutable] [file join $::root tools datasheet.tcl] $top [file join $::scratch out.rst] 2>@1
}

test datasheet-known {each row gets its limit, worst, corner and source, named by the clone's commit} -body {
    set top [clone]
    generate $top
    set text [slurp [file join $::scratch out.rst]]
    set commit [exec git -C $top rev-parse --short HEAD]
    list [string match "*commit $commit*" $text] \
        [string match "*``gain``: gain*at least -4 dB*-3.26 dB*ss_hot*extracted core, bias and buffer as schematics*" $text] \
        [string match "*``model_gain``*model, against the transistors*" $text] \
        [string match "*``core_phase_error``*extracted core alone*" $text]
} -result {1 1 1 1}

test datasheet-changed {an input changed since the run is refused} -body {
    set top [clone]
    write [file join $top circuits wakquad.sp] "* top, edited\n"
    exec git -C $top -c user.name=ci -c user.email=ci@localhost commit -qam edit
    generate $top
} -returnCodes error -match glob -result {*circuits/wakquad.sp has changed since the quad_core run*}

test datasheet-dirty {a clone with uncommitted changes names no commit} -body {
    set top [clone]
    write [file join $top circuits wakquad.sp] "* top, edited\n"
    generate $top
} -returnCodes error -match glob -result {*has changes to tracked files*}

test datasheet-rows {a table and a values file that disagree are refused} -body {
    set top [clone]
    write [file join $top build signoff wakquad spec values.csv] "row,where,value,unit,netlist\ngain,tt,-2.3,dB,schematic\n"
    generate $top
} -returnCodes error -match glob -result {*table.md has 2 rows and values.csv 1*}

test datasheet-missing {a corner whose bench printed nothing is refused} -body {
    set top [clone]
    write [file join $top build signoff wakquad spec drive ss_hot post.log] "vswr_max = 1.1\n"
    generate $top
} -returnCodes error -match glob -result {*drive at ss_hot printed no idd_ma*}

cleanupTests
file delete -force $scratch
