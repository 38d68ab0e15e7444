# Amplifier on pa_switch with pa_ctrl in d_cosim

source [file join [file dirname [file normalize [info script]]] .. model fit.tcl]

set root [pwd]
set osdi [file join $root build model pa_switch.osdi]
# EN_REQ changes halfway between clock edges, as a signal of CLK's own domain does; the run of
# 2026-12-23 moved it on an edge (250 ns), where the event order decided which edge took it.
set request_on 281.25e-9
# PC_SET is 2, the lowest code at which the model's output power reads within 1 dB of the
# transistors'. At code 1 VG rises only 0.33 V within its tick (run of 2026-12-24 with PC_SET at
# 1), so a ramp to code 1 shows the sequence but no output.
set request_off 4.78125e-6
set run_stop 10.75e-6
set sample_step 0.25e-6
set period [expr {1.0 / 2.4e9}]

# Run and measures of the sampled sequence, for ngspice's control section
# The step is bounded at 20 ps, about 20 points a period, because the record shows the
# sequence rather than the output power to 0.1 dB, and a 2 ps bound over 10 us takes hours.
proc measure_lines {vdd} {
    global run_stop sample_step period
    set half [expr {$vdd / 2.0}]
    # The run goes 10 ns past the last sample, because a find at the stop time itself can fall
    # out of the interval (the run of 2026-12-23 failed so on its last sample).
    set stop [format %.6g [expr {$run_stop + 10e-9}]]
    set lines [list "*ng_script" \
        "tran 20p $stop 0 20p" \
        "let code = (v(pc3)*8 + v(pc2)*4 + v(pc1)*2 + v(pc0))/$vdd" \
        "meas tran en_rise_s when v(en)=$half rise=1" \
        "meas tran en_fall_s when v(en)=$half fall=1"]
    foreach {bit edge count} {pc0 rise 1 pc1 rise 1 pc1 fall 1 pc0 rise 2 pc0 fall 2} {
        lappend lines "meas tran ${bit}_${edge}${count}_s when v($bit)=$half $edge=$count"
    }
    set samples [expr {int(round($run_stop / $sample_step))}]
    for {set k 1} {$k <= $samples} {incr k} {
        set time [format %.6g [expr {$k * $sample_step}]]
        lappend lines "meas tran code_$k find code at=$time"
        lappend lines "meas tran vg_$k avg v(xdut.vg) from=[format %.6g [expr {$time - 40e-9}]] to=$time"
        lappend lines "meas tran vrms_$k rms v(rfout) from=[format %.6g [expr {$time - 10 * $period}]] to=$time"
    }
    return [join $lines \n]
}

# Sampled rows from the run's figures
proc sequence_rows {figures vdd} {
    global run_stop sample_step
    set rows {}
    set samples [expr {int(round($run_stop / $sample_step))}]
    for {set k 1} {$k <= $samples} {incr k} {
        foreach name [list code_$k vg_$k vrms_$k] {
            if {![dict exists $figures $name]} {error "the run printed no $name"}
        }
        set power_mw [expr {1e3 * [dict get $figures vrms_$k] ** 2 / 50.0}]
        set pout [expr {$power_mw > 0 ? 10 * log10($power_mw) : -300.0}]
        lappend rows [list [expr {$k * $sample_step * 1e6}] [expr {round([dict get $figures code_$k])}] \
            [dict get $figures vg_$k] $pout]
    }
    return $rows
}

if {[info exists cosim_bench_library]} return

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {error "$name is not set"}
    }
    if {![file isfile $osdi]} {error "$osdi is missing (make model)"}
    if {[file mtime $osdi] < [file mtime [file join $model_dir pa_switch.va]]} {error "$osdi is older than pa_switch.va (make model)"}
    set folder $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)

    # fit at this corner
    set fit [fit_switch [file join $folder fit] $vdd]

    # compile pa_ctrl for d_cosim
    set run [file join $folder cosim]
    prepare_folder $run [list [file join $model_dir hinge_e_switch.spice] hinge_e_switch.spice \
        [dict get $fit card] pa_switch_fit.spice $osdi pa_switch.osdi [file join $model_dir cosim.sp] cosim.sp]
    puts "cosim_bench: compiling pa_ctrl"
    exec iverilog -g2012 -o [file join $run pa_ctrl_cosim] \
        [file join $root rtl pa_ctrl_cosim.sv] [file join $root rtl pa_ctrl.sv]

    # write the timing and the measures
    set channel [open [file join $run cosim_times.spice] w]
    puts $channel ".param request_on=$request_on request_off=$request_off run_stop=$run_stop"
    close $channel
    set channel [open [file join $run cosim_run.cir] w]
    puts $channel [measure_lines $vdd]
    close $channel

    # run and read
    puts "cosim_bench: running [format %.2f [expr {$run_stop * 1e6}]] us with EN_REQ from [format %.2f [expr {$request_on * 1e6}]] to [format %.2f [expr {$request_off * 1e6}]] us"
    flush stdout
    set figures [log_figures [run_deck $run cosim.sp]]
    foreach name {en_rise_s en_fall_s pc0_rise1_s pc1_rise1_s pc1_fall1_s pc0_rise2_s pc0_fall2_s} {
        if {![dict exists $figures $name]} {error "the run printed no $name"}
    }
    set rows [sequence_rows $figures $vdd]
} message]} {
    puts stderr "cosim_bench: error: $message"
    exit 1
}

# print the sequence
set channel [open [file join $folder sequence.csv] w]
puts $channel "time_us,code,vg_v,pout_dbm"
foreach row $rows {puts $channel [join [lmap value $row {format %.4g $value}] ,]}
close $channel
foreach {label name} {en_rise_us en_rise_s code1_us pc0_rise1_s code2_us pc1_rise1_s \
        code1_down_us pc0_rise2_s code0_us pc0_fall2_s en_fall_us en_fall_s} {
    puts [format "%s = %.4f" $label [expr {[dict get $figures $name] * 1e6}]]
}
