# pa_switch fit from pa_cascode runs

source [file join [file dirname [info script]] model_lib.tcl]
set model_dir [file dirname [file normalize [info script]]]

# Run one ngspice deck in its folder and stop on any error
proc run_deck {folder deck} {
    set folder [file normalize $folder]
    set log [file join $folder [file rootname $deck].log]
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set text ""
    if {[file isfile $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    set bad [regexp -line -nocase -inline {^.*(?:\merror\M|timestep too small|interrupted|no such command|unable to open|undefined parameter|too (?:few|many) parameters).*$} $text]
    if {$code || [llength $bad] > 0} {
        set first [string trim [lindex [concat $bad [list $message]] 0]]
        error "ngspice failed on [file join [file tail $folder] $deck]: $first"
    }
    return $text
}

# Copy the corner's header and cells and the listed files into a folder
proc prepare_folder {folder files} {
    global env
    file mkdir $folder
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST} name {header.spice cells.spice} {
        if {![info exists env($variable)]} {error "$variable is not set"}
        if {![file isfile $env($variable)]} {error "$variable names $env($variable), which does not exist"}
        file copy -force $env($variable) [file join $folder $name]
    }
    foreach {source name} $files {
        if {![file isfile $source]} {error "$source is missing"}
        file copy -force $source [file join $folder $name]
    }
}

# Read the name = number lines of a log, measures' windows after them
proc log_figures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Fit the switch at the corner and write its model card
proc fit_switch {folder vdd} {
    global model_dir

    # cascode-gate bias at every code
    puts "model: fitting pa_switch in $folder"
    prepare_folder $folder [list [file join $model_dir fit_bias.sp] fit_bias.sp \
        [file join $model_dir fit_dc.sp] fit_dc.sp [file join $model_dir fit_tran.sp] fit_tran.sp]
    set bias [log_figures [run_deck $folder fit_bias.sp]]
    set codes {}
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $bias vg_code_$code]} {error "the bias run gave no VG at code $code"}
        lappend codes [dict get $bias vg_code_$code]
    }
    set vg [lindex $codes 15]
    puts [format "model: VG at code 15 is %.4f V" $vg]

    # on-resistance and saturation current
    run_deck $folder fit_dc.sp
    lassign [read_columns [file join $folder ron.txt] {v(vg) v(gate) ron1 ron2}] vgs gates rons1 rons2
    lassign [fit_conductance $gates $rons1] beta1 vt1 rms1
    lassign [fit_conductance $vgs $rons2] beta2 vt2 rms2
    lassign [read_columns [file join $folder isat.txt] {v(vgsat) isat}] sat_vgs currents
    set isat [fit_isat $sat_vgs $currents]
    lassign [read_columns [file join $folder isat1.txt] {v(g1sat) isat1}] sat_gates currents1
    set isat1 [fit_isat $sat_gates $currents1]

    # drain charge with the switch off, and gate charge
    set channel [open [file join $folder fit_point.spice] w]
    puts $channel ".param vg_fit=$vg"
    close $channel
    run_deck $folder fit_tran.sp
    lassign [read_columns [file join $folder charge.txt] {time v(d) i(vdramp) v(xoff.mid) i(vgramp)}] \
        times drains drain_currents mids gate_currents
    set drain_charges [source_charge $times $drain_currents]
    set levels {3.0 3.2 3.4 3.6 3.8 4.0 4.2 4.4}
    set charge [fit_mid_charge $levels [charge_at $drains $drain_charges $levels] [charge_at $drains $mids $levels]]
    lassign [charge_at $drains $drain_charges [list [expr {$vdd - 0.1}] [expr {$vdd + 0.1}]]] below above
    set gate_charge [lindex [source_charge $times $gate_currents] end]
    if {!($gate_charge > 0)} {error "the gate ramp delivered no charge"}
    set cgate [expr {$gate_charge / $vdd}]

    # model card
    set parameters [dict create beta1 $beta1 vt1 $vt1 beta2 $beta2 vt2 $vt2]
    set card [list beta1=$beta1 vt1=$vt1 beta2=$beta2 vt2=$vt2]
    foreach name {ksat vtsat asat} {lappend card $name=[dict get $isat $name]}
    foreach name {ksat vtsat asat} {lappend card [string map {sat 1sat} $name]=[dict get $isat1 $name]}
    foreach name {cd cm} {lappend card $name=[dict get $charge $name]}
    lappend card cgate=$cgate
    set channel [open [file join $folder pa_switch_fit.spice] w]
    puts $channel "* pa_switch fitted to pa_cascode at corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : {?}}]"
    puts $channel ".model pa_switch_fit pa_switch [join $card]"
    close $channel

    # the fit's own figures
    set figures [dict create \
        vg_v $vg \
        ron_ohm [ron_of $parameters $vdd $vg] \
        m2_ron_ohm [expr {1.0 / ($beta2 * ($vg - $vt2))}] \
        ron_fit_rms_ohm [expr {hypot($rms1, $rms2)}] \
        isat_ma [expr {1e3 * [isat_of $isat $vg]}] \
        isat_fit_rms_ma [expr {1e3 * [dict get $isat rms_a]}] \
        m1_isat_ma [expr {1e3 * [isat_of $isat1 $vdd]}] \
        m1_isat_fit_rms_ma [expr {1e3 * [dict get $isat1 rms_a]}] \
        cdrain_pf [expr {1e12 * ($above - $below) / 0.2}] \
        cd_pf [expr {1e12 * [dict get $charge cd]}] \
        cmid_pf [expr {1e12 * [dict get $charge cm]}] \
        qdrain_fit_rms_fc [expr {1e15 * [dict get $charge rms_c]}] \
        cgate_pf [expr {1e12 * $cgate}]]
    foreach name [dict keys $figures] {check_finite $name [dict get $figures $name]}
    return [dict create card [file join $folder pa_switch_fit.spice] figures $figures codes $codes]
}
