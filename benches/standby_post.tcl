# Standby, EN and driver start figures

source [file join [file dirname [info script]] pa_post.tcl]

set standby_columns {time v(en) v(xdut.gsw) v(xdut.vg) v(vddd)}
set vg_up_v 0.5

proc standby_usage {} {
    error "usage: tclsh standby_post.tcl ?DIR? (DIR defaults to \$SIGNOFF_DIR)"
}

proc standby_arguments {arguments} {
    if {[llength $arguments] > 1 || [string match -* [lindex $arguments 0]]} standby_usage
    set directory [lindex $arguments 0]
    if {$directory eq "" && [info exists ::env(SIGNOFF_DIR)]} {set directory $::env(SIGNOFF_DIR)}
    if {$directory eq ""} standby_usage
    if {![file isdirectory $directory]} {error "run folder $directory does not exist"}
    return $directory
}

# Read one case and check its time axis
proc read_standby {path} {
    global standby_columns
    set columns [read_wave $path $standby_columns]
    set times [lindex $columns 0]
    set previous [lindex $times 0]
    set line 2
    foreach time [lrange $times 1 end] {
        incr line
        if {!($time > $previous)} {
            error [format "%s time does not increase at line %d (%.6g s after %.6g s)" \
                [file tail $path] $line $time $previous]
        }
        set previous $time
    }
    return $columns
}

# Part of one sample step where a linear quantity is above zero
proc above_span {t0 t1 f0 f1} {
    if {$f0 > 0 && $f1 > 0} {return [list $t0 $t1]}
    if {$f0 <= 0 && $f1 <= 0} {return {}}
    set crossing [expr {$t0 + $f0 / ($f0 - $f1) * ($t1 - $t0)}]
    if {$f0 > 0} {return [list $t0 $crossing]}
    return [list $crossing $t1]
}

# Intervals with both quantities above zero, ends interpolated
proc high_intervals {times first second} {
    set intervals {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set previous [expr {$i - 1}]
        set t0 [lindex $times $previous]
        set t1 [lindex $times $i]
        set one [above_span $t0 $t1 [lindex $first $previous] [lindex $first $i]]
        set other [above_span $t0 $t1 [lindex $second $previous] [lindex $second $i]]
        if {[llength $one] == 0 || [llength $other] == 0} continue
        set start [expr {max([lindex $one 0], [lindex $other 0])}]
        set stop [expr {min([lindex $one 1], [lindex $other 1])}]
        if {!($stop > $start)} continue
        if {[llength $intervals] > 0 && [lindex $intervals end 1] == $start} {
            lset intervals end 1 $stop
        } else {
            lappend intervals [list $start $stop]
        }
    }
    return $intervals
}

# Upward crossings of zero
proc rising_crossings {times values} {
    set crossings {}
    set t0 [lindex $times 0]
    set f0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] f1 [lrange $values 1 end] {
        if {$f0 < 0 && $f1 >= 0} {
            lappend crossings [expr {$t0 + $f0 / ($f0 - $f1) * ($t1 - $t0)}]
        }
        set t0 $t1
        set f0 $f1
    }
    return $crossings
}

proc standby_figures {files} {
    global vg_up_v
    set vg_up 0
    set gsw_high 0
    set longest {-1.0 "" 0.0}
    set slowest {-1.0 ""}
    set notes {}
    set stalled {}
    foreach path $files {
        set name [file tail $path]
        lassign [read_standby $path] times en gsw vg vddd
        puts [format "standby_post: %s, %d samples to %.3f ns" $name [llength $times] [expr {[lindex $times end] * 1e9}]]

        # measure EN and GSW against half of VDDD at the same instant
        set en_level [lmap v $en d $vddd {expr {$v - 0.5 * $d}}]
        set gsw_level [lmap v $gsw d $vddd {expr {$v - 0.5 * $d}}]
        set vg_level [lmap v $vg {expr {$v - $vg_up_v}}]
        foreach level $vg_level {if {$level > 0} {set vg_up 1}}
        foreach level $gsw_level {if {$level > 0} {set gsw_high 1}}

        # longest GSW high with VG up
        foreach interval [high_intervals $times $gsw_level $vg_level] {
            lassign $interval start stop
            if {$stop - $start > [lindex $longest 0]} {
                set longest [list [expr {$stop - $start}] $name $start]
            }
        }

        # GSW start after the last EN rise
        set rises [rising_crossings $times $en_level]
        if {[llength $rises] == 0} {
            lappend notes "standby_post: $name, EN does not rise"
            continue
        }
        set en_rise [lindex $rises end]
        set drive_rise ""
        foreach crossing [rising_crossings $times $gsw_level] {
            if {$crossing > $en_rise} {
                set drive_rise $crossing
                break
            }
        }
        if {$drive_rise eq ""} {
            lappend stalled [format "%s: v(xdut.gsw) never rises through half of v(vddd) after v(en) rises at %.4f ns, so the driver never started" \
                $name [expr {$en_rise * 1e9}]]
            continue
        }
        set delay [expr {$drive_rise - $en_rise}]
        set count [expr {[llength $rises] == 1 ? "" : " [llength $rises] times, the last"}]
        lappend notes [format "standby_post: %s, EN rises%s at %.4f ns and GSW %.4f ns later" \
            $name $count [expr {$en_rise * 1e9}] [expr {$delay * 1e9}]]
        if {$delay > [lindex $slowest 0]} {set slowest [list $delay $name]}
    }

    # refuse runs that never reach the states measured
    if {!$vg_up} {error "v(xdut.vg) never rises above $vg_up_v V in any standby file"}
    if {!$gsw_high} {error "v(xdut.gsw) never rises above half of v(vddd) in any standby file"}
    if {[lindex $longest 1] eq ""} {
        error "v(xdut.gsw) is never above half of v(vddd) while v(xdut.vg) is above $vg_up_v V"
    }
    if {[llength $stalled] > 0} {error [join $stalled "; "]}
    if {[lindex $slowest 1] eq ""} {error "v(en) never rises through half of v(vddd) in any standby file"}

    lassign $longest high_time high_file high_start
    lassign $slowest delay delay_file
    lappend notes [format "standby_post: gsw_high_ns from %s, starting at %.4f ns" $high_file [expr {$high_start * 1e9}]]
    lappend notes "standby_post: en_to_drive_ns from $delay_file"
    set figures [dict create gsw_high_ns [expr {$high_time * 1e9}] en_to_drive_ns [expr {$delay * 1e9}]]
    return [list $figures $notes]
}

# Main

if {[catch {
    set directory [standby_arguments $argv]
    set files [lsort [glob -nocomplain -directory $directory standby_*.txt]]
    if {[llength $files] == 0} {error "no standby_*.txt file in $directory"}
    lassign [standby_figures $files] standby_values standby_notes
    lassign [stress_figures $directory] stress_values stress_notes
} message]} {
    puts stderr "standby_post: error: $message"
    exit 1
}

# Print the stress notes under this script's name
set stress_notes [lmap note $stress_notes {regsub {^pa_post: } $note {standby_post: }}]
foreach line [concat $standby_notes $stress_notes] {puts $line}
print_figures [dict merge $stress_values $standby_values]
