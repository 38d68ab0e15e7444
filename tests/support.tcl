# Shared test procedures

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# Keep a signoff run folder from standing in for a missing argument
unset -nocomplain env(SIGNOFF_DIR)

# Make an empty folder for one case
proc scratch {name} {
    global scratch_root
    set path [file join $scratch_root $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# Run a command and keep its exit code, output and errors
proc run {args} {
    global scratch_root
    set error_file [file join $scratch_root stderr.txt]
    set code [catch {exec {*}$args 2> $error_file} output options]
    set errors ""
    if {[file exists $error_file]} {
        set channel [open $error_file r]
        set errors [string trim [read $channel]]
        close $channel
    }
    set status 0
    if {$code} {
        set status 1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set status [lindex $error_code 2]
        } elseif {[lindex $error_code 0] ne "NONE"} {
            set status 127
            set errors "$errors $output"
            set output ""
        }
    }
    return [dict create status $status output $output errors $errors]
}

source [file join $root doc text.tcl]

# Copy a case file with placeholders filled in
proc fill_case {name target mapping} {
    global cases
    write_text $target [string map $mapping [read_text [file join $cases $name]]]
}

# Collect the name = number lines of a run
proc figures {result} {
    set values [dict create]
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc expect_success {result} {
    if {[dict get $result status] != 0} {
        error "exit [dict get $result status]: [dict get $result errors]"
    }
}

proc expect_near {values name expected tolerance} {
    if {![dict exists $values $name]} {error "$name was not printed"}
    set value [dict get $values $name]
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error [format "%s = %s, expected %.6g within %.3g" $name $value $expected $tolerance]
    }
}

proc expect_line {result pattern} {
    if {![regexp -line -- $pattern [dict get $result output]]} {
        error "no line matches '$pattern'"
    }
}

# A failure must exit non-zero, say why and print no figure
proc expect_failure {result pattern} {
    if {[dict get $result status] == 0} {error "exited 0, a failure was expected"}
    if {![regexp -nocase -- $pattern [dict get $result errors]]} {
        error "message '[dict get $result errors]' does not match '$pattern'"
    }
    if {[dict size [figures $result]] > 0} {
        error "printed figures although it failed: [dict keys [figures $result]]"
    }
}

proc ngspice_run {directory deck} {
    set here [pwd]
    cd $directory
    set result [run ngspice -b -n $deck]
    cd $here
    if {[dict get $result status] != 0} {
        error "ngspice failed on $deck: [dict get $result errors]"
    }
    return $result
}
