# pa_switch fit and comparison

set number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

# Read named columns of a wrdata file
proc read_columns {path names} {
    global number_pattern
    if {![file isfile $path]} {error "[file tail $path] is missing"}
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {error "[file tail $path] holds no data"}

    set header [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    set width [llength $header]
    foreach name $names {
        set index [lsearch -exact $header [string tolower $name]]
        if {$index < 0} {error "[file tail $path] has no column $name (header: $header)"}
        lappend indices $index
    }

    set columns [lrepeat [llength $names] {}]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            error "[file tail $path] line $line_number has [llength $words] fields, $width expected"
        }
        foreach word $words {
            if {![regexp $number_pattern $word]} {
                error "[file tail $path] line $line_number holds '$word', not a number"
            }
        }
        set position 0
        foreach index $indices {
            lset columns $position end+1 [lindex $words $index]
            incr position
        }
    }
    return $columns
}

# Check that a list of numbers is finite
proc check_finite {what values} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$what holds '$value', not a finite number"
        }
    }
}

# Least-squares line y = slope x + intercept
proc fit_line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {error "a line needs two or more points"}
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set determinant [expr {$count * $sxx - $sx * $sx}]
    if {abs($determinant) <= 1e-12 * max(1.0, $sxx * $count)} {error "the points share one abscissa"}
    set slope [expr {($count * $sxy - $sx * $sy) / $determinant}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $intercept]
}

# Fit one device's on-conductance, 1/ron = beta (vgate - vt)
proc fit_conductance {gates rons} {
    check_finite "on-resistance" $rons
    if {[llength $rons] < 3} {error "the on-resistance fit needs three or more points"}
    foreach ron $rons {
        if {!($ron > 0)} {error "on-resistance $ron ohm is not positive"}
    }
    lassign [fit_line $gates [lmap ron $rons {expr {1.0 / $ron}}]] beta intercept
    if {!($beta > 0)} {error "on-resistance does not fall as the gate rises"}
    set vt [expr {-$intercept / $beta}]
    set residue 0.0
    foreach gate $gates ron $rons {
        set residue [expr {$residue + (1.0 / ($beta * ($gate - $vt)) - $ron) ** 2}]
    }
    return [list $beta $vt [expr {sqrt($residue / [llength $rons])}]]
}

proc ron_of {parameters vgate vg} {
    dict with parameters {
        return [expr {1.0 / ($beta1 * ($vgate - $vt1)) + 1.0 / ($beta2 * ($vg - $vt2))}]
    }
}

# Fit isat = ksat (vg - vtsat)^asat
# The exponent is searched from 1 to 2 in steps of 0.01, with a line through the
# asat-th root of the current at each step.
proc fit_isat {vgs currents} {
    check_finite "saturation current" $currents
    if {[llength $currents] < 3} {error "the saturation-current fit needs three or more points"}
    foreach current $currents {
        if {!($current > 0)} {error "saturation current $current A is not positive"}
    }
    set best {}
    for {set i 0} {$i <= 100} {incr i} {
        set asat [expr {1.0 + 0.01 * $i}]
        lassign [fit_line $vgs [lmap current $currents {expr {$current ** (1.0 / $asat)}}]] slope intercept
        if {!($slope > 0)} continue
        set vtsat [expr {-$intercept / $slope}]
        set ksat [expr {$slope ** $asat}]
        set residue 0.0
        foreach vg $vgs current $currents {
            set model [expr {$vg > $vtsat ? $ksat * ($vg - $vtsat) ** $asat : 0.0}]
            set residue [expr {$residue + ($model - $current) ** 2}]
        }
        if {$best eq "" || $residue < [lindex $best 3]} {set best [list $ksat $vtsat $asat $residue]}
    }
    if {$best eq ""} {error "saturation current does not rise with VG"}
    lassign $best ksat vtsat asat residue
    return [dict create ksat $ksat vtsat $vtsat asat $asat rms_a [expr {sqrt($residue / [llength $currents])}]]
}

proc isat_of {parameters vg} {
    dict with parameters {
        return [expr {$vg > $vtsat ? $ksat * ($vg - $vtsat) ** $asat : 0.0}]
    }
}

# Charge delivered by a source, against its voltage
# ngspice gives a source's current flowing into its positive node from outside, so
# the charge that it delivers to the circuit is minus its integral.
proc source_charge {times currents} {
    check_finite "time" $times
    check_finite "current" $currents
    if {[llength $times] < 2 || [llength $times] != [llength $currents]} {
        error "the charge needs two or more samples"
    }
    set charge 0.0
    set charges [list 0.0]
    set t0 [lindex $times 0]
    set i0 [lindex $currents 0]
    foreach t1 [lrange $times 1 end] i1 [lrange $currents 1 end] {
        if {!($t1 > $t0)} {error "time does not increase at $t1 s"}
        set charge [expr {$charge - 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
        lappend charges $charge
        set t0 $t1
        set i0 $i1
    }
    return $charges
}

# Charge at given voltages of a rising sweep
proc charge_at {voltages charges levels} {
    set result {}
    foreach level $levels {
        set found 0
        set v0 [lindex $voltages 0]
        set q0 [lindex $charges 0]
        foreach v1 [lrange $voltages 1 end] q1 [lrange $charges 1 end] {
            if {$v0 <= $level && $v1 >= $level && $v1 > $v0} {
                lappend result [expr {$q0 + ($q1 - $q0) * ($level - $v0) / ($v1 - $v0)}]
                set found 1
                break
            }
            set v0 $v1
            set q0 $q1
        }
        if {!$found} {error "the sweep never reaches $level V"}
    }
    return $result
}

# Split the drain charge between the drain and mid
# Above the plateau of mid, Q = cd v + cm vmid, and vmid = p v + q, so a line
# Q = a v + b through the same points gives cm = b / q and cd = a - cm p.
proc fit_mid_charge {voltages charges mids} {
    check_finite "drain charge" $charges
    check_finite "mid voltage" $mids
    if {[llength $voltages] < 3} {error "the charge split needs three or more points"}
    lassign [fit_line $voltages $charges] a b
    lassign [fit_line $voltages $mids] p q
    if {!($q > 0)} {error "mid holds no charge above its plateau"}
    set cm [expr {$b / $q}]
    set cd [expr {$a - $cm * $p}]
    if {!($cm > 0) || !($cd > 0)} {error [format "the charge split gives cd %.3g F and cm %.3g F" $cd $cm]}
    set residue 0.0
    foreach v $voltages charge $charges mid $mids {
        set residue [expr {$residue + ($cd * $v + $cm * $mid - $charge) ** 2}]
    }
    return [dict create cd $cd cm $cm rms_c [expr {sqrt($residue / [llength $charges])}]]
}

# Fundamental amplitude over a window
# Each segment is integrated exactly as a straight line times the sine and cosine.
proc fundamental {times values start stop frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set cosine 0.0
    set sine 0.0
    set t0 {}
    foreach t1 $times y1 $values {
        if {$t0 ne "" && $t1 > $start && $t0 < $stop} {
            set a [expr {max($t0, $start)}]
            set b [expr {min($t1, $stop)}]
            set slope [expr {($y1 - $y0) / ($t1 - $t0)}]
            set ya [expr {$y0 + $slope * ($a - $t0)}]
            set yb [expr {$y0 + $slope * ($b - $t0)}]
            set cosine [expr {$cosine + ($yb * sin($omega * $b) - $ya * sin($omega * $a)) / $omega
                + $slope * (cos($omega * $b) - cos($omega * $a)) / $omega ** 2}]
            set sine [expr {$sine + ($ya * cos($omega * $a) - $yb * cos($omega * $b)) / $omega
                + $slope * (sin($omega * $b) - sin($omega * $a)) / $omega ** 2}]
        }
        set t0 $t1
        set y0 $y1
    }
    set span [expr {$stop - $start}]
    return [expr {2.0 / $span * hypot($cosine, $sine)}]
}

# Mean of a product over a window
proc window_mean_product {times first second start stop} {
    set sum 0.0
    set t0 {}
    foreach t1 $times a1 $first b1 $second {
        if {$t0 ne "" && $t1 > $start && $t0 < $stop} {
            set lo [expr {max($t0, $start)}]
            set hi [expr {min($t1, $stop)}]
            set sum [expr {$sum + 0.5 * ($a0 * $b0 + $a1 * $b1) * ($hi - $lo)}]
        }
        set t0 $t1
        set a0 $a1
        set b0 $b1
    }
    return [expr {$sum / ($stop - $start)}]
}

# Output power, supply power and PAE of one amplifier run
# The wave file holds time, v(rfout), and each rail's voltage and source current.
proc amplifier_figures {path rload frequency periods pin_mw} {
    set names {time v(rfout) v(vdd) i(vvdd) v(vddd) i(vvddd) v(vddio) i(vvddio) v(vref) i(vvref)}
    set columns [read_columns $path $names]
    lassign $columns times rfout
    foreach column $columns name $names {check_finite $name $column}
    set period [expr {1.0 / $frequency}]
    set stop [lindex $times end]
    set start [expr {$stop - $periods * $period}]
    set before [expr {$start - $periods * $period}]
    if {$before < [lindex $times 0] - 1e-3 * $period} {
        error [format "[file tail $path] covers %.1f periods, %d are needed" \
            [expr {($stop - [lindex $times 0]) / $period}] [expr {2 * $periods}]]
    }

    set amplitude [fundamental $times $rfout $start $stop $frequency]
    set earlier [fundamental $times $rfout $before $start $frequency]
    if {!($amplitude > 0) || !($earlier > 0)} {error "v(rfout) has no fundamental"}
    set pout_mw [expr {1e3 * $amplitude ** 2 / (2.0 * $rload)}]

    # supply power of every rail
    set psupply_mw 0.0
    foreach {voltage current} [lrange $columns 2 end] {
        set psupply_mw [expr {$psupply_mw - 1e3 * [window_mean_product $times $voltage $current $start $stop]}]
    }
    if {!($psupply_mw > 0)} {error [format "the rails deliver %.4g mW, no PAE can be formed" $psupply_mw]}

    return [dict create \
        pout_dbm [expr {10 * log10($pout_mw)}] \
        pout_change_db [expr {20 * log10($amplitude / $earlier)}] \
        psupply_mw $psupply_mw \
        pae_pct [expr {100 * ($pout_mw - $pin_mw) / $psupply_mw}]]
}

# Absolute and signed error of the model against the transistors
proc pout_error {model transistors} {
    check_finite "output power" [list $model $transistors]
    set signed [expr {$model - $transistors}]
    return [list [expr {abs($signed)}] $signed]
}
