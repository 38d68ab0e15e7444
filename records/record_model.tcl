# pa_record run with pa_switch in place of pa_cascode

source [file join [file dirname [file normalize [info script]]] .. model fit.tcl]

set root [pwd]
set osdi [file join $root build model pa_switch.osdi]
set record_deck [file join $root benches pa_record.sp]

# Replace one line of the record deck, which must hold it exactly once
proc replace_line {text pattern replacement} {
    set count [regsub -all -line -- $pattern $text [string map {\\ \\\\ & \\&} $replacement] text]
    if {$count != 1} {error "the record deck has $count lines matching '$pattern', one expected"}
    return $text
}

# Number from the environment
proc setting {name default} {
    global env
    if {![info exists env($name)]} {return $default}
    set value $env($name)
    if {![string is double -strict $value]} {error "$name is '$value', not a number"}
    return $value
}

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {error "$name is not set"}
    }
    if {![file isdirectory $env(SIGNOFF_DIR)]} {error "SIGNOFF_DIR is not a folder"}
    if {![file isfile $osdi]} {error "$osdi is missing (make model)"}
    if {[file mtime $osdi] < [file mtime [file join $model_dir pa_switch.va]]} {error "$osdi is older than pa_switch.va (make model)"}
    set folder $env(SIGNOFF_DIR)
    set vdd [setting SIGNOFF_VDD {}]
    set pin_dbm [setting SIGNOFF_PIN_DBM 0]
    set code [setting SIGNOFF_CODE 15]
    set load_ohm [setting SIGNOFF_LOAD_OHM 100]
    set phase_step [setting SIGNOFF_PHASE_STEP 0]

    # fit at this corner and supply
    set fit [fit_switch [file join $folder fit] $vdd]
    foreach {name value} [dict get $fit figures] {
        puts [format "model: fit %s %.6g" $name $value]
    }

    # the record deck with the model, this run's settings and no stress probes
    set channel [open $record_deck r]
    set deck [read $channel]
    close $channel
    set deck [replace_line $deck {^\.include spice/hinge_e\.spice$} \
        ".include header.spice\n.include cells.spice\n.include hinge_e_switch.spice"]
    set deck [replace_line $deck {^\.param pin_dbm=.*$} \
        ".param pin_dbm=$pin_dbm code=$code load_ohm=$load_ohm phase_step=$phase_step"]
    set deck [replace_line $deck {^\.control$} ".control\npre_osdi pa_switch.osdi"]
    set deck [replace_line $deck {^shell tclsh .*pa_probes\.tcl$} "set stress_nets = ( xdut.d )"]
    set deck [replace_line $deck {^source pa_probes\.cir$} "set loss_vectors = ( xdut.vg )"]
    set run [file join $folder model]
    prepare_folder $run [list [file join $model_dir hinge_e_switch.spice] hinge_e_switch.spice \
        [dict get $fit card] pa_switch_fit.spice $osdi pa_switch.osdi]
    set channel [open [file join $run run.sp] w]
    puts -nonewline $channel $deck
    close $channel

    # run and measure
    puts "model: running the record deck at code $code, $load_ohm ohm, phase step $phase_step"
    flush stdout
    set log [log_figures [run_deck $run run.sp]]
    set figures [amplifier_figures [file join $run pa_wave.txt] $load_ohm 2.4e9 10 [expr {10 ** ($pin_dbm / 10.0)}]]
    foreach name {vg_v drain_over_vg_v} {
        if {![dict exists $log $name]} {error "the record run printed no $name"}
        dict set figures $name [dict get $log $name]
    }
} message]} {
    puts stderr "model: error: $message"
    exit 1
}

foreach name {pout_dbm pae_pct psupply_mw vg_v drain_over_vg_v pout_change_db} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
