# Project test runner

set tests [file normalize [file dirname [info script]]]

# Read the listed misses
set known_misses {}
set misses_file [file join $tests known_misses.txt]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line ne ""} {lappend known_misses $line}
    }
    close $channel
}

# Make a private scratch folder
set base [expr {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch_root [file join $base hinge-tests-[pid]]
file delete -force $scratch_root
file mkdir $scratch_root

set passed 0
set failed 0
set unlisted {}
set stale {}
set ran {}

# Run one case and record it
proc record_case {interpreter file name body} {
    global passed failed unlisted stale known_misses ran
    set key "[file rootname [file tail $file]]: $name"
    lappend ran $key
    set listed [expr {$key in $known_misses}]
    set start [clock milliseconds]
    set code [catch {interp eval $interpreter $body} message]
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {$code == 0} {
        incr passed
        if {$listed} {
            lappend stale $key
            puts "  pass  $key (${seconds} s), but listed as a known miss"
        } else {
            puts "  pass  $key (${seconds} s)"
        }
    } else {
        incr failed
        if {$listed} {
            puts "  FAIL  $key (${seconds} s), known miss: $message"
        } else {
            lappend unlisted $key
            puts "  FAIL  $key (${seconds} s): $message"
        }
    }
    flush stdout
}

# Run each test file in its own interpreter
set test_files [lsort [glob -nocomplain -directory $tests test_*.tcl]]
if {[llength $test_files] == 0} {
    puts "no test_*.tcl file in $tests"
    exit 1
}
foreach file $test_files {
    puts "[file tail $file]"
    flush stdout
    set interpreter [interp create]
    interp alias $interpreter case {} record_case $interpreter $file
    $interpreter eval [list set scratch_root $scratch_root]
    $interpreter eval [list set argv0 $file]
    if {[catch {
        $interpreter eval [list source [file join $tests support.tcl]]
        $interpreter eval [list source $file]
    } message]} {
        incr failed
        set key "[file rootname [file tail $file]]: setup"
        lappend ran $key
        if {$key ni $known_misses} {lappend unlisted $key}
        puts "  FAIL  $key: $message"
    }
    interp delete $interpreter
}

# Clean up and report
if {[llength $unlisted] == 0} {
    file delete -force $scratch_root
} else {
    puts "scratch files kept in $scratch_root"
}
foreach key $known_misses {
    if {$key ni $ran} {lappend stale $key}
}
foreach key $stale {
    puts "known_misses.txt lists '$key', which did not fail: remove it"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0 || [llength $stale] > 0}]
