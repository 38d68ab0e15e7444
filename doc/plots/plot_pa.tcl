# Plots of a pa run

# read arguments
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/plots/plot_pa.tcl RUN_DIR OUT_PNG"
    exit 2
}
lassign $argv run_dir out_png
set wave [file join $run_dir pa_wave.txt]
if {![file readable $wave]} {
    puts stderr "plot_pa: no $wave"
    exit 1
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

# write the waveform plot
puts "plot_pa: waveforms of $run_dir"
set script [file rootname $out_png].gp
set handle [open $script w]
puts $handle "set terminal pngcairo size 720,400 font ',10'"
puts $handle "set output '$out_png'"
puts $handle "set xlabel 'time (ns)'"
puts $handle "set ylabel 'voltage (V)'"
puts $handle "set grid"
puts $handle "set xrange \[0:[expr {3 * $period * 1e9}]\]"
puts $handle "set key outside right"
puts $handle "plot '$wave' every ::1 using ((\$$column(time)-$start)*1e9):(\$$column(time) >= $start ? \$$column(drain) : 1/0) with lines title 'drain', \\"
puts $handle "     '' every ::1 using ((\$$column(time)-$start)*1e9):(\$$column(time) >= $start ? \$$column(gate) : 1/0) with lines title 'switch gate', \\"
puts $handle "     '' every ::1 using ((\$$column(time)-$start)*1e9):(\$$column(time) >= $start ? \$$column(out) : 1/0) with lines title 'load'"
close $handle
exec gnuplot $script
file delete $script
puts "plot_pa: wrote $out_png"
