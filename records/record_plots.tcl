# Plots of the amplifier records

set root [file normalize [file join [file dirname [info script]] ..]]
set records_library 1
source [file join $root records transistor_records.tcl]
set records_dir doc/records
set plots_dir doc/plots

set line_styles {model {dashtype 2 pointtype 6} extracted {dashtype 1 pointtype 7}}
set view_names {model model extracted {transistors, extracted core}}

# Run label of a record for a title
proc run_label {record view} {
    global view_names
    set run [dict get $record run]
    set date [expr {[regexp {\d{4}-\d\d-\d\d} $run date] ? $date : "undated"}]
    set command [dict get $record command]
    regexp {^(make \S+)} $command -> command
    return "[dict get $view_names $view]: $command of $date"
}

# Write the ok rows of a record as columns for gnuplot
proc write_data {path rows columns} {
    set channel [open $path w]
    foreach row $rows {
        if {[dict get $row status] ne "ok"} continue
        set fields {}
        foreach column $columns {
            if {$column eq "angle"} {
                lappend fields [reflection_angle [dict get $row phase_step]]
            } else {
                lappend fields [dict get $row $column]
            }
        }
        puts $channel [join $fields " "]
    }
    close $channel
}

# Run gnuplot on a script and remove its files
proc gnuplot_run {script temporary} {
    set status [catch {exec gnuplot << $script 2>@1} message]
    file delete {*}$temporary
    if {$status} {error "gnuplot failed: $message"}
}

# Output power and PAE against one swept column, model and transistors together
proc plot_sweep {name column xlabel title out} {
    global records_dir line_styles
    set plots {}
    set labels {}
    set temporary {}
    foreach view {model extracted} {
        set path [file join $records_dir ${view}_$name.csv]
        if {![file exists $path]} continue
        set record [read_record $path]
        set data [file join [file dirname $out] .$view.$name.dat]
        write_data $data [dict get $record rows] [list $column pout_dbm pae_pct]
        lappend temporary $data
        lappend labels [run_label $record $view]
        set style [dict get $line_styles $view]
        lappend plots "'$data' using 1:2 axes x1y1 with linespoints $style linecolor 1 title 'pout, $view'"
        lappend plots "'$data' using 1:3 axes x1y2 with linespoints $style linecolor 2 title 'PAE, $view'"
    }
    if {[llength $plots] == 0} {
        puts "record_plots: no $name record, [file tail $out] not made"
        return
    }
    set script "set terminal pngcairo size 800,500 font ',10' noenhanced\n"
    append script "set output '$out'\n"
    append script "set title \"$title\\n[join $labels {\n}]\"\n"
    append script "set xlabel '$xlabel'\nset ylabel 'output power (dBm)'\nset y2label 'PAE (%)'\n"
    append script "set ytics nomirror\nset y2tics\nset grid\nset key bottom right\n"
    # Hold the code plot's power axis to -45 dBm and up, because the model gives near -300 dBm at code 0.
    if {$name eq "code"} {append script "set yrange \[-45:15\]\n"}
    append script "plot [join $plots {, }]\n"
    gnuplot_run $script $temporary
    puts "record_plots: wrote $out"
}

# Power, PAE and drain peak over VG against the load's phase, one line per corner
proc plot_vswr {out} {
    global records_dir line_styles
    set panels {pout_dbm {output power (dBm)} pae_pct {PAE (%)} drain_over_vg_v {drain peak - VG (V)}}
    set labels {}
    set sets {}
    set temporary {}
    foreach view {model extracted} {
        set path [file join $records_dir ${view}_vswr.csv]
        if {![file exists $path]} continue
        set record [read_record $path]
        lappend labels [run_label $record $view]
        foreach corner {tt ff_cold} {
            set rows {}
            foreach row [dict get $record rows] {
                if {[dict get $row corner] eq $corner} {lappend rows $row}
            }
            if {[llength $rows] == 0} continue
            set data [file join [file dirname $out] .$view.$corner.vswr.dat]
            write_data $data $rows {angle pout_dbm pae_pct drain_over_vg_v}
            lappend temporary $data
            lappend sets [list $view $corner $data]
        }
    }
    if {[llength $sets] == 0} {
        puts "record_plots: no vswr record, [file tail $out] not made"
        return
    }
    set script "set terminal pngcairo size 960,450 font ',10' noenhanced\n"
    append script "set output '$out'\n"
    append script "set multiplot layout 1,3 title \"Amplifier into a 2:1 VSWR, reflection angle -45 degrees times phase_step\\n[join $labels {\n}]\"\n"
    append script "set xlabel 'reflection angle (degrees)'\nset xrange \[-330:15\]\nset xtics 45\nset xtics rotate by -45\nset grid\nset key below\n"
    set column 2
    foreach {figure label} $panels {
        set plots {}
        foreach set $sets {
            lassign $set view corner data
            set style [dict get $line_styles $view]
            lappend plots "'$data' using 1:$column with linespoints $style linecolor [expr {$corner eq "tt" ? 1 : 2}] title '$corner, $view'"
        }
        append script "set ylabel '$label'\nplot [join $plots {, }]\n"
        incr column
    }
    append script "unset multiplot\n"
    gnuplot_run $script $temporary
    puts "record_plots: wrote $out"
}

# The VSWR circle: each load on the reflection plane, labelled with the transistors' output power
proc plot_vswr_circle {out} {
    global records_dir
    set path [file join $records_dir extracted_vswr.csv]
    if {![file exists $path]} {
        puts "record_plots: no extracted vswr record, [file tail $out] not made"
        return
    }
    set record [read_record $path]
    set panels {}
    set temporary {}
    foreach corner {tt ff_cold} {
        set data [file join [file dirname $out] .$corner.circle.dat]
        set channel [open $data w]
        foreach row [dict get $record rows] {
            if {[dict get $row corner] ne $corner || [dict get $row status] ne "ok"} continue
            set angle [expr {[reflection_angle [dict get $row phase_step]] * acos(-1) / 180.0}]
            puts $channel [format "%.6f %.6f %.2f %.2f" [expr {cos($angle) / 3.0}] [expr {sin($angle) / 3.0}] \
                [dict get $row pout_dbm] [dict get $row drain_over_vg_v]]
        }
        close $channel
        lappend temporary $data
        lappend panels $corner $data
    }
    set script "set terminal pngcairo size 900,470 font ',10' noenhanced\n"
    append script "set output '$out'\n"
    append script "set multiplot layout 1,2 title \"2:1 VSWR circle, reflection at RFOUT, labels: output power (dBm) / drain peak - VG (V)\\n[run_label $record extracted]\"\n"
    append script "set size ratio -1\nset xrange \[-0.62:0.62\]\nset yrange \[-0.5:0.5\]\nset grid\nunset key\n"
    append script "set xlabel 'Re(reflection)'\nset ylabel 'Im(reflection)'\nset parametric\nset trange \[0:2*pi\]\n"
    foreach {corner data} $panels {
        append script "set title '$corner'\n"
        append script "plot cos(t)/3, sin(t)/3 linecolor rgb 'gray', '$data' using 1:2 with points pointtype 7 linecolor 1, "
        append script "'$data' using (\$1*1.5):(\$2*1.3):(sprintf('%.2f / %.2f', \$3, \$4)) with labels font ',8'\n"
    }
    append script "unset multiplot\n"
    gnuplot_run $script $temporary
    puts "record_plots: wrote $out"
}

# Stop here when another script reads the procedures
if {[info exists plots_library]} return

# read arguments
if {[llength $argv] ni {0 2}} {
    puts stderr "usage: tclsh records/record_plots.tcl ?RECORDS_DIR PLOTS_DIR?"
    exit 2
}
if {[llength $argv] == 2} {lassign [lmap path $argv {file normalize $path}] records_dir plots_dir}
cd $root

if {[catch {
    plot_vswr_circle [file join $plots_dir records_vswr_circle.png]
    plot_sweep code code {power-control code} {Output power and PAE against code at tt, 50 ohm} \
        [file join $plots_dir records_code.png]
    plot_sweep vdd vdd_v {VDD (V)} {Output power and PAE against VDD at tt, code 15, 50 ohm} \
        [file join $plots_dir records_vdd.png]
    plot_vswr [file join $plots_dir records_vswr.png]
} message]} {
    puts stderr "record_plots: error: $message"
    exit 1
}
