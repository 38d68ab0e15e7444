# Known-answer tests of the standby figures

set post [file join $root benches standby_post.tcl]

# Stress runs
# The same known circuit as the pa tests, so the peaks are known. Every case below
# copies these files and adds its own standby waveforms.
set stress [scratch standby_stress]
fill_case stress_top.sp [file join $stress run.sp] {
    @GATE_FIRST@ 1.45 @GATE_LAST@ 2.2 @FIRST_MODE@ ramp @SECOND_MODE@ toggle
}
file copy [file join $cases stress_cells.spice] [file join $stress cells.spice]
ngspice_run $stress run.sp
file delete [file join $stress partial.raw]

# Standby waveforms
# The cases are piecewise linear between their rows, so every crossing is exact.
#   standby_hold.txt    EN low, GSW at 0.58 V for 3 ns, under half of VDDD
#   standby_ramp.txt    GSW at 0.55 V is high while VDDD is 1.0 V and low once it
#                       passes 1.1 V at 13.7 ns (0.7 ns from 13.0 ns), EN rises at
#                       20.5 ns and GSW at 22.5 ns
#   standby_toggle.txt  GSW is high for 5 ns with VG at 0.2 V, then for 10.3 to
#                       12.7 ns while VG passes 0.5 V at 11.5 ns, so 1.2 ns count.
#                       EN rises at 1.5 ns (GSW 3 ns later) and at 30.5 ns (GSW
#                       1 ns later).
proc standby_folder {name {mapping {hold standby_hold.txt ramp standby_ramp.txt toggle standby_toggle.txt}}} {
    global stress cases
    set folder [scratch $name]
    foreach path [glob -directory $stress *] {file copy $path $folder}
    foreach {source target} $mapping {
        file copy [file join $cases standby_$source.txt] [file join $folder $target]
    }
    return $folder
}

# Rewrite one column of a waveform file
proc edit_column {path name body} {
    set lines [split [string trim [read_text $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set time_index [lsearch -exact $header time]
    set index [lsearch -exact $header $name]
    if {$index < 0} {error "$path has no column $name"}
    set rows [lmap line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        lset row $index [format %.8e [apply [list {time value} $body] [lindex $row $time_index] [lindex $row $index]]]
        join $row "  "
    }]
    write_text $path [join [concat [list [lindex $lines 0]] $rows] \n]\n
}

proc drop_column {path name} {
    set lines [split [string trim [read_text $path]] \n]
    set index [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] $name]
    if {$index < 0} {error "$path has no column $name"}
    set lines [lmap line $lines {join [lreplace [regexp -all -inline {\S+} $line] $index $index] "  "}]
    write_text $path [join $lines \n]\n
}

proc edit_line {path number text} {
    set lines [split [read_text $path] \n]
    lset lines [expr {$number - 1}] $text
    write_text $path [join $lines \n]
}

proc expect_standby {result gsw_high high_file high_start en_to_drive drive_file} {
    expect_success $result
    set values [figures $result]
    expect_near $values gsw_high_ns $gsw_high 1e-6
    expect_near $values en_to_drive_ns $en_to_drive 1e-6
    set start [format %.4f $high_start]
    expect_line $result "^standby_post: gsw_high_ns from [string map {. \\.} $high_file], starting at [string map {. \\.} $start] ns\$"
    expect_line $result "^standby_post: en_to_drive_ns from [string map {. \\.} $drive_file]\$"
}

proc expect_refusal {result pattern} {
    expect_failure $result "^standby_post: error: .*$pattern"
}

case "three standby runs give the GSW high time and the driver start" {
    set result [run tclsh $post [standby_folder standby_three]]
    expect_standby $result 1.2 standby_toggle.txt 11.5 2.0 standby_ramp.txt
    expect_line $result {^standby_post: standby_hold\.txt, EN does not rise$}
    expect_line $result {^standby_post: standby_ramp\.txt, EN rises at 20\.5000 ns and GSW 2\.0000 ns later$}
    expect_line $result {^standby_post: standby_toggle\.txt, EN rises 2 times, the last at 30\.5000 ns and GSW 1\.0000 ns later$}
    expect_line $result {^standby_post: standby_toggle\.txt, 41 samples to 35\.000 ns$}
}

case "the switch threshold follows VDDD" {
    set result [run tclsh $post [standby_folder standby_ramp_only {ramp standby_ramp.txt}]]
    expect_standby $result 0.7 standby_ramp.txt 13.0 2.0 standby_ramp.txt
}

case "the worst comes from the first file and from the last" {
    set result [run tclsh $post [standby_folder standby_order_one {ramp standby_a.txt toggle standby_b.txt}]]
    expect_standby $result 1.2 standby_b.txt 11.5 2.0 standby_a.txt
    set result [run tclsh $post [standby_folder standby_order_two {toggle standby_a.txt ramp standby_b.txt}]]
    expect_standby $result 1.2 standby_a.txt 11.5 2.0 standby_b.txt
}

case "stress figures come through unchanged" {
    set result [run tclsh $post [standby_folder standby_stress_figures]]
    expect_success $result
    set values [figures $result]
    foreach {name peak device file} {
        vgs_lv_v 1.45 xa stress_ramp.raw
        vgd_lv_v 1.15 xa stress_ramp.raw
        vgs_hv_v 3.3 xdut.xm4 stress_toggle.raw
        vgd_hv_v 3.1 xdut.xm3 stress_toggle.raw
    } {
        expect_near $values $name $peak 1e-6
        expect_line $result "^standby_post: $name peak from [string map {. \\.} $device] in [string map {. \\.} $file] at"
    }
    expect_near $values stress_files 2 0
    expect_near $values stress_devices_lv 3 0
    expect_near $values stress_devices_hv 2 0
}

case "SIGNOFF_DIR stands in for the folder argument" {
    set env(SIGNOFF_DIR) [standby_folder standby_signoff]
    try {
        set result [run tclsh $post]
    } finally {
        unset env(SIGNOFF_DIR)
    }
    expect_near [figures $result] gsw_high_ns 1.2 1e-6
    expect_refusal [run tclsh $post] {usage}
}

# Faulty inputs

case "a missing run folder fails" {
    expect_refusal [run tclsh $post [file join $scratch_root standby_absent]] {standby_absent does not exist}
}

case "a run without standby waveforms fails" {
    expect_refusal [run tclsh $post [standby_folder standby_no_text {}]] {no standby_\*\.txt}
}

case "a run without stress files fails" {
    set folder [standby_folder standby_no_raw]
    foreach path [glob -directory $folder stress_*.raw] {file delete $path}
    expect_refusal [run tclsh $post $folder] {no stress_\*\.raw}
}

case "a waveform without the VDDD column fails" {
    set folder [standby_folder standby_no_vddd]
    drop_column [file join $folder standby_toggle.txt] v(vddd)
    expect_refusal [run tclsh $post $folder] {standby_toggle\.txt has no column v\(vddd\)}
}

case "a garbled number or a short row fails" {
    set folder [standby_folder standby_garbled]
    set path [file join $folder standby_ramp.txt]
    edit_line $path 5 " 1.00000000e-08  0.00000000e+00  1.2.5e-3  1.00000000e+00  1.00000000e+00"
    expect_refusal [run tclsh $post $folder] {standby_ramp\.txt line 5 is not 5 numbers}
    edit_line $path 5 " 1.00000000e-08  0.00000000e+00  1.00000000e+00  1.00000000e+00"
    expect_refusal [run tclsh $post $folder] {standby_ramp\.txt line 5 is not 5 numbers}
}

case "a time that steps back fails" {
    set folder [standby_folder standby_time_back]
    set path [file join $folder standby_ramp.txt]
    set lines [split [read_text $path] \n]
    set swapped [lreplace $lines 5 6 [lindex $lines 6] [lindex $lines 5]]
    write_text $path [join $swapped \n]
    expect_refusal [run tclsh $post $folder] {standby_ramp\.txt time does not increase at line 7}
}

case "VG never above 0.5 V fails" {
    set folder [standby_folder standby_vg_low]
    foreach path [glob -directory $folder standby_*.txt] {
        edit_column $path v(xdut.vg) {expr {0.4}}
    }
    expect_refusal [run tclsh $post $folder] {v\(xdut\.vg\) never rises above 0\.5 V}
}

case "GSW never high fails" {
    set folder [standby_folder standby_gsw_low]
    foreach path [glob -directory $folder standby_*.txt] {
        edit_column $path v(xdut.gsw) {expr {0.0}}
    }
    expect_refusal [run tclsh $post $folder] {v\(xdut\.gsw\) never rises above half of v\(vddd\)}
}

case "GSW high only while VG is low fails" {
    set folder [standby_folder standby_apart {toggle standby_toggle.txt}]
    edit_column [file join $folder standby_toggle.txt] v(xdut.vg) {expr {$time < 10e-9 ? 1.0 : 0.2}}
    edit_column [file join $folder standby_toggle.txt] v(xdut.gsw) {expr {$time < 10e-9 ? 0.0 : $value}}
    expect_refusal [run tclsh $post $folder] {never above half of v\(vddd\) while v\(xdut\.vg\) is above 0\.5 V}
}

case "EN never rising fails" {
    set folder [standby_folder standby_en_low]
    foreach path [glob -directory $folder standby_*.txt] {
        edit_column $path v(en) {expr {0.0}}
    }
    expect_refusal [run tclsh $post $folder] {v\(en\) never rises through half of v\(vddd\)}
}

case "GSW never rising after EN fails" {
    set folder [standby_folder standby_no_start]
    edit_column [file join $folder standby_ramp.txt] v(xdut.gsw) {expr {$time > 20e-9 ? 0.0 : $value}}
    expect_refusal [run tclsh $post $folder] {standby_ramp\.txt: v\(xdut\.gsw\) never rises .* after v\(en\) rises at 20\.5000 ns}
}
