# Tests of the pa_switch fit and comparison

source [file join $root model model_lib.tcl]
set fit_script [file join $root model fit.tcl]
set bench_script [file join $root model model_bench.tcl]

proc expect_close {what value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error [format "%s = %s, expected %.6g within %.3g" $what $value $expected $tolerance]
    }
}

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {error "no error, one matching '$pattern' was expected"}
    if {![regexp -nocase -- $pattern $message]} {error "message '$message' does not match '$pattern'"}
}

# Lines and the on-resistance
case "a line through known points is found" {
    lassign [fit_line {1 2 3 4} {-1 1 3 5}] slope intercept
    expect_close slope $slope 2.0 1e-12
    expect_close intercept $intercept -3.0 1e-12
}

case "a line through one abscissa fails" {
    expect_error {fit_line {1 1 1} {1 2 3}} {one abscissa}
    expect_error {fit_line {1} {1}} {two or more}
}

case "on-resistance 1/(0.5 (v - 0.4)) gives beta 0.5 and vt 0.4" {
    set gates {1.1 1.2 1.3 1.4}
    lassign [fit_conductance $gates [lmap v $gates {expr {1.0 / (0.5 * ($v - 0.4))}}]] beta vt rms
    expect_close beta $beta 0.5 1e-9
    expect_close vt $vt 0.4 1e-9
    expect_close rms $rms 0.0 1e-9
}

case "a device whose resistance rises with its gate fails" {
    expect_error {fit_conductance {1.1 1.2 1.3} {2.0 2.5 3.0}} {does not fall}
}

case "a negative or garbled on-resistance fails" {
    expect_error {fit_conductance {1.1 1.2 1.3} {2.0 -1.0 1.0}} {not positive}
    expect_error {fit_conductance {1.1 1.2 1.3} {2.0 nan 1.0}} {not a finite}
}

case "the pair's on-resistance adds both devices" {
    set parameters {beta1 2.0 vt1 0.4 beta2 0.5 vt2 0.6}
    expect_close ron [ron_of $parameters 1.2 1.8] [expr {1.0 / 1.6 + 1.0 / 0.6}] 1e-12
}

# Saturation current
case "saturation current 0.1 (vg - 0.7)^1.3 is recovered" {
    set vgs {1.0 1.2 1.4 1.6 1.8 2.0}
    set isat [fit_isat $vgs [lmap v $vgs {expr {0.1 * ($v - 0.7) ** 1.3}}]]
    expect_close ksat [dict get $isat ksat] 0.1 1e-3
    expect_close vtsat [dict get $isat vtsat] 0.7 1e-3
    expect_close asat [dict get $isat asat] 1.3 1e-9
    expect_close isat [isat_of $isat 1.8] [expr {0.1 * 1.1 ** 1.3}] 1e-6
}

case "saturation current that falls with VG, or is missing, fails" {
    expect_error {fit_isat {1.0 1.5 2.0} {0.03 0.02 0.01}} {does not rise}
    expect_error {fit_isat {1.0 1.5} {0.01 0.02}} {three or more}
}

# Charge
case "a 1 pF capacitor ramped to 2 V takes 1 pC at 1 V and 2 pC at 2 V" {
    set folder [scratch model_charge]
    file copy [file join $cases model_charge.sp] $folder
    ngspice_run $folder model_charge.sp
    lassign [read_columns [file join $folder charge.txt] {time v(a) i(vramp)}] times voltages currents
    set charges [charge_at $voltages [source_charge $times $currents] {1.0 2.0}]
    expect_close "charge at 1 V" [lindex $charges 0] 1e-12 2e-15
    expect_close "charge at 2 V" [lindex $charges 1] 2e-12 4e-15
}

case "charge of a known current is integrated with its sign" {
    set charges [source_charge {0 1e-9 2e-9 3e-9} {-1e-3 -1e-3 1e-3 1e-3}]
    expect_close "after 1 ns" [lindex $charges 1] 1e-12 1e-18
    expect_close "after 3 ns" [lindex $charges 3] 0.0 1e-18
}

case "charge of a garbled or backward time fails" {
    expect_error {source_charge {0 2e-9 1e-9} {1 1 1}} {does not increase}
    expect_error {source_charge {0 1e-9} {1 x}} {not a finite}
    expect_error {charge_at {0 1 2} {0 1 2} {3.0}} {never reaches}
}

case "drain charge 0.4 pF v + 2 pF vmid, vmid = 0.1 v + 1.2, splits into 0.4 pF and 2 pF" {
    set levels {3.0 3.5 4.0 4.5}
    set mids [lmap v $levels {expr {0.1 * $v + 1.2}}]
    set charges [lmap v $levels mid $mids {expr {0.4e-12 * $v + 2e-12 * $mid}}]
    set charge [fit_mid_charge $levels $charges $mids]
    expect_close cd [dict get $charge cd] 0.4e-12 1e-16
    expect_close cm [dict get $charge cm] 2e-12 1e-16
}

case "a mid that holds no charge, or a garbled one, fails the split" {
    expect_error {fit_mid_charge {3.0 3.5 4.0} {1e-12 1.2e-12 1.4e-12} {0 0 0}} {no charge}
    expect_error {fit_mid_charge {3.0 3.5 4.0} {1e-12 1.2e-12 1.4e-12} {1 x 1}} {not a finite}
}

# Output power and the error
proc write_wave {path amplitude periods} {
    set pi [expr {acos(-1)}]
    set channel [open $path w]
    puts $channel " time v(rfout) v(vdd) i(vvdd) v(vddd) i(vvddd) v(vddio) i(vvddio) v(vref) i(vvref)"
    set step [expr {1.0 / 2.4e9 / 200}]
    for {set i 0} {$i <= 200 * $periods} {incr i} {
        set time [expr {$i * $step}]
        # the first half has half the amplitude, so a wrong window shows
        set scale [expr {$i < 100 * $periods ? 0.5 : 1.0}]
        set v [expr {$scale * $amplitude * sin(2 * $pi * 2.4e9 * $time + 0.3)}]
        puts $channel [format "%.9e %.9e 1.2 -0.02 1.2 -0.005 3.3 -0.001 3.3 -1e-5" $time $v]
    }
    close $channel
}

case "2 V into 50 ohm is 16 dBm, with the rails' 33.3 mW" {
    set folder [scratch model_wave]
    write_wave [file join $folder wave.txt] 2.0 20
    set figures [amplifier_figures [file join $folder wave.txt] 50.0 2.4e9 10 1.0]
    expect_close pout_dbm [dict get $figures pout_dbm] [expr {10 * log10(40.0)}] 1e-3
    expect_close psupply_mw [dict get $figures psupply_mw] [expr {24 + 6 + 3.3 + 0.033}] 1e-6
    expect_close pae_pct [dict get $figures pae_pct] [expr {100 * 39.0 / 33.333}] 0.05
    expect_close pout_change_db [dict get $figures pout_change_db] [expr {20 * log10(2.0)}] 1e-3
}

case "a wave that is too short, garbled or lacks a column fails" {
    set folder [scratch model_wave_bad]
    write_wave [file join $folder short.txt] 2.0 15
    expect_error {amplifier_figures [file join $folder short.txt] 50.0 2.4e9 10 1.0} {20 are needed}
    expect_error {amplifier_figures [file join $cases model_wave_garbled.txt] 50.0 2.4e9 10 1.0} {not a number}
    set channel [open [file join $folder nocolumn.txt] w]
    puts $channel " time v(rfout)\n 0 0\n 1e-12 0\n 2e-12 0"
    close $channel
    expect_error {amplifier_figures [file join $folder nocolumn.txt] 50.0 2.4e9 10 1.0} {no column v\(vdd\)}
    expect_error {amplifier_figures [file join $folder missing.txt] 50.0 2.4e9 10 1.0} {missing}
}

case "the error is absolute, and the signed error is the model's excess, in both orders" {
    lassign [pout_error 12.0 12.4] error signed
    expect_close error $error 0.4 1e-12
    expect_close signed $signed -0.4 1e-12
    lassign [pout_error 12.4 12.0] error signed
    expect_close error $error 0.4 1e-12
    expect_close signed $signed 0.4 1e-12
    expect_error {pout_error nan 12.0} {not a finite}
}

# The compiled model
# Current of the pair in model_switch.sp, G at 1.2 V and VG at 1.8 V, found by bisection on mid
proc pair_current {vd} {
    set low 0.0
    set high $vd
    for {set i 0} {$i < 60} {incr i} {
        set vm [expr {0.5 * ($low + $high)}]
        set i1 [expr {0.9 * tanh($vm * 1.6 / 0.9)}]
        set g2 [expr {0.5 * (1.8 - $vm - 0.6)}]
        set isat2 [expr {0.05 * (1.8 - $vm - 0.9)}]
        set i2 [expr {$isat2 * tanh(($vd - $vm) * $g2 / $isat2)}]
        if {$i1 > $i2} {set high $vm} else {set low $vm}
    }
    return $i1
}

case "pa_switch gives its on-current, current limit and the charge of the drain and of mid" {
    set folder [scratch model_switch]
    set osdi [file join $folder pa_switch.osdi]
    set result [run openvaf [file join $root model pa_switch.va] -o $osdi]
    if {![file isfile $osdi]} {error "openvaf wrote no model: [dict get $result errors]"}
    fill_case model_switch.sp [file join $folder model_switch.sp] [list @OSDI@ $osdi]
    set values [figures [ngspice_run $folder model_switch.sp]]

    # 0.1 V and 3 V across the pair, from the model's equations
    expect_near $values ilin [pair_current 0.1] 2e-5
    expect_near $values isat [pair_current 3.0] 2e-5
    if {[dict get $values isat] > 0.045} {error "the current limit did not hold"}

    # drain alone with VG at 0 V, drain and mid with VG at 5 V
    foreach {file vcolumn icolumn cap} {charge_off.txt v(dramp) i(vramp) 0.4e-12 charge_on.txt v(dramp2) vramp_i 2.4e-12} {
        lassign [read_columns [file join $folder $file] [list time $vcolumn $icolumn]] times voltages currents
        lassign [charge_at $voltages [source_charge $times $currents] {1.0 2.0}] q1 q2
        expect_close "charge at 1 V in $file" $q1 $cap 1e-14
        expect_close "charge at 2 V in $file" $q2 [expr {2 * $cap}] 2e-14
    }
}

# The bench's own failures
case "the model bench without a run folder fails and prints no figure" {
    set result [run env -u SIGNOFF_DIR -u SIGNOFF_HEADER tclsh $bench_script]
    expect_failure $result {SIGNOFF_DIR}
}

case "the model bench without the corner's header fails and prints no figure" {
    set folder [scratch model_bench_header]
    set result [run env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 SIGNOFF_HEADER=[file join $folder none.spice] \
        SIGNOFF_NETLIST=[file join $folder none.spice] tclsh $bench_script]
    expect_failure $result {SIGNOFF_HEADER|pa_switch.osdi}
}

case "a deck that ngspice rejects stops the fit" {
    source $fit_script
    set folder [scratch model_bad_deck]
    write_text [file join $folder bad.sp] "bad deck\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    expect_error {run_deck $folder bad.sp} {ngspice failed}
}
