# Routing and slack figures of the pa_ctrl flow

proc fail {message} {
    puts stderr "flow report: $message"
    exit 1
}

proc read_report {path} {
    if {![file isfile $path]} {fail "no report $path"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Take the count of the last detailed-route iteration
proc route_violations {log_path drc_path} {
    set count ""
    foreach line [split [read_report $log_path] \n] {
        if {[regexp {DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$} $line -> value]} {
            if {![string is integer -strict $value] || $value < 0} {fail "unparsed violation count '$value' in $log_path"}
            set count $value
        }
    }
    if {$count eq ""} {fail "no detailed-route violation count in $log_path"}

    # Cross-check the count against the final report's entries
    set entries [regexp -all -line {^\s*violation type:} [read_report $drc_path]]
    if {$entries != $count} {
        fail "$log_path counts $count violations but $drc_path lists $entries"
    }
    return $count
}

# Find the worst setup and hold slack in one corner's report
proc worst_slacks {path} {
    set text [read_report $path]
    if {![regexp -line {^\s*time 1ns\s*$} $text]} {fail "$path does not give its times in ns"}
    set type ""
    set worst [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*Path Type:\s*(\S+)\s*$} $line -> value]} {
            if {$value ni {max min}} {fail "unknown path type '$value' in $path"}
            set type $value
        } elseif {[regexp {slack} $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack]
                    || ![string is double -strict $slack]} {
                fail "unparsed slack line '[string trim $line]' in $path"
            }
            if {$type eq ""} {fail "slack before any path type in $path"}
            if {![dict exists $worst $type] || $slack < [dict get $worst $type]} {
                dict set worst $type $slack
            }
            set type ""
        }
    }
    foreach type {max min} {
        if {![dict exists $worst $type]} {fail "no $type path in $path"}
    }
    return $worst
}

if {$argc != 4} {
    fail "usage: tclsh flow/report.tcl ROUTE_LOG DRC_REPORT SLOW_TIMING FAST_TIMING"
}
lassign $argv log_path drc_path slow_path fast_path

set violations [route_violations $log_path $drc_path]
set slow [worst_slacks $slow_path]
set fast [worst_slacks $fast_path]

puts "route_violations = $violations"
puts "setup_slack_slow_ns = [dict get $slow max]"
puts "hold_slack_slow_ns = [dict get $slow min]"
puts "setup_slack_fast_ns = [dict get $fast max]"
puts "hold_slack_fast_ns = [dict get $fast min]"
