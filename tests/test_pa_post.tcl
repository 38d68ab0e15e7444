# Known-answer tests of the pa figures

set post [file join $root benches pa_post.tcl]
set f0 2.4e9
set period [expr {1.0 / $f0}]
set pi [expr {acos(-1)}]

# Synthetic pa run
# The last window starts at period 15. Amplitudes, supply current and the
# turn-on edge differ before it, so a figure taken from the wrong window moves.
# Period 20 turns the switch on early, which sets the worst turn-on. The gate
# falls where the drain is low, so counting falling edges gives another answer.
set wave {
    points 200 periods 25 first_window 15 late_period 20
    fundamental 0.8 fundamental_before 0.78 second 0.02 third 0.012
    rise 0.403 rise_late 0.353 rise_before 0.253 fall 0.85 edge 0.1
    drain_swing 2.0 drain_swing_before 2.5
    vdd 1.2 vdd_ripple 0.1 ivdd -0.02 ivdd_ripple -0.01
    vddd 1.1 ivddd -0.008 ivddd_before -0.012
    vddio 3.3 ivddio -1e-4 vref 0.8 ivref -1.25e-5
    drive 0.7 drive_before 0.9 coil_r1 0.004 coil_r1_ripple 0.003 coil_r1_before 0.009
    coil_r2 0.001 coil_r2_ripple 0.0005 vg_measured 1.8004
}

proc gate_level {phase rise fall edge high} {
    if {$phase < $rise} {return 0.0}
    if {$phase < $rise + $edge} {return [expr {$high * ($phase - $rise) / $edge}]}
    if {$phase < $fall} {return $high}
    if {$phase < $fall + $edge} {return [expr {$high * (1.0 - ($phase - $fall) / $edge)}]}
    return 0.0
}

proc write_wave {path {drop ""} {carrier ""}} {
    global wave f0 pi
    dict with wave {}
    if {$carrier eq ""} {set carrier $f0}
    set period [expr {1.0 / $carrier}]
    set omega [expr {2 * $pi * $carrier}]
    set names {v(xdut.gsw) time v(vddio) i(vvdd) v(rfout) v(vdd) v(xdut.mid) i(vvddd)
        v(xdut.d) v(vddd) i(vvddio) v(vref) i(vvref) v(rfsource) @r.xload.xlch.r1[p] @r.xload.xlch.r2[p]
        v(xdut.vg)}
    set keep [lsearch -all -not -exact $names $drop]
    set lines [list [join [lmap index $keep {lindex $names $index}] "  "]]
    set count [expr {$points * $periods}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n * $period / $points}]
        set cycle [expr {$n / $points}]
        set phase [expr {double($n % $points) / $points}]
        set late [expr {$cycle >= $first_window}]
        set a1 [expr {$late ? $fundamental : $fundamental_before}]
        set rfout [expr {$a1 * sin($omega * $t) + $second * cos(2 * $omega * $t + 0.3)
            + $third * sin(3 * $omega * $t - 0.7) + 0.05}]
        set swing [expr {$late ? $drain_swing : $drain_swing_before}]
        set drain [expr {2.0 + $swing * sin($omega * $t)}]
        set edge_at [expr {$cycle == $late_period ? $rise_late : ($late ? $rise : $rise_before)}]
        set gate [gate_level $phase $edge_at $fall $edge 1.2]
        set supply [expr {$vdd + $vdd_ripple * sin($omega * $t)}]
        set isupply [expr {$ivdd + $ivdd_ripple * sin($omega * $t)}]
        set idriver [expr {$late ? $ivddd : $ivddd_before}]
        set source [expr {($late ? $drive : $drive_before) * sin($omega * $t)}]
        set coil1 [expr {$late ? $coil_r1 + $coil_r1_ripple * sin($omega * $t) : $coil_r1_before}]
        set coil2 [expr {$coil_r2 + $coil_r2_ripple * cos(2 * $omega * $t)}]
        set row [list $gate $t $vddio $isupply $rfout $supply 0.9 $idriver $drain $vddd $ivddio $vref $ivref \
            $source $coil1 $coil2 $vg_measured]
        lappend lines [join [lmap index $keep {format %.10e [lindex $row $index]}] "  "]
    }
    write_text $path [join $lines \n]\n
}

# Expected figures, from the formulas
proc expected_wave {} {
    global wave pi
    dict with wave {}
    set pout_mw [expr {1e3 * $fundamental ** 2 / 100.0}]
    set rail_vdd [expr {-1e3 * ($vdd * $ivdd + 0.5 * $vdd_ripple * $ivdd_ripple)}]
    set rail_vddd [expr {-1e3 * $vddd * $ivddd}]
    set rail_bias [expr {-1e3 * ($vddio * $ivddio + $vref * $ivref)}]
    set psupply [expr {$rail_vdd + $rail_vddd + $rail_bias}]
    set peak [expr {2.0 + $drain_swing}]
    set crossing [expr {$rise_late + 0.5 * $edge}]
    set pin_mw [expr {1e3 * $drive ** 2 / 400.0}]
    set pload [expr {1e3 * ($fundamental ** 2 / 2 + $second ** 2 / 2 + $third ** 2 / 2 + 0.05 ** 2) / 50.0}]
    set choke [expr {1e3 * ($coil_r1 + $coil_r2)}]
    return [dict create \
        pout_dbm [expr {10 * log10($pout_mw)}] \
        pout_change_db [expr {20 * log10($fundamental / $fundamental_before)}] \
        h2_dbc [expr {20 * log10($second / $fundamental)}] \
        h3_dbc [expr {20 * log10($third / $fundamental)}] \
        psupply_mw $psupply pdriver_mw $rail_vddd pbias_mw $rail_bias \
        pae_pct [expr {100 * ($pout_mw - $pin_mw) / $psupply}] \
        pin_mw $pin_mw drain_eff_pct [expr {100 * $pout_mw / $rail_vdd}] \
        loss_choke_mw $choke pload_mw $pload loss_stage_mw [expr {$rail_vdd - $choke - $pload}] \
        vdpeak_v $peak \
        on_time_pct [expr {100 * (9 * ($fall - $rise) + ($fall - $rise_late)) / 10.0}] \
        vturnon_pct [expr {100 * (2.0 + $drain_swing * sin(2 * $pi * $crossing)) / $peak}]]
}

set tolerances {
    pout_dbm 0.001 pout_change_db 0.001 h2_dbc 0.01 h3_dbc 0.01
    psupply_mw 0.001 pdriver_mw 0.0005 pbias_mw 0.0001 pae_pct 0.002
    vdpeak_v 0.0005 vturnon_pct 0.02 on_time_pct 0.3 pin_mw 0.0005 drain_eff_pct 0.002
    loss_choke_mw 0.001 pload_mw 0.001 loss_stage_mw 0.002
}

# Stress runs
# Case one puts the worst lv device first in the netlist and in the first
# file, case two puts it last in both, and the hv peaks go the other way.
proc stress_folder {name gate_first gate_last first_mode second_mode {keep_partial 0}} {
    set folder [scratch $name]
    fill_case stress_top.sp [file join $folder run.sp] [list \
        @GATE_FIRST@ $gate_first @GATE_LAST@ $gate_last \
        @FIRST_MODE@ $first_mode @SECOND_MODE@ $second_mode]
    file copy [file join $::cases stress_cells.spice] [file join $folder cells.spice]
    ngspice_run $folder run.sp
    if {!$keep_partial} {file delete [file join $folder partial.raw]}
    write_wave [file join $folder pa_wave.txt]
    return $folder
}

proc expect_stress {result expectations} {
    set values [figures $result]
    foreach {name peak device file} $expectations {
        expect_near $values $name $peak 1e-6
        expect_line $result "^pa_post: $name peak from [string map {. \\.} $device] in $file at"
    }
    expect_near $values stress_files 2 0
    expect_near $values stress_devices_lv 3 0
    expect_near $values stress_devices_hv 2 0
}

set good [stress_folder stress_first 1.45 2.2 full standby]

case "known sines give pout, harmonics, supplies, PAE and turn-on" {
    set result [run tclsh $post $good]
    expect_success $result
    set values [figures $result]
    dict for {name expected} [expected_wave] {
        expect_near $values $name $expected [dict get $tolerances $name]
    }
    expect_line $result {^pa_post: loss_choke_mw from xload\.xlch$}
    expect_line $result {pa_cascode holds no kit device}
    foreach name {loss_m1_mw loss_m2_mw loss_residue_mw} {
        if {[dict exists $values $name]} {error "$name was printed without a pa_cascode"}
    }
}

case "worst turn-on in the first and in the last period of the window" {
    set saved $wave
    try {
        foreach late_period {15 24} {
            set folder [scratch turn_on_$late_period]
            foreach path [glob -directory $good *] {file copy $path $folder}
            dict set wave late_period $late_period
            write_wave [file join $folder pa_wave.txt]
            set result [run tclsh $post $folder]
            expect_success $result
            expect_near [figures $result] vturnon_pct [dict get [expected_wave] vturnon_pct] 0.02
            set when [expr {($late_period + [dict get $wave rise_late] + 0.05) * $period * 1e9}]
            expect_line $result [format {the worst at %.4f ns} $when]
        }
    } finally {
        set wave $saved
    }
}

case "options move pout and PAE" {
    set result [run tclsh $post $good --rload 25 --pin-mw 2]
    expect_success $result
    set values [figures $result]
    set pout_mw [expr {1e3 * 0.8 ** 2 / 50.0}]
    expect_near $values pout_dbm [expr {10 * log10($pout_mw)}] 0.001
    expect_near $values pae_pct [expr {100 * ($pout_mw - 2.0) / [dict get [expected_wave] psupply_mw]}] 0.002
}

case "stress peaks with the worst device first" {
    set result [run tclsh $post $good]
    expect_success $result
    expect_stress $result {
        vgs_lv_v 1.45 xa stress_full.raw
        vgd_lv_v 1.15 xa stress_full.raw
        vgs_hv_v 3.3 xdut.xm4 stress_standby.raw
        vgd_hv_v 3.1 xdut.xm3 stress_standby.raw
    }
}

case "stress peaks with the worst device last" {
    set folder [stress_folder stress_last 1.05 2.9 standby full]
    set result [run tclsh $post $folder]
    expect_success $result
    expect_stress $result {
        vgs_lv_v 1.45 xdut.xdrv.xm1 stress_standby.raw
        vgd_lv_v 1.45 xdut.xdrv.xm2 stress_standby.raw
        vgs_hv_v 3.3 xdut.xm4 stress_full.raw
        vgd_hv_v 3.1 xdut.xm3 stress_full.raw
    }
}

case "stress is the same with drain and source named the other way" {
    set folder [scratch swapped_diffusions]
    foreach path [glob -directory $good *] {file copy $path $folder}
    set path [file join $folder cells.spice]
    write_text $path [string map {
        "xm1 out half vss vss" "xm1 vss half out vss"
        "xm3 drain vg sw vss" "xm3 sw vg drain vss"
        "xm4 vg vss vio vio" "xm4 vio vss vg vio"
    } [read_text $path]]
    if {[read_text $path] eq [read_text [file join $good cells.spice]]} {error "the devices were not rewritten"}
    set result [run tclsh $post $folder]
    expect_success $result
    expect_stress $result {
        vgs_lv_v 1.45 xa stress_full.raw
        vgd_lv_v 1.15 xa stress_full.raw
        vgs_hv_v 3.3 xdut.xm4 stress_standby.raw
        vgd_hv_v 3.1 xdut.xm3 stress_standby.raw
    }
}

case "SIGNOFF_DIR stands in for the folder argument" {
    set env(SIGNOFF_DIR) $good
    try {
        set result [run tclsh $post]
    } finally {
        unset env(SIGNOFF_DIR)
    }
    expect_success $result
    expect_near [figures $result] vgd_hv_v 3.1 1e-6
    expect_failure [run tclsh $post] {usage}
}

# Faulty inputs
proc broken_copy {name} {
    global good
    set folder [scratch $name]
    foreach path [glob -directory $good *] {file copy $path $folder}
    return $folder
}

case "a wave file without the gate column fails" {
    set folder [broken_copy no_gate]
    write_wave [file join $folder pa_wave.txt] v(xdut.gsw)
    expect_failure [run tclsh $post $folder] {no column v\(xdut\.gsw\)}
}

case "a garbled number in the wave file fails" {
    set folder [broken_copy garbled_wave]
    set path [file join $folder pa_wave.txt]
    set lines [split [read_text $path] \n]
    set row [lindex $lines 3200]
    lset lines 3200 [regsub {^(\S+\s+\S+\s+)\S+} $row {\11.2.5e-3}]
    write_text $path [join $lines \n]
    expect_failure [run tclsh $post $folder] {line 3201 is not}
}

case "an empty wave file fails" {
    set folder [broken_copy empty_wave]
    write_text [file join $folder pa_wave.txt] ""
    expect_failure [run tclsh $post $folder] {holds no data}
}

case "a missing wave file fails" {
    set folder [broken_copy missing_wave]
    file delete [file join $folder pa_wave.txt]
    expect_failure [run tclsh $post $folder] {pa_wave\.txt is missing}
}

case "a wave shorter than twenty periods fails" {
    set folder [broken_copy short_wave]
    set saved $wave
    try {
        dict set wave periods 18
        write_wave [file join $folder pa_wave.txt]
    } finally {
        set wave $saved
    }
    expect_failure [run tclsh $post $folder] {20 are needed}
}

case "a node missing from a raw file fails" {
    set folder [stress_folder partial 1.45 2.2 full standby 1]
    file rename -force [file join $folder partial.raw] [file join $folder stress_idle.raw]
    expect_failure [run tclsh $post $folder] {stress_idle\.raw lacks nodes: .*xdut\.xdrv\.half \(device xdut\.xdrv\.xm1\)}
}

case "a truncated raw file fails" {
    set folder [broken_copy truncated]
    set path [file join $folder stress_standby.raw]
    set channel [open $path r+]
    chan truncate $channel [expr {[file size $path] - 100}]
    close $channel
    expect_failure [run tclsh $post $folder] {stress_standby\.raw is truncated}
}

case "a run without stress files fails" {
    set folder [broken_copy no_stress]
    foreach path [glob -directory $folder stress_*.raw] {file delete $path}
    expect_failure [run tclsh $post $folder] {no stress_\*\.raw}
}

case "a device on a node that was not simulated fails" {
    set folder [broken_copy extra_device]
    set path [file join $folder cells.spice]
    write_text $path [string map {".ends stage" "xm5 spare vg vss vss sg13_hv_nmos w=1u l=0.45u\n.ends stage"} [read_text $path]]
    expect_failure [run tclsh $post $folder] {lacks nodes: xdut\.spare \(device xdut\.xm5\)}
}

# Carriers in the band
# The figures of the synthetic run do not depend on its carrier, so a run at the top of the
# band gives the same known answer. A run read at another carrier must fail on its drive,
# so the run at 2.4 GHz has 240 points a period and passes the sampling check at 2.4835 GHz.
proc carrier_folder {name carrier {points 200}} {
    global wave
    set folder [broken_copy $name]
    set saved $wave
    try {
        dict set wave points $points
        write_wave [file join $folder pa_wave.txt] "" $carrier
    } finally {
        set wave $saved
    }
    return $folder
}

case "a run at 2.4835 GHz read at its carrier gives the known figures" {
    set result [run tclsh $post [carrier_folder band_top 2.4835e9] --f0 2.4835e9]
    expect_success $result
    set values [figures $result]
    dict for {name expected} [expected_wave] {
        expect_near $values $name $expected [dict get $tolerances $name]
    }
    expect_line $result {^pa_post: the drive holds 100\.000 % of its mean square at 2\.4835e\+09 Hz$}
}

case "a run at 2.4 GHz read at 2.42 or 2.4835 GHz fails" {
    set folder [carrier_folder band_low 2.4e9 240]
    foreach carrier {2.42e9 2.4835e9} {
        set pattern "holds \[0-9.\]+ % of its mean square at f0 = [string map {. \\. + \\+} [format %.6g $carrier]] Hz"
        expect_failure [run tclsh $post $folder --f0 $carrier] $pattern
    }
}

case "a run at 2.4835 GHz read at the default carrier fails" {
    set folder [carrier_folder band_default 2.4835e9]
    expect_failure [run tclsh $post $folder] {holds [0-9.]+ % of its mean square at f0 = 2\.4e\+09 Hz}
}

case "an empty, a non-numeric or a missing --f0 fails" {
    foreach carrier {"" abc} {
        expect_failure [run tclsh $post $good --f0 $carrier] "--f0 needs a positive number, not '$carrier'"
    }
    expect_failure [run tclsh $post $good --f0] {usage}
}

# VG settling runs
# Both runs recover towards 1.8 V with 250 ns, the full one from 1 mV under it and the
# start one from 32 mV under it, so the settled value is 1.8 V and the measured window's
# 1.8004 V lies 0.4 mV from it.
proc write_vg {path offset {fast 0.0} {stop 60e-9} {ripple 0.0} {carrier 2.4e9}} {
    set lines [list "time  v(xdut.vg)"]
    set omega [expr {2 * acos(-1) * $carrier}]
    for {set n 0} {$n <= 12000} {incr n} {
        set t [expr {$n * $stop / 12000}]
        set v [expr {1.8 + $offset * exp(-$t / 250e-9) + $fast * exp(-$t / 16e-9) + $ripple * sin($omega * $t)}]
        lappend lines [format "%.12e  %.12e" $t $v]
    }
    write_text $path [join $lines \n]\n
}

proc settle_folder {name start_offset full_offset {fast 0.0}} {
    set folder [broken_copy $name]
    write_vg [file join $folder vg_start.txt] $start_offset $fast
    write_vg [file join $folder vg_full.txt] $full_offset $fast
    return $folder
}

case "VG settling gives the settled value and the distance from it" {
    set result [run tclsh $post [settle_folder settle -0.032 -0.001] --settle]
    expect_success $result
    set values [figures $result]
    expect_near $values vg_settled_v 1.8 1e-6
    expect_near $values vg_measured_v 1.8004 1e-6
    expect_near $values vg_distance_mv 0.4 1e-3
    expect_near $values vg_recovery_ns 250 0.01
}

# The ripple of 30 mV at 2.4835 GHz would move the settled value by several mV through
# windows that cut a period.
case "VG ripple at 2.4835 GHz leaves the settled value in place" {
    set folder [carrier_folder settle_band 2.4835e9]
    write_vg [file join $folder vg_start.txt] -0.032 0.0 60e-9 0.03 2.4835e9
    write_vg [file join $folder vg_full.txt] -0.001 0.0 60e-9 0.03 2.4835e9
    set result [run tclsh $post $folder --settle --f0 2.4835e9]
    expect_success $result
    set values [figures $result]
    expect_near $values vg_settled_v 1.8 0.1e-3
    expect_near $values vg_recovery_ns 250 5
}

case "VG settling from above reads the same settled value" {
    set values [figures [run tclsh $post [settle_folder settle_above -0.032 0.003] --settle]]
    expect_near $values vg_settled_v 1.8 1e-6
}

case "VG settling with the runs exchanged reads the same settled value" {
    set values [figures [run tclsh $post [settle_folder settle_exchanged -0.001 -0.032] --settle]]
    expect_near $values vg_settled_v 1.8 1e-6
}

case "a fast part common to both runs moves the settled value by under 0.5 mV" {
    set values [figures [run tclsh $post [settle_folder settle_fast -0.032 -0.001 -0.0004] --settle]]
    expect_near $values vg_settled_v 1.8 0.5e-3
}

case "VG settling runs too close together fail" {
    expect_failure [run tclsh $post [settle_folder settle_close -0.0010 -0.0005] --settle] {too close}
}

case "VG runs that drift apart fail" {
    set folder [broken_copy settle_apart]
    write_vg [file join $folder vg_start.txt] -0.032
    set lines [list "time  v(xdut.vg)"]
    for {set n 0} {$n <= 6000} {incr n} {
        set t [expr {$n * 60e-9 / 6000}]
        lappend lines [format "%.12e  %.12e" $t [expr {1.8 - 0.001 + 0.1 * $t / 60e-9}]]
    }
    write_text [file join $folder vg_full.txt] [join $lines \n]\n
    expect_failure [run tclsh $post $folder --settle] {no decay}
}

case "a missing VG settling run fails" {
    set folder [settle_folder settle_missing -0.032 -0.001]
    file delete [file join $folder vg_full.txt]
    expect_failure [run tclsh $post $folder --settle] {vg_full\.txt is missing}
}

case "a VG settling run too short for its windows fails" {
    set folder [settle_folder settle_short -0.032 -0.001]
    write_vg [file join $folder vg_start.txt] -0.032 0.0 45e-9
    expect_failure [run tclsh $post $folder --settle] {vg_start\.txt covers}
}

case "a garbled VG settling run fails" {
    set folder [settle_folder settle_garbled -0.032 -0.001]
    set path [file join $folder vg_full.txt]
    set lines [split [read_text $path] \n]
    lset lines 100 "4.95e-10  1.79x"
    write_text $path [join $lines \n]
    expect_failure [run tclsh $post $folder --settle] {line 101 is not}
}

case "without --settle no VG settling figure is printed" {
    set values [figures [run tclsh $post [settle_folder settle_off -0.032 -0.001]]]
    if {[dict exists $values vg_settled_v]} {error "vg_settled_v printed without --settle"}
}
