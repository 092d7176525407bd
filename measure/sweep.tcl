set here [file dirname [file normalize [info script]]]
source [file join $here wak.tcl]
source [file join $here common.tcl]
wak::arguments 2 2 "tclsh measure/sweep.tcl TABLE CORNER"

lassign $argv path corner
set table [wak::read_table $path]
set supply [wak::column $table v(vcc)]
set current [supply_current $table]

# UP AND DOWN
set top 0
set index 0
foreach value $supply {
    if {$value > [lindex $supply $top]} {
        set top $index
    }
    incr index
}
set up_supply [lrange $supply 0 $top]
set up_current [lrange $current 0 $top]
set down_supply [lrange $supply $top end]
set down_current [lrange $current $top end]
if {[lindex $supply $top] < 1.9 || [lindex $down_supply end] > 0.1} {
    error "sweep: the supply does not run from 0 to 1.9 V and back"
}

# A 2 mA step within 10 mV of supply is five times the steepest smooth rise.
set worst 0.0
foreach way {up down} {
    foreach snap [supply_snaps [set ${way}_supply] [set ${way}_current] 0.01 0.002] {
        lassign $snap level change
        puts [format "%s %s: snap of %+.2f mA at %.3f V, %s" $corner $way [expr {1000 * $change}] $level \
            [expr {$level < 1.71 ? "below 1.71 V" : "IN THE SUPPLY RANGE"}]]
        if {$level >= 1.71} {
            set worst 1.0
        }
    }
}

# Both ways must give one state over 1.71 to 1.95 V
set largest 0.0
foreach level {1.71 1.75 1.8 1.85 1.89 1.95} {
    set readings {}
    foreach way {up down} {
        set values [set ${way}_supply]
        set best 0
        set index 0
        foreach value $values {
            if {abs($value - $level) < abs([lindex $values $best] - $level)} {
                set best $index
            }
            incr index
        }
        lappend readings [lindex [set ${way}_current] $best]
    }
    lassign $readings up down
    set difference [expr {abs($up - $down) / $up}]
    if {$difference > $largest} {
        set largest $difference
    }
}
puts [format "%s: up and down differ by at most %.2f %% of the current over 1.71 to 1.95 V" $corner [expr {100 * $largest}]]
if {$worst || $largest > 0.05} {
    puts "$corner: FAILED"
    exit 1
}
