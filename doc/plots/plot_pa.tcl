# Plots of a pa run

# read arguments
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/plots/plot_pa.tcl RUN_DIR OUT_PNG"
    exit 2
}
lassign $argv run_dir out_png
set wave [file join $run_dir pa_wave.txt]
set raw [file join $run_dir stress_full.raw]
foreach path [list $wave $raw] {
    if {![file readable $path]} {
        puts stderr "plot_pa: no $path"
        exit 1
    }
}

# find the columns
set handle [open $wave]
set header [gets $handle]
close $handle
set names [regexp -all -inline {\S+} $header]
foreach {key name} {time time out v(rfout) drain v(xdut.d) gate v(xdut.gsw)} {
    set position [lsearch -exact $names $name]
    if {$position < 0} {
        puts stderr "plot_pa: $wave has no column $name"
        exit 1
    }
    set column($key) [expr {$position + 1}]
}

# last three periods at 2.4 GHz
set period [expr {1.0 / 2.4e9}]
set handle [open "|tail -n 1 $wave"]
set last [lindex [regexp -all -inline {\S+} [gets $handle]] 0]
close $handle
set start [expr {$last - 3 * $period}]

# Read the header of a binary raw file
proc raw_header {path} {
    set handle [open $path rb]
    set names {}
    set count 0
    set points 0
    set in_variables 0
    while {[gets $handle line] >= 0} {
        if {$line eq "Binary:"} break
        if {$in_variables && [regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> index name type]} {
            lappend names $name
            continue
        }
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> value]} {set count $value}
        if {[regexp {^No\. Points:\s*(\d+)} $line -> value]} {set points $value}
        if {[string match Variables:* $line]} {set in_variables 1}
    }
    set offset [tell $handle]
    close $handle
    if {$line ne "Binary:"} {error "[file tail $path] is not a binary raw file"}
    if {$count == 0 || [llength $names] != $count} {error "[file tail $path] lists [llength $names] of $count variables"}
    if {[file size $path] != $offset + 8 * $count * $points} {error "[file tail $path] does not hold $points points"}
    return [list $offset $count $points $names]
}

# Read two vectors of a raw file from time START on
# The read goes back from the end in growing blocks, because the raw file of
# an extracted core holds hundreds of vectors over the whole run.
proc raw_tail {path name start} {
    lassign [raw_header $path] offset count points names
    set index [lsearch -exact $names $name]
    if {$index < 0} {set index [lsearch -exact $names v($name)]}
    if {$index < 0} {error "[file tail $path] has no vector $name"}
    set take 2000
    set handle [open $path rb]
    while 1 {
        set take [expr {min($take, $points)}]
        seek $handle [expr {$offset + 8 * $count * ($points - $take)}]
        binary scan [read $handle [expr {8 * $count * $take}]] q* values
        if {[lindex $values 0] <= $start || $take == $points} break
        set take [expr {2 * $take}]
    }
    close $handle
    set rows {}
    for {set point 0} {$point < $take} {incr point} {
        set time [lindex $values [expr {$point * $count}]]
        if {$time >= $start} {lappend rows [list $time [lindex $values [expr {$point * $count + $index}]]]}
    }
    return $rows
}

# view of the simulated core
set netlists [file normalize [file join $run_dir .. .. .. netlists]]
if {[file exists [file join $netlists pa_cascode.spice]]} {
    set view "pa_cascode extracted"
} elseif {[file exists [file join $netlists pa_cascode.schematic.spice]]} {
    set view "pa_cascode schematic"
} else {
    puts stderr "plot_pa: no pa_cascode netlist in $netlists"
    exit 1
}
set date [clock format [file mtime $wave] -format %Y-%m-%d -gmt 1]

# write mid from the stress file
puts "plot_pa: waveforms of $run_dir"
set mid_data [file rootname $out_png].mid.txt
if {[catch {set rows [raw_tail $raw xdut.xcas.mid $start]} message]} {
    puts stderr "plot_pa: $message"
    exit 1
}
set handle [open $mid_data w]
foreach row $rows {puts $handle [join $row " "]}
close $handle

# write the waveform plot
set script [file rootname $out_png].gp
set handle [open $script w]
puts $handle "set terminal pngcairo size 800,450 font ',10' noenhanced"
puts $handle "set output '$out_png'"
puts $handle "set title \"Drain and mid of the [file tail [file dirname $run_dir]] bench at [file tail $run_dir], last three periods, $view\\nrun of $date in $run_dir\""
puts $handle "set xlabel 'time (ns)'"
puts $handle "set ylabel 'voltage (V)'"
puts $handle "set grid"
puts $handle "set xrange \[0:[expr {3 * $period * 1e9}]\]"
puts $handle "set key outside right"
puts $handle "plot '$wave' every ::1 using ((\$$column(time)-$start)*1e9):(\$$column(time) >= $start ? \$$column(drain) : 1/0) with lines title 'drain', \\"
puts $handle "     '$mid_data' using ((\$1-$start)*1e9):2 with lines title 'mid', \\"
puts $handle "     '$wave' every ::1 using ((\$$column(time)-$start)*1e9):(\$$column(time) >= $start ? \$$column(gate) : 1/0) with lines title 'switch gate', \\"
puts $handle "     '' every ::1 using ((\$$column(time)-$start)*1e9):(\$$column(time) >= $start ? \$$column(out) : 1/0) with lines title 'load'"
close $handle
set status [catch {exec gnuplot $script} message]
file delete $script $mid_data
if {$status} {
    puts stderr "plot_pa: gnuplot failed: $message"
    exit 1
}
puts "plot_pa: wrote $out_png"
