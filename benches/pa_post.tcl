# Class-E output figures, losses and device stress

source [file join [file dirname [info script]] netlist.tcl]
set number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc usage {} {
    error "usage: tclsh pa_post.tcl ?DIR? ?--f0 HZ? ?--rload OHM? ?--rsource OHM? ?--pin-mw MW? ?--settle? (DIR defaults to \$SIGNOFF_DIR, the input power to what v(rfsource) makes available; --settle reads VG's settling runs)"
}

proc parse_arguments {arguments} {
    set options [dict create f0 2.4e9 rload 50.0 rsource 50.0 pin_mw "" settle 0]
    set directory ""
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        switch -- $word {
            --f0 - --rload - --rsource - --pin-mw {
                incr i
                if {$i >= [llength $arguments]} usage
                set value [lindex $arguments $i]
                if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
                    error "$word needs a positive number, not '$value'"
                }
                dict set options [string map {- _} [string range $word 2 end]] [expr {double($value)}]
            }
            --settle {dict set options settle 1}
            default {
                if {[string match -* $word] || $directory ne ""} usage
                set directory $word
            }
        }
    }
    if {$directory eq "" && [info exists ::env(SIGNOFF_DIR)]} {set directory $::env(SIGNOFF_DIR)}
    if {$directory eq ""} usage
    if {![file isdirectory $directory]} {error "run folder $directory does not exist"}
    dict set options directory $directory
    return $options
}

# Waveform file

proc read_wave {path required} {
    global number_pattern
    if {![file isfile $path]} {error "[file tail $path] is missing"}
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[string trim $text] eq "" || [llength $lines] < 2} {
        error "[file tail $path] holds no data"
    }

    # find the columns by name
    set header [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    foreach name $required {
        set index [lsearch -exact $header $name]
        if {$index < 0} {error "[file tail $path] has no column $name (header: $header)"}
        lappend indices $index
    }
    set width [llength $header]

    # check every row before reading it as a list
    # The count is taken apart from the pattern, because Tcl's regular expressions take no
    # repetition count over 255 and an extracted core brings more columns than that.
    set row_pattern "^\\s*(?:$number_pattern\\s+)*$number_pattern\\s*\$"
    set rows [lrange $lines 1 end]
    set line_number 1
    foreach line $rows {
        incr line_number
        if {![regexp $row_pattern $line] || [llength $line] != $width} {
            error "[file tail $path] line $line_number is not $width numbers: '[string range $line 0 80]'"
        }
    }
    return [lmap index $indices {lmap row $rows {lindex $row $index}}]
}

proc check_time {times period} {
    set count [llength $times]
    set first [lindex $times 0]
    set last [lindex $times end]
    set step [expr {($last - $first) / ($count - 1)}]
    if {!($step > 0)} {error "pa_wave.txt time does not increase"}
    set previous $first
    foreach time [lrange $times 1 end] {
        if {abs($time - $previous - $step) > 0.01 * $step} {
            error "pa_wave.txt time step is not uniform near t = $time s (run linearize before wrdata)"
        }
        set previous $time
    }
    if {$period / $step < 0.99 * 200} {
        error [format "pa_wave.txt has %.1f points per period, at least 200 are needed" [expr {$period / $step}]]
    }
    if {$last - 20 * $period < $first - 0.01 * $step} {
        error [format "pa_wave.txt covers %.2f periods, 20 are needed" [expr {($last - $first) / $period}]]
    }
}

# Window sums

proc window_range {times start stop} {
    set low [lsearch -bisect -real -increasing $times $start]
    if {$low < 0} {set low 0}
    set high [lsearch -bisect -real -increasing $times $stop]
    if {[lindex $times $high] < $stop && $high < [llength $times] - 1} {incr high}
    return [list $low $high]
}

proc integrate {times values start stop} {
    set sum 0.0
    set t0 [lindex $times 0]
    set y0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] y1 [lrange $values 1 end] {
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        if {$b > $a} {
            set slope [expr {($y1 - $y0) / ($t1 - $t0)}]
            set ya [expr {$y0 + $slope * ($a - $t0)}]
            set yb [expr {$y0 + $slope * ($b - $t0)}]
            set sum [expr {$sum + 0.5 * ($ya + $yb) * ($b - $a)}]
        }
        set t0 $t1
        set y0 $y1
    }
    return $sum
}

proc window_mean {times values start stop} {
    lassign [window_range $times $start $stop] low high
    set integral [integrate [lrange $times $low $high] [lrange $values $low $high] $start $stop]
    return [expr {$integral / ($stop - $start)}]
}

proc harmonic_amplitude {times values start stop omega order} {
    lassign [window_range $times $start $stop] low high
    set window_times [lrange $times $low $high]
    set in_phase {}
    set quadrature {}
    foreach t $window_times y [lrange $values $low $high] {
        set phase [expr {$order * $omega * $t}]
        lappend in_phase [expr {$y * cos($phase)}]
        lappend quadrature [expr {$y * sin($phase)}]
    }
    set scale [expr {2.0 / ($stop - $start)}]
    set a [expr {$scale * [integrate $window_times $in_phase $start $stop]}]
    set b [expr {$scale * [integrate $window_times $quadrature $start $stop]}]
    return [expr {hypot($a, $b)}]
}

# Share of the drive's mean square in its component at f0
proc carrier_share {times source start stop omega} {
    set squares [lmap value $source {expr {$value * $value}}]
    set mean_square [window_mean $times $squares $start $stop]
    if {!($mean_square > 0)} {return 0.0}
    set amplitude [harmonic_amplitude $times $source $start $stop $omega 1]
    return [expr {0.5 * $amplitude ** 2 / $mean_square}]
}

proc rail_power {times voltages currents start stop} {
    lassign [window_range $times $start $stop] low high
    set power {}
    foreach v [lrange $voltages $low $high] i [lrange $currents $low $high] {
        lappend power [expr {-$v * $i}]
    }
    set integral [integrate [lrange $times $low $high] $power $start $stop]
    return [expr {$integral / ($stop - $start)}]
}

# Names of the coils' loss figures
set coil_roles {xlch choke xlf feed xlm match xlt trap xls series xlg input xlr gate}

proc coil_figure {path} {
    global coil_roles
    set name [lindex [split $path .] end]
    if {[dict exists $coil_roles $name]} {return loss_[dict get $coil_roles $name]_mw}
    return loss_${name}_mw
}

# Columns that the loss audit reads
proc loss_columns {netlist} {
    set coils [coil_loss_vectors $netlist]
    if {[dict size $coils] == 0} {error "the netlist has no coil"}
    set stage {}
    foreach device [stage_devices $netlist] {
        lassign $device name model kind d g s
        lappend stage [list $name $kind [channel_current_vector $device] $d $s]
    }
    set loads [lmap instance [cell_instances $netlist pa_load] {lindex $instance 0}]
    if {[llength $loads] == 0} {error "the netlist has no pa_load, so the stage's balance can't be formed"}
    return [dict create coils $coils stage $stage loads $loads]
}

proc wave_figures {options netlist} {
    set directory [dict get $options directory]
    set f0 [dict get $options f0]
    set rload [dict get $options rload]
    set period [expr {1.0 / $f0}]
    set omega [expr {2.0 * acos(-1) * $f0}]

    # list the columns, with the loss probes of this netlist
    set names {
        time v(rfsource) v(rfout) v(xdut.d) v(xdut.gsw)
        v(vdd) i(vvdd) v(vddd) i(vvddd) v(vddio) i(vvddio) v(vref) i(vvref)
    }
    set probes [loss_columns $netlist]
    set extra {}
    dict for {path vectors} [dict get $probes coils] {lappend extra {*}$vectors}
    foreach device [dict get $probes stage] {
        lassign $device name kind current d s
        lappend extra $current
        foreach net [list $d $s] {
            if {$net ne "0"} {lappend extra $net}
        }
    }
    set extra [lsort -unique $extra]
    set columns [read_wave [file join $directory pa_wave.txt] [concat $names $extra]]
    lassign $columns times source rfout drain gate vdd ivdd vddd ivddd vddio ivddio vref ivref
    foreach name $extra column [lrange $columns [llength $names] end] {set probe($name) $column}
    check_time $times $period
    puts [format "pa_post: pa_wave.txt, %d samples to %.3f ns" [llength $times] [expr {[lindex $times end] * 1e9}]]

    # take the last ten periods and the ten before
    set stop [lindex $times end]
    set middle [expr {$stop - 10 * $period}]
    set start [expr {$stop - 20 * $period}]

    # check that the drive runs at f0
    # A carrier other than f0 still leaks into the correlation and gives a lower figure, so
    # a drive that is not almost all at f0 over the window fails the run instead.
    set share [carrier_share $times $source $middle $stop $omega]
    if {!($share >= 0.99)} {
        error [format "v(rfsource) holds %.2f %% of its mean square at f0 = %.6g Hz over the last ten periods, under 99 %%, so the run's carrier is not f0" \
            [expr {100 * $share}] $f0]
    }

    # output power and harmonics
    foreach order {1 2 3} {
        set amplitude($order) [harmonic_amplitude $times $rfout $middle $stop $omega $order]
    }
    set earlier [harmonic_amplitude $times $rfout $start $middle $omega 1]
    if {!($amplitude(1) > 0) || !($earlier > 0)} {error "v(rfout) has no fundamental"}
    set pout_mw [expr {1e3 * $amplitude(1) ** 2 / (2.0 * $rload)}]
    set earlier_mw [expr {1e3 * $earlier ** 2 / (2.0 * $rload)}]
    set figures [dict create]
    dict set figures pout_dbm [expr {10 * log10($pout_mw)}]
    dict set figures pout_change_db [expr {10 * log10($pout_mw / $earlier_mw)}]
    foreach order {2 3} {
        if {!($amplitude($order) > 0)} {
            dict set figures h${order}_dbc -300.0
        } else {
            dict set figures h${order}_dbc [expr {20 * log10($amplitude($order) / $amplitude(1))}]
        }
    }

    # available input power
    set pin_mw [dict get $options pin_mw]
    if {$pin_mw eq ""} {
        set drive [harmonic_amplitude $times $source $middle $stop $omega 1]
        if {!($drive > 0)} {error "v(rfsource) has no fundamental"}
        set pin_mw [expr {1e3 * $drive ** 2 / (8.0 * [dict get $options rsource])}]
    }
    dict set figures pin_mw $pin_mw

    # supply power by rail
    set rail_vdd [rail_power $times $vdd $ivdd $middle $stop]
    set rail_vddd [rail_power $times $vddd $ivddd $middle $stop]
    set rail_vddio [rail_power $times $vddio $ivddio $middle $stop]
    set rail_vref [rail_power $times $vref $ivref $middle $stop]
    set psupply_mw [expr {1e3 * ($rail_vdd + $rail_vddd + $rail_vddio + $rail_vref)}]
    if {!($psupply_mw > 0)} {error [format "supplies deliver %.4g mW, no PAE can be formed" $psupply_mw]}
    dict set figures psupply_mw $psupply_mw
    dict set figures pdriver_mw [expr {1e3 * $rail_vddd}]
    dict set figures pbias_mw [expr {1e3 * ($rail_vddio + $rail_vref)}]
    dict set figures pae_pct [expr {100 * ($pout_mw - $pin_mw) / $psupply_mw}]
    if {!($rail_vdd > 0)} {error [format "VDD delivers %.4g mW, no drain efficiency can be formed" [expr {1e3 * $rail_vdd}]]}
    dict set figures drain_eff_pct [expr {100 * $pout_mw / (1e3 * $rail_vdd)}]

    # coil losses from the power of their resistors
    set notes [list [format "pa_post: the drive holds %.3f %% of its mean square at %.6g Hz" [expr {100 * $share}] $f0]]
    set load_coils_mw 0.0
    dict for {path vectors} [dict get $probes coils] {
        set loss 0.0
        foreach vector $vectors {
            set loss [expr {$loss + 1e3 * [window_mean $times $probe($vector) $middle $stop]}]
        }
        set name [coil_figure $path]
        if {[dict exists $figures $name]} {error "two coils give $name, the second is $path"}
        dict set figures $name $loss
        lappend notes "pa_post: $name from $path"
        foreach load [dict get $probes loads] {
            if {[string first $load. $path] == 0} {set load_coils_mw [expr {$load_coils_mw + $loss}]}
        }
    }

    # stage loss from the VDD balance
    # Every harmonic that reaches the load counts, so the mean square of v(rfout) is used.
    set squares [lmap value $rfout {expr {$value * $value}}]
    set pload_mw [expr {1e3 * [window_mean $times $squares $middle $stop] / $rload}]
    set stage_mw [expr {1e3 * $rail_vdd - $load_coils_mw - $pload_mw}]
    dict set figures pload_mw $pload_mw
    dict set figures loss_stage_mw $stage_mw

    # M1 and M2 from their channel currents
    set stage [dict get $probes stage]
    if {[llength $stage] == 0} {
        lappend notes "pa_post: pa_cascode holds no kit device, so the stage's loss is not split"
    } else {
        set split [dict create lv 0.0 hv 0.0]
        foreach device $stage {
            lassign $device name kind current d s
            set drain_values [expr {$d eq "0" ? [lrepeat [llength $times] 0.0] : $probe($d)}]
            set source_values [expr {$s eq "0" ? [lrepeat [llength $times] 0.0] : $probe($s)}]
            # Take the magnitude, because PSP gives ids in its own forward sense and Magic
            # extracts every other finger with drain and source swapped.
            set power [lmap i $probe($current) vd $drain_values vs $source_values {expr {abs($i * ($vd - $vs))}}]
            dict set split $kind [expr {[dict get $split $kind] + 1e3 * [window_mean $times $power $middle $stop]}]
        }
        dict set figures loss_m1_mw [dict get $split lv]
        dict set figures loss_m2_mw [dict get $split hv]
        dict set figures loss_residue_mw [expr {$stage_mw - [dict get $split lv] - [dict get $split hv]}]
        lappend notes "pa_post: loss_m1_mw from [llength [lsearch -all -index 1 $stage lv]] lv and loss_m2_mw from [llength [lsearch -all -index 1 $stage hv]] hv devices of pa_cascode"
    }

    # drain peak in the last window
    lassign [window_range $times $middle $stop] low high
    set window_times [lrange $times $low $high]
    set window_drain [lrange $drain $low $high]
    set window_gate [lrange $gate $low $high]
    set peak -Inf
    foreach t $window_times v $window_drain {
        if {$t >= $middle && $v > $peak} {set peak $v}
    }
    if {!($peak > 0)} {error "v(xdut.d) never rises above 0 V in the last window"}
    dict set figures vdpeak_v $peak

    # drain voltage at each switch turn-on
    set threshold [expr {0.5 * [window_mean $times $vdd $middle $stop]}]
    set worst -Inf
    set turn_ons 0
    for {set i 1} {$i < [llength $window_times]} {incr i} {
        set g0 [lindex $window_gate [expr {$i - 1}]]
        set g1 [lindex $window_gate $i]
        if {$g0 < $threshold && $g1 >= $threshold} {
            set t0 [lindex $window_times [expr {$i - 1}]]
            set t1 [lindex $window_times $i]
            set fraction [expr {($threshold - $g0) / ($g1 - $g0)}]
            set crossing [expr {$t0 + $fraction * ($t1 - $t0)}]
            if {$crossing < $middle} continue
            set d0 [lindex $window_drain [expr {$i - 1}]]
            set d1 [lindex $window_drain $i]
            set percent [expr {100.0 * ($d0 + $fraction * ($d1 - $d0)) / $peak}]
            if {$percent > $worst} {
                set worst $percent
                set worst_time $crossing
            }
            incr turn_ons
        }
    }
    if {$turn_ons == 0} {
        error [format "v(xdut.gsw) never rises through %.3f V in the last window" $threshold]
    }
    dict set figures vturnon_pct $worst

    # share of the last window with the switch gate above half the supply
    set above [lmap v $gate {expr {$v >= $threshold ? 1.0 : 0.0}}]
    dict set figures on_time_pct [expr {100.0 * [window_mean $times $above $middle $stop]}]
    lappend notes [format "pa_post: %d turn-ons in the last window, the worst at %.4f ns" $turn_ons [expr {$worst_time * 1e9}]]
    return [list $figures $notes]
}

# VG settled under drive
# The start run leaves VG at its operating value, and the full run presets it higher by
# about the drop that the drive start gives. Over the same windows after t = 0 both
# recover towards one settled value with one slow time constant (the bias, about 250 ns),
# so the ratio of their differences in two windows gives the recovery per window, and
# the full run's own two windows then give the settled value. The windows start near 40 ns,
# because a faster part of the start (about 16 ns, under 0.5 mV) is common to both runs
# and would be read as the slow recovery.
proc window_of {path times values start stop} {
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error [format "%s covers %.3f to %.3f ns, not %.3f to %.3f ns" [file tail $path] \
            [expr {[lindex $times 0] * 1e9}] [expr {[lindex $times end] * 1e9}] [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    }
    return [window_mean $times $values $start $stop]
}

proc settle_figures {options} {
    set directory [dict get $options directory]
    set period [expr {1.0 / [dict get $options f0]}]

    # take windows of whole periods that end at 60 ns
    # VG carries tens of mV of ripple at f0, and the settled value multiplies a window's
    # error about 30 times, so a window that cuts a period would read the ripple as drift.
    set count [expr {int(floor(10e-9 / $period + 1e-6))}]
    set windows [list [expr {60e-9 - 2 * $count * $period}] [expr {60e-9 - $count * $period}] 60e-9]
    foreach run {start full} {
        set path [file join $directory vg_$run.txt]
        lassign [read_wave $path {time v(xdut.vg)}] times values
        set first($run) [window_of $path $times $values [lindex $windows 0] [lindex $windows 1]]
        set second($run) [window_of $path $times $values [lindex $windows 1] [lindex $windows 2]]
    }

    # recovery per window from the difference of the two runs
    set offset [expr {$first(full) - $first(start)}]
    if {abs($offset) < 1e-3} {
        error [format "the full run starts VG only %.3f mV from the start run, too close to measure its recovery" [expr {1e3 * $offset}]]
    }
    set ratio [expr {($second(full) - $second(start)) / $offset}]
    if {!($ratio > 0 && $ratio < 1)} {
        error [format "VG's offset between the runs goes from %.3f to %.3f mV, which is no decay" \
            [expr {1e3 * $offset}] [expr {1e3 * ($second(full) - $second(start))}]]
    }
    set settled [expr {$second(full) + ($second(full) - $first(full)) * $ratio / (1.0 - $ratio)}]

    # VG over the last ten periods of the measured window
    lassign [read_wave [file join $directory pa_wave.txt] {time v(xdut.vg)}] times values
    set stop [lindex $times end]
    set measured [window_mean $times $values [expr {$stop - 10 * $period}] $stop]
    set step [expr {[lindex $windows 1] - [lindex $windows 0]}]
    set figures [dict create \
        vg_settled_v $settled \
        vg_measured_v $measured \
        vg_distance_mv [expr {1e3 * abs($measured - $settled)}] \
        vg_recovery_ns [expr {-1e9 * $step / log($ratio)}]]
    set notes [list [format "pa_post: VG windows %.5f, %.5f V (start run) and %.5f, %.5f V (full run)" \
        $first(start) $second(start) $first(full) $second(full)]]
    return [list $figures $notes]
}

# Raw file reading

proc read_raw_header {path} {
    set channel [open $path rb]
    set size [file size $path]
    set header ""
    set marker -1
    while {$marker < 0 && ![eof $channel] && [string length $header] < 64000000} {
        append header [read $channel 65536]
        set marker [string first "Binary:\n" $header]
        if {$marker < 0 && [string first "Values:\n" $header] >= 0} {
            close $channel
            error "[file tail $path] is an ASCII raw file, write it in binary"
        }
    }
    close $channel
    if {$marker < 0} {error "[file tail $path] has no Binary: section"}
    set offset [expr {$marker + 8}]
    set text [encoding convertfrom iso8859-1 [string range $header 0 [expr {$marker - 1}]]]

    set flags ""
    set count -1
    set points -1
    set names {}
    set in_variables 0
    foreach line [split $text \n] {
        if {$in_variables} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] >= 3 && [string is integer -strict [lindex $fields 0]]} {
                lappend names [string tolower [lindex $fields 1]] [string tolower [lindex $fields 2]]
                continue
            }
            set in_variables 0
        }
        if {[regexp {^Flags:\s*(.*)$} $line -> value]} {set flags [string trim $value]}
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> value]} {set count $value}
        if {[regexp {^No\. Points:\s*(\d+)} $line -> value]} {set points $value}
        if {[string match Variables:* $line]} {set in_variables 1}
    }
    if {$count <= 0 || $points <= 0} {error "[file tail $path] has no variable or point count"}
    if {[llength $names] != 2 * $count} {
        error "[file tail $path] lists [expr {[llength $names] / 2}] variables, its header says $count"
    }
    if {[string match *complex* $flags]} {error "[file tail $path] holds complex data, not a transient"}
    if {[lindex $names 0] ne "time"} {error "[file tail $path] is not a transient (scale [lindex $names 0])"}

    set expected [expr {$offset + 8 * $count * $points}]
    if {$size < $expected} {
        error "[file tail $path] is truncated: $size bytes, $expected expected for $points points"
    }
    if {$size > $expected} {
        error "[file tail $path] has [expr {$size - $expected}] bytes after its first plot, write one plot a file"
    }

    # map node names to columns
    set columns [dict create]
    set index 0
    foreach {name type} $names {
        if {$type eq "voltage"} {
            regexp {^v\((.*)\)$} $name -> name
            dict set columns $name $index
        }
        incr index
    }
    return [list $offset $count $points $columns]
}

# Terminals of a device as the scan sees them: gate, both diffusions in a fixed order, polarity
# The kit's MOS is symmetric, so its source is taken at each instant as the diffusion at the
# lower potential (NMOS) or the higher one (PMOS), whichever one the netlist names the source.
# An extraction that merges fingers writes each device in one orientation only.
proc stress_key {device} {
    lassign $device name model kind d g s
    set polarity [expr {[string match *pmos $model] ? "p" : "n"}]
    return [list $g {*}[lsort [list $d $s]] $polarity]
}

proc stress_scan {path devices} {
    lassign [read_raw_header $path] offset count points columns

    # list the terminals to watch
    set keys {}
    set missing {}
    foreach device $devices {
        lassign $device name model kind d g s
        foreach net [list $d $g $s] {
            if {$net ne "0" && ![dict exists $columns $net]} {
                lappend missing "$net (device $name)"
            }
        }
        lappend keys [stress_key $device]
    }
    if {[llength $missing] > 0} {
        error "[file tail $path] lacks nodes: [join [lrange [lsort -unique $missing] 0 9] {, }]"
    }
    set keys [lsort -unique $keys]

    # build the scan loop for these devices
    set variables {}
    for {set i 0} {$i < $count} {incr i} {lappend variables v$i}
    set state {}
    set body ""
    set k 0
    foreach key $keys {
        lassign $key gate first second polarity
        set operands {}
        foreach net [list $gate $first $second] {
            if {$net eq "0"} {lappend operands 0.0} else {lappend operands "\$v[dict get $columns $net]"}
        }
        lassign $operands vg va vb
        lassign [expr {$polarity eq "n" ? {min max} : {max min}}] source_pick drain_pick
        append body "set s \[expr {$source_pick\($va, $vb\)}\]\n"
        append body "set d \[expr {$drain_pick\($va, $vb\)}\]\n"
        append body "if {abs($vg - \$s) > \$s$k} {set s$k \[expr {abs($vg - \$s)}\]; set ts$k \$v0}\n"
        append body "if {abs($vg - \$d) > \$d$k} {set d$k \[expr {abs($vg - \$d)}\]; set td$k \$v0}\n"
        lappend state s$k ts$k d$k td$k
        incr k
    }
    set script "lassign \$state $state\nforeach {$variables} \$values {\n$body}\nreturn \[list \$[join $state { $}]\]"

    # read the data in chunks
    set values_now {}
    foreach key $keys {lappend values_now -1.0 0.0 -1.0 0.0}
    set lambda [list {state values} $script]
    set channel [open $path rb]
    seek $channel $offset
    set chunk 4096
    set remaining $points
    while {$remaining > 0} {
        set take [expr {min($chunk, $remaining)}]
        set bytes [read $channel [expr {8 * $count * $take}]]
        if {[string length $bytes] != 8 * $count * $take} {
            close $channel
            error "[file tail $path] ended early"
        }
        binary scan $bytes q* values
        set values_now [apply $lambda $values_now $values]
        incr remaining -$take
    }
    close $channel

    set result [dict create]
    foreach key $keys {source_peak source_when drain_peak drain_when} $values_now {
        dict set result $key [dict create vgs [list $source_peak $source_when] vgd [list $drain_peak $drain_when]]
    }
    return $result
}

proc stress_figures {directory} {
    set files [lsort [glob -nocomplain -directory $directory stress_*.raw]]
    if {[llength $files] == 0} {error "no stress_*.raw file in $directory"}
    lassign [find_devices $directory] devices leaves
    foreach kind {lv hv} {set counts($kind) 0}
    foreach device $devices {incr counts([lindex $device 2])}
    foreach kind {lv hv} {
        if {$counts($kind) == 0} {error "the netlist has no sg13_${kind} device"}
    }
    puts "pa_post: $counts(lv) lv and $counts(hv) hv devices in [llength $files] stress files"
    if {[dict size $leaves] > 0} {
        puts "pa_post: cells not in the deck, taken as kit leaves: [lsort [dict keys $leaves]]"
    }
    global skipped_includes
    if {[llength $skipped_includes] > 0} {
        puts "pa_post: includes outside the run folder, not read: [lsort -unique $skipped_includes]"
    }

    foreach name {vgs_lv_v vgd_lv_v vgs_hv_v vgd_hv_v} {set worst($name) {-1.0 "" "" 0}}
    foreach path $files {
        set peaks [stress_scan $path $devices]
        foreach device $devices {
            lassign $device name model kind d g s
            set device_peaks [dict get $peaks [stress_key $device]]
            foreach quantity {vgs vgd} {
                lassign [dict get $device_peaks $quantity] peak when
                set figure ${quantity}_${kind}_v
                if {$peak > [lindex $worst($figure) 0]} {
                    set worst($figure) [list $peak $name [file tail $path] $when]
                }
            }
        }
    }

    set figures [dict create stress_files [llength $files] stress_devices_lv $counts(lv) stress_devices_hv $counts(hv)]
    set notes {}
    foreach name {vgs_lv_v vgd_lv_v vgs_hv_v vgd_hv_v} {
        lassign $worst($name) peak device file when
        dict set figures $name $peak
        lappend notes [format "pa_post: %s peak from %s in %s at %.4f ns" $name $device $file [expr {$when * 1e9}]]
    }
    return [list $figures $notes]
}

# Print name = value lines, integers as they are
proc print_figures {figures} {
    dict for {name value} $figures {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

# Main

# Stop here when another script sources this one for its procedures
if {[file normalize [info script]] ne [file normalize $::argv0]} return

if {[catch {
    set options [parse_arguments $argv]
    set netlist [read_netlist [dict get $options directory]]
    lassign [wave_figures $options $netlist] wave_values wave_notes
    lassign [stress_figures [dict get $options directory]] stress_values stress_notes
    set settle_values {}
    set settle_notes {}
    if {[dict get $options settle]} {
        lassign [settle_figures $options] settle_values settle_notes
    }
} message]} {
    puts stderr "pa_post: error: $message"
    exit 1
}

foreach line [concat $wave_notes $stress_notes $settle_notes] {puts $line}
print_figures [dict merge $wave_values $stress_values $settle_values]
