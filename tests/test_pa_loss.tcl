# Known-answer tests of the loss audit

set post [file join $root benches pa_post.tcl]
set probes [file join $root benches pa_probes.tcl]
source [file join $root benches netlist.tcl]
set pi [expr {acos(-1)}]
set omega [expr {2 * $pi * 2.4e9}]

# Coil driven by a known voltage
# The coil's resistors are named by the same procedures that the deck uses, so a
# wrong vector name stops ngspice. The answer comes from the model's own element values.
proc coil_loss {name inductance vdc v1} {
    global root cases omega
    set folder [scratch $name]
    file copy [file join $root spice coil.spice] [file join $folder cells.spice]
    write_text [file join $folder run.sp] "coil netlist\n.include cells.spice\nxcoil a 0 coil l=$inductance\n"
    set netlist [read_netlist $folder]
    set coil [lindex [cell_instances $netlist coil] 0 0]
    set vectors [lmap resistor [inner_resistors $netlist $coil] {power_vector $resistor}]
    if {[llength $vectors] != 2} {error "coil model has [llength $vectors] resistors, 2 expected"}
    fill_case coil_loss.sp [file join $folder coil_loss.sp] [list @COIL@ [file join $folder cells.spice] \
        @L@ $inductance @VDC@ $vdc @V1@ $v1 @SAVES@ [join $vectors] @SUM@ [join $vectors " + "]]
    set values [figures [ngspice_run $folder coil_loss.sp]]
    if {![dict exists $values loss_w]} {error "ngspice printed no loss_w"}
    return [dict get $values loss_w]
}

proc expected_coil_loss {inductance vdc v1} {
    global omega
    set reactance [expr {$omega * $inductance}]
    set r1 [expr {0.0334074069 * $reactance}]
    set r2 [expr {15.0334445 * $reactance}]
    set conductance [expr {$r1 / ($r1 ** 2 + $reactance ** 2) + 1.0 / $r2}]
    return [expr {$vdc ** 2 * 30 / $reactance + 0.5 * $v1 ** 2 * $conductance}]
}

foreach {inductance vdc v1} {2e-9 0.1 1.0 4.7e-9 0.0 0.5 1e-9 0.05 0.0} {
    case "coil of $inductance H loses its known power at $vdc V DC and $v1 V at 2.4 GHz" {
        set loss [coil_loss coil_$inductance $inductance $vdc $v1]
        set expected [expected_coil_loss $inductance $vdc $v1]
        puts [format "    %.6g W, expected %.6g W" $loss $expected]
        if {abs($loss - $expected) > 0.002 * $expected} {
            error [format "loss %.6g W, expected %.6g W" $loss $expected]
        }
    }
}

# Synthetic run of the stand-in amplifier
# Each device is a resistor with a known current, each coil resistor a known
# power. Before the last window every value differs, so a wrong window moves
# the figures.
set audit {
    points 200 periods 22 first_window 12
    r_m1 100.0 r_m2 200.0 r_before 50.0
    mid_dc 0.6 mid_swing 0.5 mid_phase 0.7
    coil_powers {
        @r.xdut.xdrv.xlg.r1[p] 1e-4 @r.xdut.xdrv.xlg.r2[p] 5e-5
        @r.xdut.xload.xlch.r1[p] 2e-3 @r.xdut.xload.xlch.r2[p] 5e-4
        @r.xdut.xload.xlm.r1[p] 1e-3 @r.xdut.xload.xlm.r2[p] 2.5e-4
        @r.xdut.xload.xlt.r1[p] 4e-4 @r.xdut.xload.xlt.r2[p] 1e-4
    }
}

proc gate_level {phase} {
    if {$phase < 0.4} {return 0.0}
    if {$phase < 0.5} {return [expr {1.2 * ($phase - 0.4) / 0.1}]}
    if {$phase < 0.85} {return 1.2}
    if {$phase < 0.95} {return [expr {1.2 * (0.95 - $phase) / 0.1}]}
    return 0.0
}

proc write_audit_wave {path {drop ""}} {
    global audit omega
    dict with audit {}
    set period [expr {1 / 2.4e9}]
    set names [list time v(rfsource) v(rfout) v(xdut.d) v(xdut.gsw) v(vdd) i(vvdd) v(vddd) i(vvddd) \
        v(vddio) i(vvddio) v(vref) i(vvref) {*}[dict keys $coil_powers] \
        {@n.xdut.xcas.xm1.nsg13_lv_nmos[ids]} {@n.xdut.xcas.xm2.nsg13_hv_nmos[ids]} xdut.xcas.mid xdut.d]
    set keep [lsearch -all -not -exact $names $drop]
    set lines [list [join [lmap index $keep {lindex $names $index}] "  "]]
    for {set n 0} {$n <= $points * $periods} {incr n} {
        set t [expr {$n * $period / $points}]
        set late [expr {$n / $points >= $first_window}]
        set scale [expr {$late ? 1.0 : 2.0}]
        set drain [expr {2.0 + 2.0 * sin($omega * $t)}]
        set mid [expr {$mid_dc + $mid_swing * sin($omega * $t + $mid_phase)}]
        set r1 [expr {$late ? $r_m1 : $r_before}]
        set r2 [expr {$late ? $r_m2 : $r_before}]
        set row [list $t [expr {0.6325 * sin($omega * $t)}] [expr {0.8 * $scale * sin($omega * $t)}] $drain \
            [gate_level [expr {double($n % $points) / $points}]] 1.2 [expr {-0.025 * $scale}] 1.2 -0.005 \
            3.3 -1e-4 3.3 -1e-5]
        foreach power [dict values $coil_powers] {
            lappend row [expr {$scale * $power * (1 + 0.5 * sin($omega * $t))}]
        }
        lappend row [expr {$mid / $r1}] [expr {($drain - $mid) / $r2}] $mid $drain
        lappend lines [join [lmap index $keep {format %.10e [lindex $row $index]}] "  "]
    }
    write_text $path [join $lines \n]\n
}

proc expected_audit {} {
    global audit
    dict with audit {}
    foreach {figure path} {loss_choke_mw xlch loss_match_mw xlm loss_trap_mw xlt} {
        set $figure [expr {1e3 * ([dict get $coil_powers @r.xdut.xload.$path.r1\[p\]] + [dict get $coil_powers @r.xdut.xload.$path.r2\[p\]])}]
    }
    set input [expr {1e3 * ([dict get $coil_powers @r.xdut.xdrv.xlg.r1\[p\]] + [dict get $coil_powers @r.xdut.xdrv.xlg.r2\[p\]])}]
    set choke $loss_choke_mw
    set match $loss_match_mw
    set trap $loss_trap_mw
    set stage [expr {30.0 - $choke - $match - $trap - 6.4}]
    set m1 [expr {1e3 * ($mid_dc ** 2 + $mid_swing ** 2 / 2) / $r_m1}]
    set across [expr {(2.0 - $mid_dc) ** 2 + 0.5 * (4.0 + $mid_swing ** 2 - 4.0 * $mid_swing * cos($mid_phase))}]
    set m2 [expr {1e3 * $across / $r_m2}]
    return [dict create loss_choke_mw $choke loss_match_mw $match loss_trap_mw $trap loss_input_mw $input \
        pload_mw 6.4 loss_stage_mw $stage loss_m1_mw $m1 loss_m2_mw $m2 \
        loss_residue_mw [expr {$stage - $m1 - $m2}] drain_eff_pct [expr {100 * 6.4 / 30.0}]]
}

# Run folder of the stand-in amplifier
proc audit_folder {name} {
    global cases
    set folder [scratch $name]
    file copy [file join $cases loss_top.sp] [file join $folder run.sp]
    file copy [file join $cases loss_cells.spice] [file join $folder cells.spice]
    ngspice_run $folder run.sp
    write_audit_wave [file join $folder pa_wave.txt]
    return $folder
}

set audit_run [audit_folder audit]

case "loss of each coil, M1, M2 and the stage's balance" {
    set result [run tclsh $post $audit_run]
    expect_success $result
    set values [figures $result]
    dict for {name expected} [expected_audit] {
        puts [format "    %s = %s, expected %.6g" $name [dict get $values $name] $expected]
        expect_near $values $name $expected 1e-3
    }
    expect_line $result {^pa_post: loss_input_mw from xdut\.xdrv\.xlg$}
    expect_line $result {loss_m1_mw from 1 lv and loss_m2_mw from 1 hv devices of pa_cascode}
}

# Swap M1's drain and source, and give its current as a magnitude, as PSP does
proc swapped_audit_folder {name} {
    global cases
    set folder [scratch $name]
    file copy [file join $cases loss_top.sp] [file join $folder run.sp]
    set cells [read_text [file join $cases loss_cells.spice]]
    set cells [string map {"xm1 mid g vss vss" "xm1 vss g mid vss"} $cells]
    if {[string first "xm1 vss g mid vss" $cells] < 0} {error "loss_cells.spice has no xm1 to swap"}
    write_text [file join $folder cells.spice] $cells
    ngspice_run $folder run.sp
    write_audit_wave [file join $folder pa_wave.txt]
    set lines [split [string trim [read_text [file join $folder pa_wave.txt]]] \n]
    set column [lsearch -exact [lindex $lines 0] {@n.xdut.xcas.xm1.nsg13_lv_nmos[ids]}]
    set rows [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lset line $column [format %.10e [expr {abs([lindex $line $column])}]]
        lappend rows [join $line "  "]
    }
    write_text [file join $folder pa_wave.txt] [join $rows \n]\n
    return $folder
}

case "a switch drawn with drain and source swapped loses the same power" {
    set result [run tclsh $post [swapped_audit_folder audit_swapped]]
    expect_success $result
    set values [figures $result]
    set expected [expected_audit]
    foreach name {loss_m1_mw loss_m2_mw loss_residue_mw} {
        puts [format "    %s = %s, expected %.6g" $name [dict get $values $name] [dict get $expected $name]]
        expect_near $values $name [dict get $expected $name] 1e-3
    }
}

case "probe lists name every device terminal, coil resistor and stage current" {
    set folder [scratch probes]
    foreach file {run.sp cells.spice} {file copy [file join $audit_run $file] $folder}
    set result [run tclsh $probes $folder]
    expect_success $result
    expect_line $result {^pa_probes: 2 devices on 4 nets, 4 coils and 2 stage devices$}
    set text [read_text [file join $folder pa_probes.cir]]
    set expected_nets "set stress_nets = ( gsw vg xdut.d xdut.xcas.mid )"
    if {[string first $expected_nets $text] < 0} {error "stress nets differ: $text"}
    foreach vector {
        @r.xdut.xdrv.xlg.r1[p] @r.xdut.xload.xlch.r2[p] @r.xdut.xload.xlt.r1[p]
        @n.xdut.xcas.xm1.nsg13_lv_nmos[ids] @n.xdut.xcas.xm2.nsg13_hv_nmos[ids]
    } {
        if {[string first " $vector " $text] < 0} {error "$vector is not probed: $text"}
    }
}

# Faulty inputs
proc audit_copy {name} {
    global audit_run
    set folder [scratch $name]
    foreach path [glob -directory $audit_run *] {file copy $path $folder}
    return $folder
}

case "a wave of more than 255 columns is read" {
    set folder [audit_copy audit_wide]
    set lines [split [string trim [read_text [file join $folder pa_wave.txt]]] \n]
    set extra [lmap index [lsearch -all [lrepeat 300 x] x] {format v(xdut.xcas.n%d) $index}]
    set rows [list "[lindex $lines 0]  [join $extra {  }]"]
    foreach line [lrange $lines 1 end] {
        lappend rows "$line  [join [lrepeat 300 0.0] {  }]"
    }
    write_text [file join $folder pa_wave.txt] [join $rows \n]\n
    set result [run tclsh $post $folder]
    expect_success $result
    expect_near [figures $result] loss_m1_mw [dict get [expected_audit] loss_m1_mw] 1e-3
}

case "a wave without a stage current fails" {
    set folder [audit_copy no_current]
    write_audit_wave [file join $folder pa_wave.txt] {@n.xdut.xcas.xm2.nsg13_hv_nmos[ids]}
    expect_failure [run tclsh $post $folder] {no column @n\.xdut\.xcas\.xm2\.nsg13_hv_nmos\[ids\]}
}

case "a wave without a coil resistor fails" {
    set folder [audit_copy no_coil_power]
    write_audit_wave [file join $folder pa_wave.txt] {@r.xdut.xload.xlm.r2[p]}
    expect_failure [run tclsh $post $folder] {no column @r\.xdut\.xload\.xlm\.r2\[p\]}
}

case "a wave without the source fails" {
    set folder [audit_copy no_source]
    write_audit_wave [file join $folder pa_wave.txt] v(rfsource)
    expect_failure [run tclsh $post $folder] {no column v\(rfsource\)}
}

case "a coil without resistors fails" {
    set folder [audit_copy bare_coil]
    set path [file join $folder cells.spice]
    write_text $path [regsub -all {(?n)^r[12] .*$} [read_text $path] {}]
    expect_failure [run tclsh $post $folder] {coil xdut\.\S+ holds no resistor}
    set result [run tclsh $probes $folder]
    if {[dict get $result status] == 0} {error "pa_probes exited 0 on a coil without resistors"}
    expect_line $result {^Error: pa_probes: coil .* holds no resistor}
    if {[file exists [file join $folder pa_probes.cir]]} {error "pa_probes left a probe list behind"}
}

case "a netlist without pa_load fails" {
    set folder [audit_copy no_load]
    set path [file join $folder cells.spice]
    write_text $path [string map {"xload d rfout vdd vss pa_load" "xload d rfout vdd vss load_network" \
        ".subckt pa_load" ".subckt load_network"} [read_text $path]]
    expect_failure [run tclsh $post $folder] {no pa_load}
}

case "two coils of one name fail" {
    set folder [audit_copy twin_coils]
    set path [file join $folder cells.spice]
    write_text $path [string map {"xlg rfin lgret coil l=8n" "xlm rfin lgret coil l=8n"} [read_text $path]]
    set wave [file join $folder pa_wave.txt]
    write_text $wave [string map {xdut.xdrv.xlg xdut.xdrv.xlm} [read_text $wave]]
    expect_failure [run tclsh $post $folder] {two coils give loss_match_mw}
}

case "a subcircuit without .ends stops pa_probes" {
    set folder [scratch open_subckt]
    file copy [file join $audit_run run.sp] $folder
    write_text [file join $folder cells.spice] [string map {".ends pa_load" ""} [read_text [file join $audit_run cells.spice]]]
    set result [run tclsh $probes $folder]
    if {[dict get $result status] == 0} {error "pa_probes exited 0 on an open subcircuit"}
    expect_line $result {^Error: pa_probes: subcircuit .* has no .ends}
}
