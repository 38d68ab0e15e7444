# Tests of the logic bench

set logic [file join $root benches logic.tcl]

# Write a bench log and a reset log into a fresh folder
proc logic_logs {name failures bench_status unknowns reset_status} {
    set folder [scratch $name]
    fill_case logic_bench.log [file join $folder pa_ctrl_tb.log] \
        [list @FAILURES@ $failures @STATUS@ $bench_status]
    fill_case logic_reset.log [file join $folder pa_ctrl_reset_tb.log] \
        [list @UNKNOWNS@ $unknowns @STATUS@ $reset_status]
    return $folder
}

proc read_logs {folder} {
    global logic
    return [run tclsh $logic --logs $folder]
}

# Copy the bench and the RTL into a scratch project
proc project_copy {name} {
    global root
    set folder [scratch $name]
    file mkdir [file join $folder benches]
    file copy [file join $root benches logic.tcl] [file join $folder benches]
    file copy [file join $root rtl] [file join $folder rtl]
    return $folder
}

case "counts the bench's failures" {
    set result [read_logs [logic_logs counted 3 0 0 0]]
    expect_success $result
    set values [figures $result]
    expect_near $values failures 3 0
    expect_near $values reset_unknowns 0 0
}

case "counts the unknown bits of a failed reset test" {
    set result [read_logs [logic_logs unknowns 0 0 2 1]]
    expect_success $result
    set values [figures $result]
    expect_near $values reset_unknowns 2 0
    expect_near $values failures 0 0
}

case "swapped logs fail" {
    set folder [logic_logs swapped 0 0 0 0]
    set bench [file join $folder pa_ctrl_tb.log]
    set reset [file join $folder pa_ctrl_reset_tb.log]
    file rename $bench $folder/held.log
    file rename $reset $bench
    file rename $folder/held.log $reset
    expect_failure [read_logs $folder] {no 'failures' line}
}

case "a missing bench log fails" {
    set folder [logic_logs missing 0 0 0 0]
    file delete [file join $folder pa_ctrl_tb.log]
    expect_failure [read_logs $folder] {no log}
}

case "a run that stopped before its count fails" {
    set folder [logic_logs truncated 0 0 0 0]
    set path [file join $folder pa_ctrl_tb.log]
    write_text $path [regsub -line {^failures = .*$} [read_text $path] {}]
    expect_failure [read_logs $folder] {no 'failures' line}
}

case "a garbled count fails" {
    expect_failure [read_logs [logic_logs garbled 3x 0 0 0]] {unparsed failures}
}

case "a bench that exits non-zero fails" {
    expect_failure [read_logs [logic_logs crashed 0 1 0 0]] {exit status 1}
}

case "a reset test that passes with unknown bits fails" {
    expect_failure [read_logs [logic_logs lenient 0 0 2 0]] {counts 2 unknown bits}
}

case "a reset test that fails with no unknown bit fails" {
    expect_failure [read_logs [logic_logs broken 0 0 0 1]] {counts 0 unknown bits}
}

case "a log without its exit status fails" {
    set folder [logic_logs unended 0 0 0 0]
    set path [file join $folder pa_ctrl_reset_tb.log]
    write_text $path [regsub -line {^vvp exit status .*$} [read_text $path] {}]
    expect_failure [read_logs $folder] {no exit status}
}

case "a missing run folder fails" {
    expect_failure [run tclsh $logic] {usage}
}

case "the project's RTL passes both benches" {
    set folder [scratch run]
    set result [run tclsh $logic $folder]
    expect_success $result
    set values [figures $result]
    expect_near $values failures 0 0
    expect_near $values reset_unknowns 0 0
}

case "a module without a timescale fails" {
    set project [project_copy timescale]
    set source [file join $project rtl pa_ctrl.sv]
    write_text $source [regsub -line {^`timescale.*$} [read_text $source] {}]
    expect_failure [run tclsh [file join $project benches logic.tcl] [file join $project run]] {timescale}
}

case "RTL that does not compile fails" {
    set project [project_copy syntax]
    set source [file join $project rtl pa_ctrl.sv]
    write_text $source [string map {endmodule {}} [read_text $source]]
    expect_failure [run tclsh [file join $project benches logic.tcl] [file join $project run]] {iverilog failed}
}

case "the d_cosim wrapper compiles" {
    set folder [scratch cosim]
    set result [run iverilog -g2012 -Wall -o [file join $folder pa_ctrl_cosim] \
        [file join $root rtl pa_ctrl.sv] [file join $root rtl pa_ctrl_cosim.sv]]
    expect_success $result
    if {[dict get $result errors] ne ""} {error "iverilog warned: [dict get $result errors]"}
}
