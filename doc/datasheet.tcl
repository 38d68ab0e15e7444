# Datasheet tables from a sign-off run

set corners {tt ss_hot ss_cold ss_cold_bcs ff_cold ff_cold_wcs}

# Characteristics: bench, figure, parameter, unit, view
set characteristics {
    {pa pout_dbm "Output power, code 15, 0 dBm available" dBm "extracted core"}
    {pa pae_pct "Power-added efficiency" % "extracted core"}
    {pa drain_eff_pct "Drain efficiency (VDD rail)" % "extracted core"}
    {pa psupply_mw "Total supply power" mW "extracted core"}
    {pa pdriver_mw "Driver power (VDDD)" mW "extracted core"}
    {pa pbias_mw "Bias power (VDDIO and IREF)" mW "extracted core"}
    {pa h2_dbc "Second harmonic at the load" dBc "extracted core"}
    {pa h3_dbc "Third harmonic at the load" dBc "extracted core"}
    {pa vturnon_pct "Drain voltage at switch turn-on, share of its peak" % "extracted core"}
    {pa vdpeak_v "Drain peak" V "extracted core"}
    {pa mid_peak_v "Peak of mid (M1 drain) at full power" V "extracted core"}
    {pa vg_ripple_mv "VG ripple at full power" mV "extracted core"}
    {pa idle_vdd_ua "VDD current, EN high, no drive" uA "extracted core"}
    {pa idle_vddd_ua "VDDD current, EN high, no drive" uA "extracted core"}
    {pa on_time_pct "On-time of the switch gate" % "extracted core"}
    {pa vg_distance_mv "VG over the measured window, distance from its settled value" mV "extracted core"}
    {standby vddd_standby_idle_ua "VDDD current, EN low, no drive" uA "extracted core"}
    {standby vddd_standby_drive_ua "VDDD current, EN low, 0 dBm drive" uA "extracted core"}
    {standby en_to_drive_ns "EN rising to the first switch-gate pulse, drive on" ns "extracted core"}
    {standby gsw_high_ns "Longest switch-gate pulse with VG above 0.5 V, supply ramp and EN steps" ns "extracted core"}
    {standby vgs_lv_v "Peak sg13_lv gate-source, supply ramp and EN steps with the drive on" V "extracted core"}
    {standby vgd_lv_v "Peak sg13_lv gate-drain, supply ramp and EN steps with the drive on" V "extracted core"}
    {load h2_transfer_db "Load network, drain-to-load transfer at 2f0 against f0" dB "schematic"}
    {bias vg_v "VG at code 15" V "extracted"}
    {bias vg_code8_v "VG at code 8" V "extracted"}
    {bias vg_settle_ns "VG settling to 2 % after EN rises" ns "extracted"}
    {bias vg_off_v "VG with EN low" V "extracted"}
    {kstab k_min "Least Rollett K, 1 to 6 GHz" "" "extracted core"}
    {kstab delta_max "Largest \\|Delta\\|, 1 to 6 GHz" "" "extracted core"}
    {fbloop pm_deg "Phase margin of the first stage's loop" deg "extracted"}
    {startup settle_ns "First stage settling after VDDD ramps up" ns "extracted"}
}

# Figures of benches run at tt alone: bench, figure, parameter, unit, view
set typical {
    {model pout_error_db "Model against transistors, output power at code 15" dB "model and extracted core"}
    {model pout_error_low_db "Model against transistors, output power at code 8" dB "model and extracted core"}
    {model ron_ohm "Fitted on-resistance of the pair, code 15" ohm "model fit, extracted"}
    {model m2_ron_ohm "Fitted on-resistance of M2 at the corner's VG" ohm "model fit, extracted"}
    {model isat_ma "Fitted saturation current of M2, code 15" mA "model fit, extracted"}
    {model cdrain_pf "Drain capacitance at VDD, switch off" pF "model fit, extracted"}
    {logic failures "Failed checks of the pa_ctrl testbench" "" "RTL in Icarus"}
    {logic reset_unknowns "Unknown output bits after reset" "" "RTL in Icarus"}
    {flow route_violations "Detailed-route violations of pa_ctrl" "" "stock OpenROAD flow"}
    {flow setup_slack_slow_ns "Worst setup slack, slow corner, 5 % derate" ns "routed pa_ctrl"}
    {flow hold_slack_slow_ns "Worst hold slack, slow corner, 5 % derate" ns "routed pa_ctrl"}
    {flow setup_slack_fast_ns "Worst setup slack, fast corner, 5 % derate" ns "routed pa_ctrl"}
    {flow hold_slack_fast_ns "Worst hold slack, fast corner, 5 % derate" ns "routed pa_ctrl"}
}

# Model against transistors: label, transistor and model figures of output power and PAE
set comparison {
    {"code 15" pout_transistors_dbm pae_transistors_pct pout_model_dbm pae_model_pct}
    {"code 8" pout_transistors_low_dbm pae_transistors_low_pct pout_model_low_dbm pae_model_low_pct}
}

# Ratings: figure, device class, quantity, row of the limits file
set ratings {
    {vgs_lv_v sg13_lv "peak gate-to-source" vgs_lv}
    {vgd_lv_v sg13_lv "peak gate-to-drain" vgd_lv}
    {vgs_hv_v sg13_hv "peak gate-to-source" vgs_hv}
    {vgd_hv_v sg13_hv "peak gate-to-drain" vgd_hv}
}

# Band edges: carrier in GHz, bench, run folder after the corner's name
set band_edges {
    {2.400 pa ""}
    {2.4835 band _f0_2483500000.0}
}
set band_figures {pout_dbm "pout (dBm)" pae_pct "PAE (%)" h2_dbc "H2 (dBc)" h3_dbc "H3 (dBc)"}

source [file join [file dirname [file normalize [info script]]] text.tcl]

# Collect the figures of one run folder
proc run_figures {folder} {
    set values [dict create]
    set found 0
    foreach name {run.log post.log command.log} {
        set path [file join $folder $name]
        if {[file exists $path]} {
            incr found
            set values [dict merge $values [figures_of [read_text $path]]]
        }
    }
    if {$found == 0} {error "no run.log or command.log in $folder"}
    return $values
}

# Gather one figure at every corner and sample
proc figure_runs {spec bench figure} {
    global corners
    set runs [dict create]
    foreach corner $corners {
        set folder [file join $spec $bench $corner]
        if {![file isdirectory $folder]} {error "no run of $bench at $corner in $spec"}
        set values [run_figures $folder]
        if {![dict exists $values $figure]} {error "$bench at $corner printed no $figure"}
        dict set runs $corner [dict get $values $figure]
    }
    foreach folder [lsort -dictionary [glob -nocomplain -directory [file join $spec $bench] -type d tt_sample_*]] {
        set values [run_figures $folder]
        if {![dict exists $values $figure]} {error "$bench in [file tail $folder] printed no $figure"}
        dict set runs [file tail $folder] [dict get $values $figure]
    }
    return $runs
}

# Least and greatest of a set of runs, with where each was
proc extremes {runs} {
    set low {}
    set high {}
    dict for {where value} $runs {
        if {$low eq "" || $value < [lindex $low 0]} {set low [list $value $where]}
        if {$high eq "" || $value > [lindex $high 0]} {set high [list $value $where]}
    }
    return [list $low $high]
}

proc number {value} {
    return [format %.4g $value]
}

# Characteristics table
proc characteristics_table {spec} {
    global corners characteristics
    set lines [list "| parameter | unit | min | typ | max | [join $corners { | }] | samples at tt | view |"]
    lappend lines "|---|---|---|---|---|[string repeat ---| [llength $corners]]---|---|"
    foreach item $characteristics {
        lassign $item bench figure parameter unit view
        set runs [figure_runs $spec $bench $figure]
        lassign [extremes $runs] low high
        set cells {}
        foreach corner $corners {lappend cells [number [dict get $runs $corner]]}
        set samples {}
        dict for {where value} $runs {
            if {[string match tt_sample_* $where]} {lappend samples $value}
        }
        set spread ""
        if {[llength $samples] > 0} {
            set sorted [lsort -real $samples]
            set spread "[llength $samples]: [number [lindex $sorted 0]] to [number [lindex $sorted end]]"
        }
        lappend lines "| $parameter | $unit | [number [lindex $low 0]] | [number [dict get $runs tt]] | [number [lindex $high 0]] | [join $cells { | }] | $spread | $view |"
    }
    return [join $lines \n]
}

# Figures of one run at tt
proc typical_value {spec bench figure} {
    set folder [file join $spec $bench tt]
    if {![file isdirectory $folder]} {error "no run of $bench at tt in $spec"}
    set values [run_figures $folder]
    if {![dict exists $values $figure]} {error "$bench at tt printed no $figure"}
    return [dict get $values $figure]
}

# Table of the benches run at tt alone
proc typical_table {spec} {
    global typical
    set lines [list "| parameter | unit | tt | view |" "|---|---|---|---|"]
    foreach item $typical {
        lassign $item bench figure parameter unit view
        lappend lines "| $parameter | $unit | [number [typical_value $spec $bench $figure]] | $view |"
    }
    return [join $lines \n]
}

# Table of the model against the transistors
proc comparison_table {spec} {
    global comparison
    set lines [list "| drive | transistors, output power (dBm) | transistors, PAE (%) | model, output power (dBm) | model, PAE (%) |" "|---|---|---|---|---|"]
    foreach item $comparison {
        set cells [list [lindex $item 0]]
        foreach figure [lrange $item 1 end] {lappend cells [number [typical_value $spec model $figure]]}
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Row maxima from the limits file
proc row_maxima {limits} {
    set maxima [dict create]
    set name ""
    foreach line [split [read_text $limits] \n] {
        set line [string trim [regsub {\s+#.*$} $line {}]]
        if {$line eq {[[spec]]}} {
            set name ""
        } elseif {[regexp {^name\s*=\s*"([^"]+)"$} $line -> value]} {
            set name $value
        } elseif {$name ne "" && [regexp {^max\s*=\s*([-+0-9.eE]+)$} $line -> value]} {
            dict set maxima $name $value
        }
    }
    return $maxima
}

# Ratings table from the stress figures
proc ratings_table {spec limits} {
    global ratings
    set maxima [row_maxima $limits]
    set lines [list "| device | quantity | rating | worst peak, every corner and mode | where | margin |"]
    lappend lines "|---|---|---|---|---|---|"
    foreach item $ratings {
        lassign $item figure device quantity row
        if {![dict exists $maxima $row]} {error "the limits file has no max of $row"}
        set rating [dict get $maxima $row]
        lassign [extremes [figure_runs $spec pa $figure]] low high
        lassign $high peak where
        lappend lines "| $device | $quantity | $rating V | [number $peak] V | $where | [number [expr {$rating - $peak}]] V |"
    }
    return [join $lines \n]
}

# Table of both band edges at every corner
proc band_table {spec} {
    global corners band_edges band_figures
    set lines [list "| corner | f0 (GHz) | [join [dict values $band_figures] { | }] |"]
    lappend lines "|---|---|[string repeat ---| [dict size $band_figures]]"
    foreach corner $corners {
        foreach edge $band_edges {
            lassign $edge carrier bench suffix
            set folder [file join $spec $bench $corner$suffix]
            if {![file isdirectory $folder]} {error "no run of $bench at $corner$suffix in $spec"}
            set values [run_figures $folder]
            set cells {}
            foreach figure [dict keys $band_figures] {
                if {![dict exists $values $figure]} {error "$bench at $corner$suffix printed no $figure"}
                lappend cells [number [dict get $values $figure]]
            }
            lappend lines "| $corner | $carrier | [join $cells { | }] |"
        }
    }
    return [join $lines \n]
}

# Replace the text between a block's markers
proc fill_block {text block content} {
    set begin "<!-- $block: generated by doc/datasheet.tcl, begin -->"
    set end "<!-- $block: end -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {error "no $block markers in the datasheet"}
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $text $last end]
    return "$head\n$content\n$tail"
}

if {[info exists datasheet_library]} return

# Main
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh doc/datasheet.tcl build/signoff/hinge_e/spec signoff/hinge_e.limits.toml doc/datasheet.md"
    exit 2
}
lassign $argv spec limits datasheet
if {[catch {
    puts "datasheet: reading runs in $spec"
    set text [read_text $datasheet]
    set text [fill_block $text characteristics [characteristics_table $spec]]
    set text [fill_block $text ratings [ratings_table $spec $limits]]
    set text [fill_block $text typical [typical_table $spec]]
    set text [fill_block $text comparison [comparison_table $spec]]
    set text [fill_block $text band [band_table $spec]]
    write_text $datasheet $text
} message]} {
    puts stderr "datasheet: error: $message"
    exit 1
}
puts "datasheet: wrote the characteristics and ratings of $datasheet"
