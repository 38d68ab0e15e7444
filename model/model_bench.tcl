# pa_switch against the transistors

source [file join [file dirname [info script]] fit.tcl]

set root [pwd]
set osdi [file join $root build model pa_switch.osdi]
set low_code 8
set periods 10
set frequency 2.4e9

# Run the amplifier at one code with one view of the output stage
proc amplifier {folder view code} {
    global model_dir root osdi periods frequency card
    set run [file join $folder ${view}_code$code]
    set top [expr {$view eq "model" ? [file join $model_dir hinge_e_switch.spice] : [file join $root spice hinge_e.spice]}]
    set files [list [file join $model_dir amp.sp] amp.sp $top top.spice $osdi pa_switch.osdi]
    if {$view eq "model"} {lappend files $card pa_switch_fit.spice}
    prepare_folder $run $files
    set channel [open [file join $run code.spice] w]
    puts $channel ".param code=$code"
    close $channel

    puts "model: running the amplifier at code $code with the $view"
    flush stdout
    set start [clock seconds]
    set log [log_figures [run_deck $run amp.sp]]
    set figures [amplifier_figures [file join $run amp_wave.txt] 50.0 $frequency $periods 1.0]
    foreach name {vg_v drain_over_vg_v} {
        if {![dict exists $log $name]} {error "the $view run at code $code printed no $name"}
        dict set figures $name [dict get $log $name]
    }
    puts [format "model: %s at code %d gave %.3f dBm, %.2f %% PAE in %d s" $view $code \
        [dict get $figures pout_dbm] [dict get $figures pae_pct] [expr {[clock seconds] - $start}]]
    return $figures
}

if {[catch {
    if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {error "SIGNOFF_DIR is not a folder"}
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {error "SIGNOFF_VDD is not a number"}
    if {![file isfile $osdi]} {error "$osdi is missing (make model)"}
    if {[file mtime $osdi] < [file mtime [file join $model_dir pa_switch.va]]} {error "$osdi is older than pa_switch.va (make model)"}
    set folder $env(SIGNOFF_DIR)

    # fit at this corner
    set fit [fit_switch [file join $folder fit] $env(SIGNOFF_VDD)]
    set card [dict get $fit card]
    set figures [dict get $fit figures]

    # full power and one low code, both views
    foreach code [list 15 $low_code] {
        foreach view {transistors model} {
            set result($view,$code) [amplifier $folder $view $code]
        }
    }

    # errors of the model
    lassign [pout_error [dict get $result(model,15) pout_dbm] [dict get $result(transistors,15) pout_dbm]] error signed
    dict set figures pout_error_db $error
    dict set figures pout_signed_error_db $signed
    lassign [pout_error [dict get $result(model,$low_code) pout_dbm] [dict get $result(transistors,$low_code) pout_dbm]] error signed
    dict set figures pout_error_low_db $error
    dict set figures pout_signed_error_low_db $signed
    dict set figures low_code $low_code
    foreach code [list 15 $low_code] suffix {{} _low} {
        foreach view {transistors model} {
            foreach {name unit} {pout dbm pae pct pout_change db} {
                dict set figures ${name}_${view}${suffix}_$unit [dict get $result($view,$code) ${name}_$unit]
            }
        }
    }
} message]} {
    puts stderr "model: error: $message"
    exit 1
}

dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
