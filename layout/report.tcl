# Extracted capacitance of every PPF net of quad_core against the extraction budget.
# usage: tclsh layout/report.tcl [NETLIST]   (default build/extracted/quad_core.spice)

namespace eval report {
    # group, nets, largest total per net in fF, largest spread over the group in fF
    variable budget {
        stage1 {xppf_ip1 xppf_qp1 xppf_in1 xppf_qn1} 4.0 0.3
        stage2 {xppf_ip2 xppf_qp2 xppf_in2 xppf_qn2} 3.0 0.3
        stage3 {xppf_ip3 xppf_qp3 xppf_in3 xppf_qn3} 2.5 0.3
        output {ppf_ip ppf_qp ppf_in ppf_qn} 2.5 0.3
        input {inp inn} 10.0 0.5
    }
}

proc report::value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return $text
    }
    if {![regexp {^([-+0-9.e]+)(meg|[tgkmunpfa])[a-z]*$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "report: '$text' is not a capacitance"
    }
    expr {$number * [dict get $scale $suffix]}
}

# Total capacitance on each net in fF, from the C lines of one subcircuit. A capacitor
# between two nets counts for both.
proc report::read_caps {path} {
    if {![file readable $path]} {
        error "report: cannot read '$path'"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set totals [dict create]
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match -nocase c* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} {
            error "report: short capacitor line '$line'"
        }
        lassign $words name plus minus text
        set farad [value $text]
        foreach net [list [string tolower $plus] [string tolower $minus]] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $farad * 1e15}]
        }
        incr count
    }
    if {$count == 0} {
        error "report: no capacitor in '$path'"
    }
    return $totals
}

# Rows of the table: group, net, fF, limit, and per group its spread and limit
proc report::rows {totals} {
    variable budget
    set rows {}
    foreach {group nets limit spread_limit} $budget {
        set values {}
        foreach net $nets {
            if {![dict exists $totals $net]} {
                error "report: net '$net' has no capacitance in the netlist"
            }
            lappend values [dict get $totals $net]
        }
        set sorted [lsort -real $values]
        set spread [expr {[lindex $sorted end] - [lindex $sorted 0]}]
        lappend rows [list $group $nets $values $limit $spread $spread_limit]
    }
    return $rows
}

proc report::table {rows} {
    set lines [list "| nets | each net, fF | largest, fF | at most | spread, fF | at most | |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row group nets values limit spread spread_limit
        set largest [lindex [lsort -real $values] end]
        set cells {}
        foreach net $nets value $values {
            lappend cells [format "%s %.2f" $net $value]
        }
        set verdict [expr {$largest <= $limit && $spread <= $spread_limit ? "within" : "over"}]
        lappend lines [format "| %s | %s | %.2f | %.1f | %.2f | %.1f | %s |" \
            $group [join $cells ", "] $largest $limit $spread $spread_limit $verdict]
    }
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : "build/extracted/quad_core.spice"}]
    if {[catch {report::table [report::rows [report::read_caps $path]]} result]} {
        puts stderr $result
        exit 1
    }
    puts "Extracted capacitance of $path"
    puts $result
}
