# Tests of the flow's report reader

set reader [file join $root flow report.tcl]

# Format one slack line as OpenSTA prints it
proc slack_line {slack} {
    set state [expr {$slack < 0 ? "VIOLATED" : "MET"}]
    return [format "%10.4f   slack (%s)" $slack $state]
}

# Write a timing report with two setup and two hold paths
proc timing_report {path setup_first setup_second hold_first hold_second} {
    fill_case flow_timing.rpt $path [list \
        @SETUP_FIRST@ [slack_line $setup_first] @SETUP_SECOND@ [slack_line $setup_second] \
        @HOLD_FIRST@ [slack_line $hold_first] @HOLD_SECOND@ [slack_line $hold_second]]
}

# Write the route log and a report that lists the same count
proc route_files {folder count} {
    fill_case flow_route.log [file join $folder route.log] [list @LAST@ $count]
    set entry [read_text [file join $::cases flow_route_drc.rpt]]
    write_text [file join $folder drc.rpt] [string repeat $entry $count]
}

# Make a whole set of reports with distinct figures
proc flow_reports {name {slow {48.3260 49.1000 0.3724 0.5100}} {fast {49.2545 49.9000 0.0992 0.2000}} {count 0}} {
    set folder [scratch $name]
    route_files $folder $count
    timing_report [file join $folder slow.rpt] {*}$slow
    timing_report [file join $folder fast.rpt] {*}$fast
    return $folder
}

proc read_reports {folder} {
    global reader
    return [run tclsh $reader [file join $folder route.log] [file join $folder drc.rpt] \
        [file join $folder slow.rpt] [file join $folder fast.rpt]]
}

case "prints the violations and the worst slack of each check and corner" {
    set result [read_reports [flow_reports known]]
    expect_success $result
    set values [figures $result]
    expect_near $values route_violations 0 0
    expect_near $values setup_slack_slow_ns 48.3260 1e-6
    expect_near $values hold_slack_slow_ns 0.3724 1e-6
    expect_near $values setup_slack_fast_ns 49.2545 1e-6
    expect_near $values hold_slack_fast_ns 0.0992 1e-6
}

case "picks the worst slack with the worst path second" {
    set result [read_reports [flow_reports reversed {49.1000 48.3260 0.5100 0.3724} {49.9000 49.2545 0.2000 0.0992}]]
    expect_success $result
    set values [figures $result]
    expect_near $values setup_slack_slow_ns 48.3260 1e-6
    expect_near $values hold_slack_slow_ns 0.3724 1e-6
    expect_near $values setup_slack_fast_ns 49.2545 1e-6
    expect_near $values hold_slack_fast_ns 0.0992 1e-6
}

case "keeps the sign of a violated slack" {
    set result [read_reports [flow_reports violated {1.2000 -0.2500 0.3000 0.4000} {2.0000 3.0000 0.0500 -0.0300}]]
    expect_success $result
    set values [figures $result]
    expect_near $values setup_slack_slow_ns -0.25 1e-6
    expect_near $values hold_slack_fast_ns -0.03 1e-6
}

case "counts the violations of the last iteration" {
    set result [read_reports [flow_reports three {48.3260 49.1000 0.3724 0.5100} {49.2545 49.9000 0.0992 0.2000} 3]]
    expect_success $result
    expect_near [figures $result] route_violations 3 0
}

case "a report that disagrees with the route log fails" {
    set folder [flow_reports disagree]
    write_text [file join $folder drc.rpt] [read_text [file join $cases flow_route_drc.rpt]]
    expect_failure [read_reports $folder] {counts 0 violations but .* lists 1}
}

case "a route log without a violation count fails" {
    set folder [flow_reports uncounted]
    set path [file join $folder route.log]
    write_text $path [regsub -all -line {^.*DRT-0199.*$} [read_text $path] {}]
    expect_failure [read_reports $folder] {no detailed-route violation count}
}

case "a missing route report fails" {
    set folder [flow_reports unreported]
    file delete [file join $folder drc.rpt]
    expect_failure [read_reports $folder] {no report}
}

case "a missing timing report fails" {
    set folder [flow_reports untimed]
    file delete [file join $folder fast.rpt]
    expect_failure [read_reports $folder] {no report}
}

case "a garbled slack fails" {
    set folder [flow_reports garbled]
    set path [file join $folder slow.rpt]
    write_text $path [string map {"0.3724   slack" "0.37x4   slack"} [read_text $path]]
    expect_failure [read_reports $folder] {unparsed slack}
}

case "a report without hold paths fails" {
    set folder [flow_reports setup_only]
    set path [file join $folder fast.rpt]
    write_text $path [string map {"Path Type: min" "Path Type: max"} [read_text $path]]
    expect_failure [read_reports $folder] {no min path}
}

case "a report in other time units fails" {
    set folder [flow_reports picoseconds]
    set path [file join $folder slow.rpt]
    write_text $path [string map {"time 1ns" "time 1ps"} [read_text $path]]
    expect_failure [read_reports $folder] {not give its times in ns}
}

case "too few arguments fail" {
    expect_failure [run tclsh $reader [file join $cases flow_route.log]] {usage}
}

case "a missing stock flow fails" {
    set result [run env FLOW_HOME=[file join $scratch_root nokit] tclsh [file join $root flow flow.tcl]]
    expect_failure $result {no stock flow}
}
