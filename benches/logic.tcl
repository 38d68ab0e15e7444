# pa_ctrl testbench and reset test in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc step {message} {
    puts "logic: $message"
    flush stdout
}

proc read_log {path} {
    if {![file isfile $path]} {fail "no log $path"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read one figure and the exit status that the run appended to its log
proc log_figure {path name} {
    set text [read_log $path]
    if {![regexp -line {^vvp exit status (\d+)$} $text -> status]} {fail "no exit status in $path"}
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)\\s*$" $text]
    if {[llength $values] == 0} {fail "no '$name' line in $path"}
    if {[llength $values] > 2} {fail "more than one '$name' line in $path"}
    set value [lindex $values 1]
    if {![string is integer -strict $value] || $value < 0} {fail "unparsed $name '$value' in $path"}
    return [list $value $status]
}

# Run one compiled bench and keep its output with its exit status
proc simulate {program log} {
    set code [catch {exec vvp -n $program >& $log} message options]
    set status 0
    if {$code} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {fail "vvp did not run: $message"}
        set status [lindex $error_code 2]
    }
    set channel [open $log a]
    puts $channel "vvp exit status $status"
    close $channel
}

proc compile {directory name} {
    global root
    set program [file join $directory $name.vvp]
    set log [file join $directory $name.compile.log]
    set sources [list [file join $root rtl pa_ctrl.sv] [file join $root rtl $name.sv]]
    foreach source $sources {
        if {![file isfile $source]} {fail "no source $source"}
    }
    step "compiling $name"
    if {[catch {exec iverilog -g2012 -Wall -o $program {*}$sources >& $log}]} {
        fail "iverilog failed on $name: [string trim [read_log $log]]"
    }

    # Refuse a module without its own timescale, because Icarus would pick one
    if {[regexp -nocase {timescale|time unit} [read_log $log]]} {
        fail "a module of $name has no timescale: [string trim [read_log $log]]"
    }
    return $program
}

if {[lindex $argv 0] eq "--logs"} {
    if {$argc != 2} {fail "usage: tclsh benches/logic.tcl --logs FOLDER"}
    set directory [lindex $argv 1]
} else {
    if {$argc != 1 || [lindex $argv 0] eq ""} {fail "usage: tclsh benches/logic.tcl RUN_FOLDER"}
    set directory [file normalize [lindex $argv 0]]
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {fail "$tool is not installed"}
    }
    file mkdir $directory
    foreach name {pa_ctrl_tb pa_ctrl_reset_tb} {
        set program [compile $directory $name]
        step "running $name"
        simulate $program [file join $directory $name.log]
    }
}

# Judge the bench by its count, which it prints before a normal finish
lassign [log_figure [file join $directory pa_ctrl_tb.log] failures] failures status
if {$status != 0} {fail "pa_ctrl_tb ended with exit status $status"}

# The reset test exits non-zero exactly when it counts an unknown bit
lassign [log_figure [file join $directory pa_ctrl_reset_tb.log] reset_unknowns] unknowns status
if {($status != 0) != ($unknowns > 0)} {
    fail "pa_ctrl_reset_tb counts $unknowns unknown bits but ended with exit status $status"
}

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
