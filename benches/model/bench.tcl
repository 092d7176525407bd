set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root measure wak.tcl]
source [file join $root model fit.tcl]
source [file join $root tools extracted.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# USAGE CHECKS
if {$argc} {
    fail "the bench takes no arguments; the sign-off runs it as tclsh benches/model/bench.tcl"
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; the sign-off runs this bench"
    }
}
foreach name {SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![string is double -strict $::env($name)]} {
        fail "$name is '$::env($name)', not a number"
    }
}
set run [file normalize $::env(SIGNOFF_DIR)]
set vdd $::env(SIGNOFF_VDD)
set temp $::env(SIGNOFF_TEMP)

# DEVICE SIZES
if {[catch {fit::ppf_from_netlist $::env(SIGNOFF_NETLIST)} ppf]} {
    fail $ppf
}
if {[catch {fit::collector_load $::env(SIGNOFF_NETLIST)} collector]} {
    fail $collector
}
if {[catch {fit::ppf_input_devices $::env(SIGNOFF_NETLIST)} fixture]} {
    fail $fixture
}
set osdi [file join $root build wakquad.osdi]
if {![file exists $osdi] || [file mtime $osdi] < [file mtime [file join $root model wakquad.va]]} {
    fail "build/wakquad.osdi is missing or older than model/wakquad.va; run make model"
}

# RUN FOLDER
set handle [open [file join $run .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue"
foreach path [lsort [glob [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
    puts $handle "osdi $path"
}
puts $handle "osdi $osdi"
close $handle

if {[catch {fit::constant_nodeset [file join $root benches nodeset.inc] $vdd $temp} lines]} {
    fail $lines
}
set handle [open [file join $run nodeset.inc] w]
puts $handle "* benches/nodeset.inc evaluated at $vdd V and $temp C by benches/model/bench.tcl"
puts $handle [join $lines \n]
close $handle

# Only the top level's wiring is copied, because the cells come from the sign-off's netlist.
if {[catch {fit::subckt_text [file join $root circuits wakquad.sp] wakquad} wiring]} {
    fail $wiring
}
set handle [open [file join $run wakquad_top.sp] w]
puts $handle "* The wiring of circuits/wakquad.sp, copied by benches/model/bench.tcl\n$wiring"
close $handle
if {[catch {extracted::retarget $root $run [file join $run wakquad_top.sp]} message]} {
    fail $message
}

# One block run
# A run whose operating point came from the transient fallback fails too, because that
# fallback can settle a self-biased circuit in a wrong state.
proc simulate {name tables} {
    global root run
    set handle [open [file join $root benches model $name.sp]]
    set text [read $handle]
    close $handle
    set text [string map [list \$SIGNOFF_HEADER $::env(SIGNOFF_HEADER) \
            \$SIGNOFF_NETLIST $::env(SIGNOFF_NETLIST) \$ROOT $root \$RUN $run] $text]
    set handle [open [file join $run $name.sp] w]
    puts -nonewline $handle $text
    close $handle
    foreach table $tables {
        file delete [file join $run $table]
    }
    set status [catch {exec sh -c "cd '$run' && exec ngspice -b $name.sp > $name.log 2>&1"} message]
    set handle [open [file join $run $name.log]]
    set log [read $handle]
    close $handle
    if {$status} {
        fail "ngspice failed on $name.sp ($message); see $name.log"
    }
    foreach line [split $log \n] {
        if {[regexp {^\s*Error|[Ee]rror:|Transient op started|doAnalyses: } $line]} {
            fail "$name.sp: '[string trim $line]'; see $name.log"
        }
    }
    foreach table $tables {
        if {![file exists [file join $run $table]]} {
            fail "$name.sp wrote no $table; see $name.log"
        }
    }
}

# BLOCK RUNS
set handle [open [file join $run devices.inc] w]
puts $handle "* Device sizes read from the cells' netlist by benches/model/bench.tcl"
puts $handle [format ".param rc_w=%.6g rc_l=%.6g" {*}$collector]
foreach key [lsort [dict keys $ppf {[rc][1-4]_[wl]}]] {
    puts $handle [format ".param %s=%.6g" $key [dict get $ppf $key]]
}
foreach key [lsort [dict keys $fixture]] {
    puts $handle [format ".param %s=%.6g" $key [dict get $fixture $key]]
}
close $handle

simulate devices {devices_op.dat devices_ac.dat}
simulate buffer {buffer_op.dat buffer_rest.dat buffer_ac.dat buffer_inject.dat buffer_bias.dat buffer_dc_up.dat buffer_dc_down.dat}
simulate core {core_op.dat core_ac.dat core_zout.dat}
simulate reference {reference_op.dat reference_ac.dat}

# FIT
# Parameters that move with frequency are read at the band's two ends alone, because the rows
# judge the model's gain at 3 GHz and across the band. Each is fitted to both ends together,
# so that neither end is extrapolated.
set fit_frequencies {1.5e9 6e9}
set omegas {}
foreach f $fit_frequencies {
    lappend omegas [expr {2.0 * acos(-1.0) * $f}]
}
set load 150e-15 ;# F, mixer load per output in core.sp
set port 100.0 ;# ohm, LO port in buffer.sp

# Readers that end the run on an error
proc table {name} {
    global run
    if {[catch {wak::read_table [file join $run $name]} table]} {
        fail $table
    }
    return $table
}
proc value {table name} {
    if {[catch {lindex [wak::column $table $name] 0} number]} {
        fail $number
    }
    return $number
}
proc diff {table plus minus row} {
    if {[catch {wak::difference $table $plus $minus $row} phasor]} {
        fail $phasor
    }
    return $phasor
}
proc phasor {table name row} {
    if {[catch {list [lindex [wak::column $table $name] $row] [lindex [wak::column $table $name.im] $row]} result]} {
        fail $result
    }
    return $result
}
proc fitted {script} {
    if {[catch {uplevel 1 $script} result]} {
        fail $result
    }
    return $result
}
# Rows at the fit's frequencies
proc fit_rows {table} {
    global fit_frequencies
    set rows {}
    foreach f $fit_frequencies {
        lappend rows [fitted {fit::row_at [wak::column $table frequency] $f}]
    }
    return $rows
}

set params [dict create]

# PPF devices at the corner
set op [table devices_op.dat]
set ac [table devices_ac.dat]
set rows [fit_rows $ac]
for {set k 1} {$k <= 4} {incr k} {
    dict set params r$k [expr {1.0 / [value $op r${k}_a]}]
    set admittances {}
    foreach row $rows {
        lassign [phasor $ac vc$k#branch $row] re im
        lappend admittances [list [expr {-$re}] [expr {-$im}]]
    }
    dict set params c$k [fitted {fit::capacitance $admittances $omegas}]
}
foreach k {1 2 3} {
    dict set params cn$k [dict get $ppf cn$k]
}
dict set params c_in [dict get $ppf cn0]

# Input termination and taps
set op [table buffer_op.dat]
set rest [table buffer_rest.dat]
set vcc [value $op vcc_v]
set lo [diff $rest lop lon 0]
set current [fitted {fit::cdiv [fit::csub [diff $rest lop_s lon_s 0] $lo] [list $port 0.0]}]
set r_term [expr {[lindex [fitted {fit::cdiv $lo $current}] 0] / 4.0}]

set ac [table buffer_ac.dat]
set rows [fit_rows $ac]
set impedances {}
set taps {}
foreach row $rows {
    set lo [diff $ac lop lon $row]
    set current [fitted {fit::cdiv [fit::csub [diff $ac lop_s lon_s $row] $lo] [list $port 0.0]}]
    lappend impedances [fitted {fit::cdiv $lo $current}]
    # 1 / t = 2 + j omega c_tap r_term for the tap's share t of the LO pins' voltage
    set tap [fitted {fit::cdiv [diff $ac xdut.xbuffer.tapp xdut.xbuffer.tapn $row] $lo}]
    lappend taps [fitted {fit::cdiv [fit::cdiv {1.0 0.0} $tap] [list $r_term 0.0]}]
}
set c_tap [fitted {fit::capacitance $taps $omegas}]
set pins {}
foreach impedance $impedances omega $omegas {
    set leg [fit::cadd [list $r_term 0.0] [fit::cdiv [list $r_term 0.0] [list 1.0 [expr {$omega * $c_tap * $r_term}]]]]
    lappend pins [fitted {fit::csub [fit::cdiv {2.0 0.0} $impedance] [fit::cdiv {1.0 0.0} $leg]}]
}
dict set params r_term $r_term
dict set params c_tap $c_tap
dict set params c_lo [fitted {fit::capacitance $pins $omegas}]
dict set params v_bias [expr {$vcc - [value $op vb_pair_v]}]

# Pair swing, pole and law
set swing [expr {$vcc - ([value $op colp_v] + [value $op coln_v]) / 2.0}]
set frequencies [wak::column $ac frequency]
set sweep {}
set magnitudes {}
foreach index [fitted {fit::rows_outside $frequencies 2e9 4e9}] {
    set ratio [fitted {fit::cdiv [diff $ac xdut.xbuffer.colp xdut.xbuffer.coln $index] [diff $ac xdut.xbuffer.tapp xdut.xbuffer.tapn $index]}]
    lappend sweep [lindex $frequencies $index]
    lappend magnitudes [fit::cmag $ratio]
}
lassign [fitted {fit::pole $sweep $magnitudes}] gain pole
set inputs {}
set steerings {}
foreach name {buffer_dc_down.dat buffer_dc_up.dat} {
    set dc [table $name]
    foreach tp [wak::column $dc xdut.xbuffer.tapp] tn [wak::column $dc xdut.xbuffer.tapn] \
            cp [wak::column $dc xdut.xbuffer.colp] cn [wak::column $dc xdut.xbuffer.coln] {
        lappend inputs [expr {$tp - $tn}]
        lappend steerings [expr {($cp - $cn) / (2.0 * $swing)}]
    }
}
lassign [fitted {fit::law $inputs $steerings}] v_lin v_nl
set scale [expr {2.0 * $swing / $gain / ($v_lin + $v_nl)}]
set r_c [expr {1.0 / [value [table devices_op.dat] rc_a]}]
dict set params r_c $r_c
dict set params i_q [expr {$swing / $r_c}]
dict set params c_c [expr {1.0 / (2.0 * acos(-1.0) * $pole * $r_c)}]
dict set params v_lin [expr {$v_lin * $scale}]
dict set params v_nl [expr {$v_nl * $scale}]

# Pre-EF Thevenin source
set inject [table buffer_inject.dat]
set bias [table buffer_bias.dat]
set r_pbias [expr {[lindex [fitted {fit::cdiv [diff $bias xdut.ppf_inp xdut.ppf_inn 0] \
        [fit::csub {1.0 0.0} [diff $bias v.xdut.vload_p#branch v.xdut.vload_n#branch 0]]}] 0] / 2.0}]
# The load current is half the difference of the two ammeters' currents, because the
# load is differential.
proc load_current {table row} {
    set p [diff $table v.xdut.vload_p#branch v.xdut.vload_n#branch $row]
    list [expr {[lindex $p 0] / 2.0}] [expr {[lindex $p 1] / 2.0}]
}
set sides {}
set gains {}
foreach row $rows inject_row [fit_rows $inject] {
    lassign [fitted {fit::thevenin [diff $ac xdut.ppf_inp xdut.ppf_inn $row] [load_current $ac $row] \
            [diff $inject xdut.ppf_inp xdut.ppf_inn $inject_row] [load_current $inject $inject_row] 1.0}] open output
    set side [fitted {fit::without_parallel [fit::cdiv $output {2.0 0.0}] $r_pbias}]
    set collector [diff $ac xdut.xbuffer.colp xdut.xbuffer.coln $row]
    lappend sides $side
    lappend gains [fit::cmag [fitted {fit::cmul [fit::cdiv $open $collector] [fit::cdiv [fit::cadd [list $r_pbias 0.0] $side] [list $r_pbias 0.0]]}]]
}
lassign [fitted {fit::series_rc $sides $omegas}] r_pre c_pre
dict set params r_pbias $r_pbias
dict set params r_pre $r_pre
dict set params c_pre $c_pre
dict set params a_pre [fitted {fit::mean $gains}]

# Driver input, output and gain
set op [table core_op.dat]
set ac [table core_ac.dat]
set zout [table core_zout.dat]
set admittances {}
set emitter_ratios {}
foreach row [fit_rows $ac] omega $omegas {
    set output_node [phasor $ac xdut.xcore.ppf_ip $row]
    set stage3 [phasor $ac xdut.xcore.xppf_ip3 $row]
    set lagging [phasor $ac xdut.xcore.xppf_qp3 $row]
    set delivered [fit::cadd [fit::cdiv [fit::csub $stage3 $output_node] [list [dict get $params r4] 0.0]] \
            [fit::cmul [list 0.0 [expr {$omega * [dict get $params c4]}]] [fit::csub $lagging $output_node]]]
    lappend admittances [fitted {fit::cdiv $delivered $output_node}]
    lappend emitter_ratios [fitted {fit::cdiv [phasor $ac ip $row] $output_node}]
}
lassign [fitted {fit::bootstrapped $admittances $emitter_ratios $omegas}] c_out c_pi
set resistances {}
foreach row [fit_rows $zout] omega $omegas {
    set measured [fitted {fit::cdiv [diff $zout ip in $row] {2.0 0.0}}]
    set follower [fitted {fit::cdiv {1.0 0.0} [fit::csub [fit::cdiv {1.0 0.0} $measured] [list 0.0 [expr {$omega * $load}]]]}]
    lappend resistances [lindex $follower 0]
}
set r_drv [fitted {fit::mean $resistances}]
if {$r_drv <= 0} {
    fail "the drivers' output resistance of $r_drv ohm is not positive"
}
# a_drv v_b / r_drv + s c_pi v_b = v_o (1 / r_drv + s (load + c_pi)) at the output
set drives {}
foreach row [fit_rows $ac] omega $omegas {
    set loaded [fitted {fit::cdiv [diff $ac ip in $row] [diff $ac xdut.xcore.ppf_ip xdut.xcore.ppf_in $row]}]
    set node [list [expr {1.0 / $r_drv}] [expr {$omega * ($load + $c_pi)}]]
    lappend drives [expr {$r_drv * [fit::cmag [fit::csub [fit::cmul $loaded $node] [list 0.0 [expr {$omega * $c_pi}]]]]}]
}
dict set params c_out $c_out
dict set params c_pi $c_pi
dict set params r_drv $r_drv
dict set params a_drv [fitted {fit::mean $drives}]
dict set params v_pdrop [expr {[value $op vcc_v] - [value $op ppf_dc_v]}]
dict set params v_odrop [expr {[value $op vcc_v] - [value $op out_dc_v]}]

# Supply currents at rest
# The buffer's run holds the core on the buffer's supply. The pre-EFs take what is left of
# that current once the core and the pair are taken off.
set buffer_op [table buffer_op.dat]
set core_current [value $op core_a]
dict set params i_dd [expr {[value $buffer_op supply_a] + [value $buffer_op bias_a]}]
dict set params i_drv [expr {$core_current / 4.0}]
set pre [expr {([value $buffer_op supply_a] - $core_current - 2.0 * [dict get $params i_q]) / 2.0}]
if {$pre <= 0} {
    fail "the pre-EFs are left no current ($pre A) once the pair and the core are taken off"
}
dict set params i_pre $pre
foreach {name sink} {r_pre i_pre r_drv i_drv} {
    if {[dict get $params $name] <= [dict get $params v_nl] / 2.0 / [dict get $params $sink]} {
        fail "$name of [dict get $params $name] ohm is below the junction's own n V_T / $sink, so the follower has no series resistance"
    }
}

# MODEL RUN
set handle [open [file join $run model.inc] w]
puts $handle "* The model's parameters fitted at $::env(SIGNOFF_CORNER) by benches/model/bench.tcl"
puts $handle ".param vdd=$vdd"
puts $handle ".temp $temp"
puts -nonewline $handle ".model wakquad_fit wakquad"
foreach key [lsort [dict keys $params]] {
    puts -nonewline $handle [format " \\\n+ %s=%.6g" $key [dict get $params $key]]
}
puts $handle ""
close $handle
simulate model_ac {model_op.dat model_ac.dat}

# FIGURES
# Gain over the available 0.5 V
set reference [table reference_ac.dat]
set model [table model_ac.dat]
set frequencies [wak::column $reference frequency]
fitted {fit::same_grid $frequencies [wak::column $model frequency]}
proc gain_db {table row} {
    set gains {}
    foreach {plus minus} {ip in qp qn} {
        lappend gains [wak::db [expr {[fit::cmag [diff $table $plus $minus $row]] / 0.5}]]
    }
    return $gains
}
set row [fitted {fit::row_at $frequencies 3e9}]
set transistors [gain_db $reference $row]
set modelled [gain_db $model $row]
set band_transistors {}
set band_modelled {}
foreach index [fitted {fit::rows_within $frequencies 1.5e9 6e9}] {
    lappend band_transistors {*}[gain_db $reference $index]
    lappend band_modelled {*}[gain_db $model $index]
}
wak::report gain_error_db [fitted {fit::worst_gap $modelled $transistors}]
wak::report gain_band_error_db [fitted {fit::worst_gap $band_modelled $band_transistors}]
wak::report transistor_gain_3g_db [lindex $transistors 0]
wak::report model_gain_3g_db [lindex $modelled 0]
wak::report gain_min_db [wak::least $band_modelled]
wak::report idd_ma [expr {1e3 * [value [table model_op.dat] idd_a]}]
