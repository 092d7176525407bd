set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here wak.tcl]
source [file join $here sweeps.tcl]

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh measure/model_fits.tcl FITS OUTDIR CORNER..."
    exit 2
}
set corners [lassign $argv fits outdir]
file mkdir $outdir
set figures {gain_error_db gain_band_error_db transistor_gain_3g_db model_gain_3g_db gain_min_db idd_ma}
set failed {}
set printed [dict create]
set cards [dict create]

foreach corner $corners {
    set folder [file join $fits $corner]
    if {[catch {
        set handle [open [file join $folder command.log]]
        set text [read $handle]
        close $handle
        foreach name $figures {
            if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
                error "no $name in command.log"
            }
            dict set printed $corner $name $value
        }
        set handle [open [file join $folder model.inc]]
        set text [read $handle]
        close $handle
        foreach {- name value} [regexp -all -inline {\+ (\w+)=(\S+)} $text] {
            dict set cards $corner $name $value
        }
    } message]} {
        lappend failed "$corner: $message"
    }
}

set lines [sweeps::provenance $root model-fits]
lappend lines "" "Figures of the model bench at each corner:" ""
lappend lines [format "%-24s %s" figure [join [lmap corner $corners {format %10s $corner}] " "]]
foreach name $figures {
    set cells {}
    foreach corner $corners {
        if {[dict exists $printed $corner $name]} {
            lappend cells [format %10.4f [dict get $printed $corner $name]]
        } else {
            lappend cells [format %10s FAILED]
        }
    }
    lappend lines [format "%-24s %s" $name [join $cells " "]]
}
lappend lines "" "Fitted parameters (SI units):" ""
lappend lines [format "%-24s %s" parameter [join [lmap corner $corners {format %10s $corner}] " "]]
set names {}
foreach corner $corners {
    if {[dict exists $cards $corner]} {
        set names [lsort -unique [concat $names [dict keys [dict get $cards $corner]]]]
    }
}
foreach name $names {
    set cells {}
    foreach corner $corners {
        if {[dict exists $cards $corner $name]} {
            lappend cells [format %10.4g [dict get $cards $corner $name]]
        } else {
            lappend cells [format %10s -]
        }
    }
    lappend lines [format "%-24s %s" $name [join $cells " "]]
}
sweeps::finish $outdir {} model_fits.txt $lines $failed
