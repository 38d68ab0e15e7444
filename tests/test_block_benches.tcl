# Known-answer tests of the block benches

set omega [expr {2 * acos(-1) * 2.4e9}]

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

# Run a bench on stand-ins and keep a failed run too
proc try_bench {name bench standins} {
    set folder [scratch $name]
    set deck [file rootname $bench]_test.sp
    bench_deck $bench [file join $folder $deck] $standins
    set here [pwd]
    cd $folder
    set result [run ngspice -b -n $deck]
    cd $here
    return $result
}

# Fail on a figure that must not be printed
proc expect_absent {values names} {
    foreach name $names {
        if {[dict exists $values $name]} {error "$name = [dict get $values $name] was printed"}
    }
}

# An ngspice run that stops must print no figure
proc expect_stop {result pattern} {
    expect_failure $result $pattern
    puts "    ngspice stopped: [lindex [split [dict get $result errors] \n] 0]"
}

# Cascode with set device resistances
proc cascode_standin {m2 m1 capacitance {inductance 0} {edit {}}} {
    global cases
    set text [read_text [file join $cases cascode_ron_cells.spice]]
    set text [string map [list @M2@ $m2 @M1@ $m1 @CD@ $capacitance @LD@ $inductance] $text]
    return [string map $edit $text]
}

proc run_cascode {name args} {
    set result [try_bench $name pa_cascode_ron.sp [cascode_standin {*}$args]]
    expect_success $result
    set values [figures $result]
    puts "    [join [lmap {key value} $values {format "%s %.6g" $key $value}] {, }]"
    return $values
}

# Series capacitor and inductor, seen as one capacitor at 2.4 GHz
proc apparent_ff {capacitance inductance} {
    global omega
    return [expr {1e15 * $capacitance / (1 - $omega ** 2 * $inductance * $capacitance)}]
}

# Add the 1 Mohm leak in parallel
proc leaky {resistance} {
    return [expr {$resistance * 1e6 / ($resistance + 1e6)}]
}

case "pa_cascode_ron figures with M2 at 3 ohm and M1 at 1 ohm" {
    set values [run_cascode cascode_m2_high 3 1 400f]
    expect_near $values m2_ron_ohm [leaky 3] 1e-3
    expect_near $values m1_ron_ohm [leaky 1] 1e-3
    expect_near $values pair_ron_ohm [expr {[leaky 3] + [leaky 1]}] 1e-3
    expect_near $values d_cap_ff 400 0.5
}

case "pa_cascode_ron figures with M2 at 1 ohm and M1 at 3 ohm" {
    set values [run_cascode cascode_m1_high 1 3 400f]
    expect_near $values m2_ron_ohm [leaky 1] 1e-3
    expect_near $values m1_ron_ohm [leaky 3] 1e-3
    expect_near $values pair_ron_ohm [expr {[leaky 3] + [leaky 1]}] 1e-3
    expect_near $values d_cap_ff 400 0.5
}

# The series 6.6 nH resonates with 400 fF at 3.1 GHz, so a run at another
# frequency gives another figure.
case "pa_cascode_ron takes d_cap_ff at 2.4 GHz" {
    set inductance 6.6e-9
    set expected [apparent_ff 400e-15 $inductance]
    puts [format "    expected %.2f fF, against %.2f fF at 1.2 GHz" $expected \
        [expr {1e15 * 400e-15 / (1 - ($omega / 2) ** 2 * $inductance * 400e-15)}]]
    set values [run_cascode cascode_resonant 3 1 400f $inductance]
    expect_near $values d_cap_ff $expected 0.5
}

case "pa_cascode_ron prints no device figure without a mid node" {
    set result [try_bench cascode_no_mid pa_cascode_ron.sp [cascode_standin 3 1 400f 0 {mid spare}]]
    set values [figures $result]
    expect_absent $values {m2_ron_ohm m1_ron_ohm}
    if {![regexp -- {xon\.mid} [dict get $result errors]]} {
        error "no message names xon.mid: [dict get $result errors]"
    }
    puts "    printed only [dict keys $values]"
}

case "pa_cascode_ron stops on a pa_cascode without a VG port" {
    set edit {".subckt pa_cascode d g vg vss" ".subckt pa_cascode d g vss"}
    set result [try_bench cascode_no_vg pa_cascode_ron.sp [cascode_standin 3 1 400f 0 $edit]]
    expect_stop $result {too many parameters.*pa_cascode}
}

case "pa_cascode_ron stops without a pa_cascode cell" {
    set edit {".subckt pa_cascode " ".subckt pa_cascode_spare "}
    set result [try_bench cascode_missing pa_cascode_ron.sp [cascode_standin 3 1 400f 0 $edit]]
    expect_stop $result {unknown subckt.*pa_cascode}
}

# Bias with VG in 0.1 V code steps
proc bias_standin {{edit {}}} {
    global cases
    return [string map $edit [read_text [file join $cases bias_code_cells.spice]]]
}

case "pa_bias_vg figures at code 15 and code 8" {
    set result [try_bench bias_codes pa_bias_vg.sp [bias_standin]]
    expect_success $result
    set values [figures $result]
    puts "    [join [lmap {key value} $values {format "%s %.6g" $key $value}] {, }]"
    expect_near $values vg_v 1.5 1e-4
    expect_near $values vg_code8_v 0.8 1e-4
}

case "pa_bias_vg prints nothing when VG is left undriven" {
    set result [try_bench bias_undriven pa_bias_vg.sp [bias_standin {"bvg vg vss" "bvg spare vss"}]]
    expect_success $result
    expect_absent [figures $result] {vg_v vg_code8_v}
    if {![regexp -- {vector vg is not available} [dict get $result errors]]} {
        error "no message names vg: [dict get $result errors]"
    }
    puts "    printed no figure"
}

case "pa_bias_vg stops on a pa_bias without an EN port" {
    set result [try_bench bias_no_en pa_bias_vg.sp [bias_standin {" iref vg en pc3" " iref vg pc3"}]]
    expect_stop $result {too many parameters.*pa_bias}
}

case "pa_bias_vg stops without a pa_bias cell" {
    set result [try_bench bias_missing pa_bias_vg.sp [bias_standin {".subckt pa_bias " ".subckt pa_bias_spare "}]]
    expect_stop $result {unknown subckt.*pa_bias}
}

# Driver with a set GSW pulse: on for the width plus half of each edge
proc ontime_standin {rise fall width {edit {}}} {
    global cases
    set text [read_text [file join $cases ontime_cells.spice]]
    set text [string map [list @RISE@ $rise @FALL@ $fall @WIDTH@ $width] $text]
    return [string map $edit $text]
}

proc expected_ontime {rise fall width} {
    return [expr {100.0 * ($width + $rise / 2.0 + $fall / 2.0) * 2.4e9}]
}

proc run_ontime {name rise fall width} {
    set result [try_bench $name pa_driver_ontime.sp [ontime_standin ${rise} ${fall} ${width}]]
    expect_success $result
    set values [figures $result]
    puts [format "    on_time_pct %s against %.3f" [dict get $values on_time_pct] [expected_ontime $rise $fall $width]]
    return $values
}

case "pa_driver_ontime of a short pulse with equal edges" {
    set values [run_ontime ontime_short 20e-12 20e-12 125e-12]
    expect_near $values on_time_pct [expected_ontime 20e-12 20e-12 125e-12] 0.1
    expect_near $values gsw_edges 20 0
}

# The slow falling edge makes the on-time differ from the off-time of the same pulse
# by far more than the tolerance, so a measure of the wrong side or edge fails.
case "pa_driver_ontime of a long pulse with a slow falling edge" {
    set values [run_ontime ontime_slow_fall 20e-12 100e-12 200e-12]
    expect_near $values on_time_pct [expected_ontime 20e-12 100e-12 200e-12] 0.1
}

case "pa_driver_ontime prints nothing when GSW is left undriven" {
    set result [try_bench ontime_undriven pa_driver_ontime.sp [ontime_standin 20p 20p 125p {"vgsw gsw" "vgsw spare"}]]
    expect_success $result
    expect_absent [figures $result] {on_time_pct gsw_edges}
    expect_line $result {GSW crossed VDDD/2 0 times up and 0 times down}
    puts "    printed no figure"
}

case "pa_driver_ontime prints nothing when GSW never falls" {
    set result [try_bench ontime_stuck pa_driver_ontime.sp [ontime_standin 20p 20p 125p {"pulse(0 1.2" "pulse(1.0 1.2"}]]
    expect_success $result
    expect_absent [figures $result] {on_time_pct gsw_edges}
    puts "    printed no figure"
}

case "pa_driver_ontime stops on a pa_driver without a GSW port" {
    set edit {".subckt pa_driver rfin gsw en" ".subckt pa_driver rfin en"}
    set result [try_bench ontime_no_port pa_driver_ontime.sp [ontime_standin 20p 20p 125p $edit]]
    expect_stop $result {too many parameters.*pa_driver}
}
