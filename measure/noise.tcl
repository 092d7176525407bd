set here [file dirname [file normalize [info script]]]
source [file join $here wak.tcl]
source [file join $here common.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable standard 290.0
    variable source_leg 50.0
    variable frequency 3e9
}

# NOISE TABLES

# The lines 'name = value' that ngspice's 'print all' writes for one noise point, as a
# list of name and value pairs in file order (a name can repeat)
proc noise::read_print {path} {
    if {![file readable $path]} {
        error "noise: no noise printout at '$path'"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set pairs {}
    foreach line $lines {
        if {![regexp {^(.+?) = (\S+)$} $line -> name value]} {
            error "noise: '$path' holds a line that is not 'name = value': '$line'"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "noise: '$path': '$value' of $name is not a finite number"
        }
        lappend pairs [string trim $name] $value
    }
    return $pairs
}

proc noise::value {pairs name} {
    foreach {key value} $pairs {
        if {$key eq $name} {
            return $value
        }
    }
    error "noise: the printout has no '$name'"
}

# Each device's total output noise, as a dict of device and density. A part is named after
# its device with a suffix behind an underscore, and a device name may hold underscores too,
# so a name is a total only when no shorter name leads it that way.
proc noise::devices {pairs} {
    set names [dict create]
    foreach {name value} $pairs {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            dict set names $name $value
        }
    }
    set totals [dict create]
    dict for {name value} $names {
        set part 0
        set cut 0
        while {[set cut [string first _ $name [expr {$cut + 1}]]] > 0} {
            set lead [string range $name 0 [expr {$cut - 1}]]
            if {$lead ne "onoise" && [dict exists $names $lead]} {
                set part 1
                break
            }
        }
        if {!$part} {
            dict set totals [string range $name 7 end] $value
        }
    }
    return $totals
}

# Figures of one output pair: output and input density (V/sqrt(Hz)), noise figure (dB),
# the devices' totals, checked against the printed total and the standard source
proc noise::analyse {pairs} {
    variable boltzmann
    variable standard
    variable source_leg
    variable frequency

    set printed [value $pairs frequency]
    if {abs($printed - $frequency) > 1.0} {
        error "noise: the analysis ran at $printed Hz, not $frequency Hz"
    }
    set output [value $pairs onoise_spectrum]
    set input [value $pairs inoise_spectrum]
    if {$output <= 0 || $input <= 0} {
        error "noise: a density of zero has no figure"
    }
    set gain [expr {$output / $input}]

    set devices [devices $pairs]
    set sum 0.0
    foreach density [dict values $devices] {
        set sum [expr {$sum + $density * $density}]
    }
    if {abs($sum - $output * $output) > 1e-3 * $output * $output} {
        error "noise: the devices add up to [expr {sqrt($sum)}] V/sqrt(Hz), the total is $output"
    }

    # The noise figure needs both legs of the source at 290 K
    set expected [expr {sqrt(4.0 * $boltzmann * $standard * $source_leg) * $gain}]
    foreach leg {rlo_p rlo_n} {
        if {![dict exists $devices $leg]} {
            error "noise: the printout has no source leg $leg"
        }
        set ratio [expr {[dict get $devices $leg] / $expected}]
        if {abs($ratio - 1.0) > 0.005} {
            error "noise: source leg $leg is [format %.4f $ratio] times its noise at 290 K"
        }
    }
    set figure [expr {10.0 * log10($input * $input / (4.0 * $boltzmann * $standard * 2.0 * $source_leg))}]
    dict create output $output input $input figure $figure devices $devices
}

# Shares of the output noise power by device, largest first, as {device percent} pairs
proc noise::shares {result} {
    set output [dict get $result output]
    set shares {}
    dict for {device density} [dict get $result devices] {
        lappend shares [list $device [expr {100.0 * $density * $density / ($output * $output)}]]
    }
    lsort -real -decreasing -index 1 $shares
}

# The block that a device belongs to
proc noise::block {device} {
    foreach {pattern name} {
        rlo_*                   source
        *.xdut.xbias.*          bias
        *.xdut.xbuffer.xt?1.*   termination
        *.xdut.xbuffer.xt?2.*   termination
        *.xdut.xbuffer.*        buffer
        *.xdut.xcore.xdriver_*  drivers
        *.xdut.xcore.*          ppf
    } {
        if {[string match $pattern $device]} {
            return $name
        }
    }
    return other
}

proc noise::block_shares {shares} {
    set blocks [dict create]
    foreach share $shares {
        lassign $share device percent
        set name [block $device]
        if {![dict exists $blocks $name]} {
            dict set blocks $name 0.0
        }
        dict set blocks $name [expr {[dict get $blocks $name] + $percent}]
    }
    set list {}
    dict for {name percent} $blocks {
        lappend list [list $name $percent]
    }
    lsort -real -decreasing -index 1 $list
}

# Floor of an additive density (V/sqrt(Hz)) on a carrier of this amplitude (V), in dBc/Hz.
# Half of it is AM and half PM.
proc noise::floor_dbc {density amplitude} {
    if {$amplitude <= 0} {
        error "noise: a carrier of zero amplitude has no floor"
    }
    expr {10.0 * log10($density * $density / ($amplitude * $amplitude / 2.0))}
}

# Differential fundamental amplitudes of I and Q in the carrier run
proc noise::carrier {path} {
    variable frequency
    set table [wak::read_table $path]
    set times [wak::column $table time]
    set start [lindex $times 0]
    set amplitudes {}
    foreach {plus minus} {ip in qp qn} {
        lappend amplitudes [wak::amplitude [wak::fundamental $times [differential $table $plus $minus] $frequency $start]]
    }
    return $amplitudes
}

# Extraction renumbers the core's resistors, so a core device is named with its nodes
# from the extracted netlist that the run used, where the folder holds it
proc noise::label {device folder} {
    if {![regexp {^n\.xdut\.xcore\.(x\d+)\.nr1$} $device -> instance]} {
        return $device
    }
    set path [file join $folder dut quad_core.sp]
    if {![file readable $path]} {
        return $device
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex $line 0] $instance] && [lindex $line 4] eq "rppd"} {
            return "$device ([lindex $line 1] to [lindex $line 2])"
        }
    }
    return $device
}

# Figures of one corner's run folder, printed, and returned as a dict
proc noise::corner {folder} {
    set i [analyse [read_print [file join $folder noise_i.txt]]]
    set q [analyse [read_print [file join $folder noise_q.txt]]]
    lassign [carrier [file join $folder noise_tran.dat]] carrier_i carrier_q
    set floor_i [floor_dbc [dict get $i output] $carrier_i]
    set floor_q [floor_dbc [dict get $q output] $carrier_q]
    set floor [wak::most [list $floor_i $floor_q]]
    set shares [shares $i]

    set figures [dict create \
        output_i_nv [expr {1e9 * [dict get $i output]}] \
        output_q_nv [expr {1e9 * [dict get $q output]}] \
        input_nv [expr {1e9 * [wak::most [list [dict get $i input] [dict get $q input]]]}] \
        noise_figure_db [wak::most [list [dict get $i figure] [dict get $q figure]]] \
        carrier_i_mv [expr {1000.0 * $carrier_i}] \
        carrier_q_mv [expr {1000.0 * $carrier_q}] \
        floor_dbc $floor \
        pm_dbc [expr {$floor + 10.0 * log10(0.5)}] \
        am_dbc [expr {$floor + 10.0 * log10(0.5)}]]
    dict for {name value} $figures {
        wak::report $name $value
    }
    foreach share [lrange $shares 0 5] {
        lassign $share device percent
        puts [format "IP-IN share of %-60s %5.1f %%" [label $device $folder] $percent]
    }
    foreach share [block_shares $shares] {
        puts [format "IP-IN share of block %-12s %5.1f %%" {*}$share]
    }
    dict set figures largest [label [lindex $shares 0 0] $folder]
    dict set figures largest_pct [lindex $shares 0 1]
    return $figures
}

# The commit of the tree, marked when it has uncommitted changes
proc noise::commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "noise: no git commit at '$root'"
    }
    if {[string length [exec git -C $root status --porcelain --untracked-files=no]]} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc noise::write_csv {path rows} {
    set columns {output_i_nv output_q_nv input_nv noise_figure_db carrier_i_mv carrier_q_mv floor_dbc pm_dbc am_dbc largest largest_pct}
    # the commit first, because opening the file for writing changes the tree
    set commit [commit [file dirname [file dirname [file normalize [info script]]]]]
    set handle [open $path w]
    puts $handle "# generated by make noise at commit $commit"
    puts $handle "# benches/blocks/noise.sp on the extracted core, 3 GHz, densities in nV/sqrt(Hz), carrier amplitude of the differential fundamental at a 0 dBm LO"
    puts $handle [join [concat corner $columns] ,]
    foreach {corner figures} $rows {
        set line [list $corner]
        foreach column $columns {
            set value [dict get $figures $column]
            lappend line [expr {[string is double -strict $value] ? [format %.4g $value] : $value}]
        }
        puts $handle [join $line ,]
    }
    close $handle
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set csv ""
    if {[lindex $argv 0] eq "-csv"} {
        set csv [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh measure/noise.tcl ?-csv FILE? FOLDER CORNER ?CORNER ...?"
        exit 2
    }
    set folder [lindex $argv 0]
    set rows {}
    foreach corner [lrange $argv 1 end] {
        puts "corner $corner"
        if {[catch {noise::corner [file join $folder $corner]} figures]} {
            puts stderr $figures
            exit 1
        }
        lappend rows $corner $figures
    }
    if {$csv ne ""} {
        noise::write_csv $csv $rows
    }
}
