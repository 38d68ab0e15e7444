# Known-answer tests of the bench measurements

set pi [expr {acos(-1)}]

# Build a runnable deck from a bench and stand-in cells
# The stand-ins go after the title line, which ngspice never parses as a card.
proc bench_deck {bench target standins} {
    global root cases
    set lines [split [string map [list {$ROOT} $root] [read_text [file join $root benches $bench]]] \n]
    set cells [read_text [file join $cases kit_standins.spice]]
    append cells $standins
    append cells ".param vdd=1.2 vddio=3.3\n"
    write_text $target "[lindex $lines 0]\n$cells[join [lrange $lines 1 end] \n]"
}

# Read a case file with its placeholders filled in
proc filled {name mapping} {
    global cases
    return [string map $mapping [read_text [file join $cases $name]]]
}

# Run a bench on stand-ins and return its output
proc run_bench {bench folder standins} {
    set deck [file join $folder [file rootname $bench]_test.sp]
    bench_deck $bench $deck $standins
    return [ngspice_run $folder [file tail $deck]]
}

# Fail on a figure that must not be printed
proc expect_absent {values names} {
    foreach name $names {
        if {[dict exists $values $name]} {error "$name = [dict get $values $name] was printed"}
    }
}

# Feedback loop stand-in
# Each case is given as a DC loop gain, poles, zeros, a resonance and a notch,
# and turned into element values. The expected margin comes from those values.
proc loop_elements {design} {
    global pi
    set values [dict create T0 10 p1 1e6 z1 {} f3 1e14 q3 0.5 f4 1e14 qz 1 qp 1 pg 100e6]
    set values [dict merge $values $design]
    dict with values {}

    set r1a 1e3
    set r1b [expr {$z1 eq "" ? 1e-6 : $r1a / ($z1 / $p1 - 1.0)}]
    set c1 [expr {1.0 / (2 * $pi * $p1 * ($r1a + $r1b))}]

    set c3 1e-12
    set l3 [expr {1.0 / ((2 * $pi * $f3) ** 2 * $c3)}]
    set r3 [expr {sqrt($l3 / $c3) / $q3}]

    set c4 1e-12
    set l4 [expr {1.0 / ((2 * $pi * $f4) ** 2 * $c4)}]
    set r4z [expr {sqrt($l4 / $c4) / $qz}]
    set r4 [expr {max(sqrt($l4 / $c4) / $qp - $r4z, 1e-6)}]

    set ro 1e3
    set rf 10e3
    return [dict create G1 1e-3 R1A $r1a R1B $r1b C1 $c1 \
        G2 1e-3 R2A 1e3 R2B 1e-6 C2 1e-18 \
        R3 $r3 L3 $l3 C3 $c3 R4 $r4 R4Z $r4z L4 $l4 C4 $c4 \
        GO [expr {$T0 / $ro}] RO $ro RF $rf CG [expr {1.0 / (2 * $pi * $pg * ($ro + $rf))}]]
}

# Loop gain of the stand-in at one frequency, as magnitude and phase in degrees
proc loop_gain {elements frequency} {
    global pi
    dict with elements {}
    set w [expr {2 * $pi * $frequency}]
    set gain [expr {$G1 * $R1A * $G2 * $R2A * $GO * $RO}]
    set phase 0.0
    set factors [list \
        1 1.0 [expr {$w * $R1B * $C1}] \
        -1 1.0 [expr {$w * ($R1A + $R1B) * $C1}] \
        1 1.0 [expr {$w * $R2B * $C2}] \
        -1 1.0 [expr {$w * ($R2A + $R2B) * $C2}] \
        -1 [expr {1 - $w * $w * $L3 * $C3}] [expr {$w * $R3 * $C3}] \
        1 [expr {1 - $w * $w * $L4 * $C4}] [expr {$w * $R4Z * $C4}] \
        -1 [expr {1 - $w * $w * $L4 * $C4}] [expr {$w * ($R4 + $R4Z) * $C4}] \
        -1 1.0 [expr {$w * $CG * ($RO + $RF)}]]
    foreach {power re im} $factors {
        set gain [expr {$gain * hypot($re, $im) ** $power}]
        set phase [expr {$phase + $power * atan2($im, $re) * 180 / $pi}]
    }
    return [list $gain $phase]
}

# Find every unity crossing from 1 Hz to 20 GHz by bisection
proc loop_crossings {elements} {
    set crossings {}
    set steps 4200
    set last_log 0.0
    set last_gain [lindex [loop_gain $elements 1.0] 0]
    for {set step 1} {$step <= $steps} {incr step} {
        set log [expr {log10(20e9) * $step / $steps}]
        set gain [lindex [loop_gain $elements [expr {10 ** $log}]] 0]
        if {($last_gain - 1) * ($gain - 1) <= 0} {
            set low $last_log
            set high $log
            for {set iteration 0} {$iteration < 60} {incr iteration} {
                set middle [expr {0.5 * ($low + $high)}]
                set middle_gain [lindex [loop_gain $elements [expr {10 ** $middle}]] 0]
                if {($last_gain - 1) * ($middle_gain - 1) <= 0} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            set frequency [expr {10 ** $high}]
            set margin [expr {180 + [lindex [loop_gain $elements $frequency] 1]}]
            set margin [expr {$margin - 360 * floor(($margin + 180) / 360.0)}]
            lappend crossings $frequency $margin
        }
        set last_log $log
        set last_gain $gain
    }
    return $crossings
}

# Run fbloop on one stand-in loop
proc run_loop {name design} {
    set elements [loop_elements $design]
    set mapping {}
    dict for {key value} $elements {lappend mapping @$key@ $value}
    set folder [scratch $name]
    set result [run_bench fbloop.sp $folder [filled loop_driver.spice $mapping]]
    return [list $elements $result]
}

# Check the margin, first crossing and count against the closed form
proc expect_loop {elements result} {
    set values [figures $result]
    set crossings [loop_crossings $elements]
    set margins [lmap {frequency margin} $crossings {set margin}]
    puts "    crossings [lmap value $crossings {format %.4g $value}]"
    expect_near $values rf_ohm [dict get $elements RF] 1.0
    set t_dc [lindex [loop_gain $elements 1.0] 0]
    expect_near $values t_dc $t_dc [expr {1e-3 * $t_dc}]
    expect_near $values crossings [expr {[llength $crossings] / 2}] 0
    expect_near $values ugf_hz [lindex $crossings 0] [expr {0.01 * [lindex $crossings 0]}]
    expect_near $values pm_deg [tcl::mathfunc::min {*}$margins] 1.0
    return $margins
}

set single {T0 20 p1 1e6 pg 100e6}
set first_worst {T0 20 p1 1e6 f4 5e6 qz 5 qp 0.5 pg 100e6}
set last_worst {T0 10 p1 1e6 z1 20e6 f3 500e6 q3 3 pg 5e9}

case "fbloop margin of a two-pole loop" {
    lassign [run_loop loop_single $single] elements result
    expect_loop $elements $result
}

case "fbloop keeps the smaller margin when it comes first" {
    lassign [run_loop loop_first $first_worst] elements result
    set margins [expect_loop $elements $result]
    if {[llength $margins] < 3 || [lindex $margins 0] > [tcl::mathfunc::min {*}[lrange $margins 1 end]] - 20} {
        error "case does not put the worst margin first: $margins"
    }
}

case "fbloop keeps the smaller margin when it comes last" {
    lassign [run_loop loop_last $last_worst] elements result
    set margins [expect_loop $elements $result]
    if {[llength $margins] < 3 || [lindex $margins end] > [tcl::mathfunc::min {*}[lrange $margins 0 end-1]] - 20} {
        error "case does not put the worst margin last: $margins"
    }
}

case "fbloop prints no margin when the loop never reaches unity" {
    lassign [run_loop loop_none {T0 0.8 p1 1e6 pg 100e6}] elements result
    set values [figures $result]
    expect_near $values t_dc 0.8 0.001
    expect_absent $values {pm_deg ugf_hz crossings}
    expect_line $result {never crosses unity}
}

# Waveforms shared by ngspice and Tcl
# A formula is written in time, which ngspice reads as its own variable, and
# u() is the ngspice step function.
proc tcl::mathfunc::u {x} {expr {$x > 0 ? 1.0 : 0.0}}

proc waveform {name formula} {
    proc $name {t} [list expr [string map {time $t} $formula]]
}

# Average by Simpson's rule
proc average {function from to} {
    set intervals 400
    set width [expr {($to - $from) / $intervals}]
    set sum [expr {[$function $from] + [$function $to]}]
    for {set index 1} {$index < $intervals} {incr index} {
        set weight [expr {$index % 2 ? 4 : 2}]
        set sum [expr {$sum + $weight * [$function [expr {$from + $index * $width}]]}]
    }
    return [expr {$sum * $width / 3.0 / ($to - $from)}]
}

# Find the lowest and highest value
proc extremes {function from to} {
    set low 1e30
    set high -1e30
    set count 20000
    for {set index 0} {$index <= $count} {incr index} {
        set value [$function [expr {$from + ($to - $from) * $index / $count}]]
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    return [list $low $high]
}

# Last time the relative error crosses the band
proc last_exit {function final band from to} {
    set step 0.5e-9
    set exit ""
    set previous [expr {abs([$function $from] - $final) / $final - $band}]
    set count [expr {int(round(($to - $from) / $step))}]
    for {set index 1} {$index <= $count} {incr index} {
        set t [expr {$from + $index * $step}]
        set error [expr {abs([$function $t] - $final) / $final - $band}]
        if {$previous * $error <= 0} {
            set low [expr {$t - $step}]
            set high $t
            for {set iteration 0} {$iteration < 50} {incr iteration} {
                set middle [expr {0.5 * ($low + $high)}]
                if {(abs([$function $middle] - $final) / $final - $band) * $error <= 0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set exit $low
        }
        set previous $error
    }
    if {$exit eq ""} {error "$function never crosses its band"}
    return $exit
}

# Start-up with the driver stand-in
proc run_startup {name gate out gsw {edit {}}} {
    waveform gate_wave $gate
    waveform out_wave $out
    waveform gsw_wave $gsw
    set folder [scratch $name]
    set standins [filled startup_driver.spice [list @GATE@ $gate @OUT@ $out @GSW@ $gsw]]
    set standins [string map $edit $standins]
    return [figures [run_bench startup.sp $folder $standins]]
}

# Work out the figures as the bench defines them
proc expected_startup {} {
    set result [dict create]
    set drift 0.0
    set settle 0.0
    foreach {node function} {gate gate_wave out out_wave} {
        set final [average $function 2.9e-6 3e-6]
        set early [average $function 2.4e-6 2.5e-6]
        set drift [expr {$drift + abs($early - $final) / $final}]
        set settle [expr {max($settle, 1e9 * [last_exit $function $final 0.02 0 3e-6])}]
        dict set result ${node}_v $final
    }
    dict set result drift $drift
    dict set result settle_ns [expr {$drift > 0.005 ? 3000.0 : $settle}]
    dict set result gsw_idle_v [lindex [extremes gsw_wave 2.9e-6 3e-6] 1]
    return $result
}

proc expect_startup {values} {
    set expected [expected_startup]
    puts [format "    settle %.2f ns, drift %.4f" [dict get $expected settle_ns] [dict get $expected drift]]
    expect_near $values settle_ns [dict get $expected settle_ns] 1.0
    expect_near $values gate_v [dict get $expected gate_v] 1e-4
    expect_near $values out_v [dict get $expected out_v] 1e-4
    expect_near $values gsw_idle_v [dict get $expected gsw_idle_v] 1e-4
    return $expected
}

set ringing {0.6*(1-exp(-max(time-100e-9,0)/150e-9)*cos(3.14159e7*max(time-100e-9,0)))}
set ringing_fast {0.6*(1-exp(-max(time-100e-9,0)/60e-9)*cos(3.14159e7*max(time-100e-9,0)))}
set smooth {0.62*(1-exp(-max(time-100e-9,0)/60e-9))}
set smooth_slow {0.62*(1-exp(-max(time-100e-9,0)/150e-9))}
set gsw_ripple {0.03+0.01*sin(6.28319e7*time)}

case "startup settle time when gate1 settles last" {
    set values [run_startup startup_gate $ringing $smooth $gsw_ripple]
    set expected [expect_startup $values]
    if {[last_exit gate_wave [dict get $expected gate_v] 0.02 0 3e-6] < [last_exit out_wave [dict get $expected out_v] 0.02 0 3e-6]} {
        error "case does not make gate1 settle last"
    }
}

case "startup settle time when out1 settles last" {
    set values [run_startup startup_out $ringing_fast $smooth_slow $gsw_ripple]
    set expected [expect_startup $values]
    if {[last_exit gate_wave [dict get $expected gate_v] 0.02 0 3e-6] > [last_exit out_wave [dict get $expected out_v] 0.02 0 3e-6]} {
        error "case does not make out1 settle last"
    }
}

case "startup reports 3000 ns while gate1 still drifts" {
    set values [run_startup startup_gate_drift "$smooth*(1+1.46e4*time)" $smooth $gsw_ripple]
    set expected [expect_startup $values]
    if {[dict get $expected drift] < 0.006} {error "case drifts too little"}
}

case "startup reports 3000 ns while out1 still drifts" {
    set values [run_startup startup_out_drift $smooth "$smooth*(1+1.46e4*time)" $gsw_ripple]
    set expected [expect_startup $values]
    if {[dict get $expected drift] < 0.006} {error "case drifts too little"}
}

case "startup times a drift under the guard as usual" {
    set values [run_startup startup_small_drift "$smooth*(1+7.1e3*time)" $smooth $gsw_ripple]
    set expected [expect_startup $values]
    if {[dict get $expected drift] < 0.003 || [dict get $expected drift] > 0.004} {
        error "case drift [dict get $expected drift] is not between 0.003 and 0.004"
    }
}

# gate1 is a port of the driver and a net of the bench itself, so the inner node that a
# driver can lack is out1.
case "startup prints no settle time without out1" {
    set values [run_startup startup_no_out $ringing $smooth $gsw_ripple {"bout out1" "bout out0"}]
    expect_absent $values {settle_ns out_v}
}

# Cascode-gate bias with an RC stand-in
# VG moves toward a code-weighted target at each logic edge, with the edges
# taken at the middle of their 50 ps ramps.
proc bias_wave {t} {
    global bias
    dict with bias {}
    set tau [expr {1e3 * ($C + 1e-12)}]
    set level [expr {15 * $OFF}]
    set edges {1.000025e-6 5.000025e-6 9.000025e-6 1.0}
    set targets [list [expr {15 * $ON}] [expr {8 * $ON}] [expr {8 * $OFF}]]
    foreach target $targets edge [lrange $edges 0 2] next [lrange $edges 1 3] {
        if {$t < $edge} break
        set level [expr {$target + ($level - $target) * exp(-(min($t, $next) - $edge) / $tau)}]
    }
    return $level
}

# Run the bias bench on one stand-in
proc run_bias {name design} {
    global bias
    set bias [dict merge {ON 0.12 OFF 0.001 C 149e-12 LEG 10e-6} $design]
    set mapping {}
    dict for {key value} $bias {lappend mapping @$key@ $value}
    set folder [scratch $name]
    return [figures [run_bench bias.sp $folder [filled bias_cells.spice $mapping]]]
}

# Compare with the piecewise RC answer
proc expect_bias {values} {
    global bias
    set off_start [average bias_wave 0.8e-6 0.95e-6]
    set off_end [average bias_wave 9.4e-6 9.6e-6]
    set final [average bias_wave 4.8e-6 4.95e-6]
    set settle [expr {1e9 * ([last_exit bias_wave $final 0.02 1e-6 4.95e-6] - 1e-6)}]
    puts [format "    VG off %.4f V at the start, %.4f V at the end, settled in %.1f ns" $off_start $off_end $settle]
    expect_near $values vg_v $final 1e-4
    expect_near $values vg_code8_v [average bias_wave 8.8e-6 8.95e-6] 1e-4
    expect_near $values vg_off_v [expr {max($off_start, $off_end)}] 1e-4
    expect_near $values vg_settle_ns [expr {$settle - 0.5}] 1.0
    expect_near $values pbias_mw [expr {(10e-6 + 15 * [dict get $bias LEG]) * 3.3e3}] 1e-4
    return [list $off_start $off_end]
}

case "bias figures when VG is higher after EN falls" {
    set values [run_bias bias_end {OFF 0.001 C 149e-12}]
    lassign [expect_bias $values] off_start off_end
    if {$off_end < $off_start + 0.01} {error "case does not leave VG higher at the end"}
}

case "bias figures when VG is higher before EN rises" {
    set values [run_bias bias_start {OFF 0.002 C 19e-12 LEG 20e-6}]
    lassign [expect_bias $values] off_start off_end
    if {$off_start < $off_end + 0.01} {error "case does not leave VG higher at the start"}
}

case "bias gives no passing settle time when VG never rises" {
    set values [run_bias bias_dead {ON 0 OFF 0}]
    expect_near $values vg_v 0 1e-6
    if {[dict exists $values vg_settle_ns] && [dict get $values vg_settle_ns] < 3950} {
        error "vg_settle_ns = [dict get $values vg_settle_ns] for a VG that never rises"
    }
}

# Power amplifier with stand-ins for its four cells
# The deck includes the real top level from spice/, so a copy goes next to it.
# Ripple stops after 1 us because the idle run steps at 100 ps.

# Collect figures, including meas lines that end in at= or from=
proc measures {result} {
    set values [dict create]
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+(at|from)=.*)?\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

set omega [expr {2 * $pi * 2.4e9}]

# Run the pa bench on the four stand-ins
proc run_pa {name gsw mid vg {edit {}}} {
    global root
    waveform gsw_wave $gsw
    waveform mid_wave $mid
    waveform vg_wave $vg
    set folder [scratch $name]
    file mkdir [file join $folder spice]
    file copy [file join $root spice hinge_e.spice] [file join $folder spice]
    set standins [string map $edit [filled pa_cells.spice [list @GSW@ $gsw @MID@ $mid @VG@ $vg]]]

    # name the files as a run folder does, because the deck reads its own netlist
    write_text [file join $folder cells.spice] $standins
    bench_deck pa.sp [file join $folder run.sp] ".include cells.spice\n"
    return [measures [ngspice_run $folder run.sp]]
}

# Compare with the sampled waveforms
proc expect_pa {values} {
    set from 55.8333e-9
    lassign [extremes vg_wave $from 60e-9] vg_low vg_high
    set gsw_peak [lindex [extremes gsw_wave 2.3e-6 2.6e-6] 1]
    set idle_vdd [expr {1e6 * (1.2 / 4.8e3 + 2e-3 * [average gsw_wave 2.3e-6 2.6e-6])}]
    puts [format "    VG ripple %.3f mV, gsw peak %.5f V, VDD idle %.2f uA" \
        [expr {1e3 * ($vg_high - $vg_low)}] $gsw_peak $idle_vdd]
    expect_near $values vg_ripple_mv [expr {1e3 * ($vg_high - $vg_low)}] 0.2
    expect_near $values mid_peak_v [lindex [extremes mid_wave $from 60e-9] 1] 2e-4
    expect_near $values gsw_idle_v $gsw_peak 1e-4
    expect_near $values idle_vdd_ua $idle_vdd 0.5
    expect_near $values idle_vddd_ua [expr {1e6 * 1.2 / 2.4e3}] 0.5
    expect_near $values vg_v 1.9 1e-4
}

set ripple_falling "0.03*(1+2*(100e-9-time)/100e-9)*sin($omega*time)*u(1e-6-time)"
set ripple_rising "0.03*(0.2+0.8*time/100e-9)*sin($omega*time)*u(1e-6-time)"
set mid_falling "1.3+0.2*(1+2*(100e-9-time)/100e-9)*sin($omega*time+1)*u(1e-6-time)"
set mid_rising "1.3+0.2*(0.2+0.8*time/100e-9)*sin($omega*time+1)*u(1e-6-time)"

case "pa inline figures with every peak early in its window" {
    set values [run_pa pa_early "0.04+0.005*sin(6.28318530718e7*time)-0.004*time/1e-6" \
        $mid_falling "1.9+$ripple_falling"]
    expect_pa $values
}

case "pa inline figures with every peak late in its window" {
    set values [run_pa pa_late "0.02+0.005*sin(6.28318530718e7*time)+0.004*time/1e-6" \
        $mid_rising "1.9+$ripple_rising"]
    expect_pa $values
}

case "pa prints no mid_peak_v when the cascode has no mid node" {
    set values [run_pa pa_no_mid "0.03" $mid_rising "1.9+$ripple_rising" {"bmid mid" "bmid spare"}]
    expect_near $values idle_vdd_ua [expr {1e6 * (1.2 / 4.8e3 + 2e-3 * 0.03)}] 0.5
    expect_absent $values mid_peak_v
}
