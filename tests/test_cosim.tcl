# Tests of the d_cosim record's measures

set cosim_bench_library 1
source [file join $root records cosim_bench.tcl]

case "the measures sample every quarter microsecond with the run's own step bound" {
    set lines [split [measure_lines 1.2] \n]
    if {[lindex $lines 0] ne "*ng_script" || [lindex $lines 1] ne "tran 20p 1.076e-05 0 20p"} {error "head: [lrange $lines 0 1]"}
    foreach pattern {
        {^let code = \(v\(pc3\)\*8 \+ v\(pc2\)\*4 \+ v\(pc1\)\*2 \+ v\(pc0\)\)/1\.2$}
        {^meas tran en_rise_s when v\(en\)=0\.6 rise=1$}
        {^meas tran pc0_fall2_s when v\(pc0\)=0\.6 fall=2$}
        {^meas tran code_43 find code at=1\.075e-05$}
        {^meas tran vrms_1 rms v\(rfout\) from=2\.45833e-07 to=2\.5e-07$}
    } {
        if {[lsearch -regexp $lines $pattern] < 0} {error "no line matches $pattern"}
    }
    if {[llength [lsearch -all -regexp $lines {^meas tran code_\d+ }]] != 43} {error "not 43 samples"}
}

# Figures of a whole run, with one sample changed
proc run_figures_with {name value} {
    set figures [dict create]
    for {set k 1} {$k <= 43} {incr k} {
        dict set figures code_$k 0.0
        dict set figures vg_$k 0.0
        dict set figures vrms_$k 0.0
    }
    dict set figures $name $value
    return $figures
}

case "a sample's power comes from its rms into 50 ohm and its code is rounded" {
    set figures [run_figures_with vrms_3 0.70710678]
    dict set figures code_3 1.98
    dict set figures vg_3 0.88
    set rows [sequence_rows $figures 1.2]
    lassign [lindex $rows 2] time code vg pout
    if {abs($time - 0.75) > 1e-9 || $code != 2 || $vg != 0.88 || abs($pout - 10.0) > 1e-3} {error "row [lindex $rows 2]"}
    if {[lindex $rows 0 3] != -300.0} {error "no output reads [lindex $rows 0 3], -300 expected"}
}

case "a missing sample fails" {
    set figures [run_figures_with vrms_3 0.5]
    dict unset figures vg_17
    if {![catch {sequence_rows $figures 1.2} message] || ![string match *vg_17* $message]} {
        error "a run without vg_17 was accepted: $message"
    }
}
