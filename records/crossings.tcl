# Crossing runs before the corners close

set root [file normalize [file join [file dirname [info script]] ..]]
set out build/crossings
set config signoff/hinge_e.toml
set jobs 2
set benches {fbloop startup bias pa band}
set posts {pa {tclsh benches/pa_post.tcl} band {tclsh benches/pa_post.tcl --settle --f0 2.4835e9}}

# Figures recorded where no row judges them
set recorded {
    bias {vg_v vg_code8_v}
    pa {vg_v mid_peak_v vdpeak_v vturnon_pct pin_mw psupply_mw pdriver_mw loss_stage_mw}
}

# Crossings made from a corner with --at
# The first one is also the template of the crossings that swap the kit's
# process or resistor section, which signoff can't set. signoff refuses an
# --at vddio for a deck that never uses it, so the driver's benches run apart.
set direct {
    ff_hot_low_driver {crossing ff_hot_low corner ff_cold at {temp=125 vdd=1.1} benches {fbloop startup}
        about "ff, 125 C, VDD 1.1 V, res, cap and hbt bcs"}
    ff_hot_low {crossing ff_hot_low corner ff_cold at {temp=125 vdd=1.1 vddio=3.0} benches {bias pa band}
        about "ff, 125 C, VDD 1.1 V, VDDIO 3.0 V, res, cap and hbt bcs"}
    overdrive {crossing overdrive corner ff_cold,ss_cold at {pin_dbm=3} benches {pa band}
        about "ff_cold and ss_cold with 3 dBm available (3 dB of overdrive)"}
    ss_cold_high_driver {crossing ss_cold_high corner ss_cold_bcs at {vdd=1.3} benches {fbloop startup}
        about "ss, -40 C, VDD 1.3 V, res, cap and hbt bcs"}
    ss_cold_high {crossing ss_cold_high corner ss_cold_bcs at {vdd=1.3 vddio=3.6} benches {bias pa band}
        about "ss, -40 C, VDD 1.3 V, VDDIO 3.6 V, res, cap and hbt bcs (slow devices against the 3f0 tank at its highest)"}
}

# Crossings rewritten from the template's run.sp
set rewritten {
    ff_hot_res_wcs {process ff res wcs temp 125 vdd 1.3 vddio 3.6
        about "ff, 125 C, VDD 1.3 V, VDDIO 3.6 V, res wcs, cap and hbt bcs (highest mid)"}
    ss_hot_res_bcs {process ss res bcs temp 125 vdd 1.1 vddio 3.0
        about "ss, 125 C, VDD 1.1 V, VDDIO 3.0 V, res bcs, cap and hbt bcs (lowest VG)"}
}

source [file join $root doc text.tcl]
source [file join $root records runs.tcl]

# Devices that set the stress figures
proc peak_notes {text} {
    return [regexp -all -inline -line {\S+_v peak from .*$} $text]
}

# Rows of the configuration and its locked limits
proc read_rows {paths} {
    set rows {}
    foreach path $paths {
        set row {}
        foreach line [split [read_text $path] \n] {
            set line [string trim [regsub {\s+#.*$} $line {}]]
            if {$line eq {[[spec]]}} {
                if {[dict size $row] > 0} {lappend rows $row}
                set row [dict create file [file tail $path]]
                continue
            }
            if {[string match {\[*} $line]} {
                if {[dict size $row] > 0} {lappend rows $row}
                set row {}
                continue
            }
            if {[dict size $row] > 0 && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                dict set row $key [string trim $value {"}]
            }
        }
        if {[dict size $row] > 0} {lappend rows $row}
    }
    return $rows
}

# Rows that judge a figure at any corner
proc rows_for {rows bench name} {
    set found {}
    foreach row $rows {
        if {![dict exists $row figure] || [dict get $row figure] ne "$bench.$name"} continue
        if {[dict exists $row samples] || [dict exists $row stretch] || [dict exists $row corners]} continue
        if {![dict exists $row min] && ![dict exists $row max]} continue
        lappend found $row
    }
    return $found
}

# Table lines and failure count of the records
proc judge {rows records recorded} {
    set lines {}
    set failures 0
    foreach record $records {
        dict with record {}
        if {$failure ne ""} {
            lappend lines "| $crossing | $bench | run failed | | | | [string map {| /} $failure] |"
            incr failures
            continue
        }
        set judged 0
        dict for {figure value} $values {
            foreach row [rows_for $rows $bench $figure] {
                set limit {}
                set met 1
                if {[dict exists $row min]} {
                    lappend limit ">= [dict get $row min]"
                    if {!($value >= [dict get $row min])} {set met 0}
                }
                if {[dict exists $row max]} {
                    lappend limit "<= [dict get $row max]"
                    if {!($value <= [dict get $row max])} {set met 0}
                }
                set owner [expr {[dict get $row file] eq "hinge_e.limits.toml" ? "specification" : "project"}]
                set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
                lappend lines [format "| %s | %s | %s | %.4g %s | %s (%s) | %s | %s |" $crossing $bench $figure $value $unit \
                    [dict get $row name] $owner [join $limit " and "] [expr {$met ? "met" : "missed"}]]
                if {!$met} {incr failures}
                incr judged
            }
        }
        if {[dict exists $recorded $bench]} {
            foreach figure [dict get $recorded $bench] {
                if {[dict exists $values $figure]} {
                    lappend lines [format "| %s | %s | %s | %.4g | none at this crossing | | recorded |" \
                        $crossing $bench $figure [dict get $values $figure]]
                }
            }
        }
        if {$judged == 0} {
            lappend lines "| $crossing | $bench | no figure | | | | no row judges what it printed |"
            incr failures
        }
    }
    return [list $lines $failures]
}

# Run commands, a few at a time
proc run_all {commands} {
    global jobs running results
    set queue $commands
    set running 0
    set results [dict create]
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue key command]
            puts "crossings: starting $key"
            flush stdout
            set channel [open "|$command 2>@1" r]
            fconfigure $channel -blocking 0
            dict set results $key ""
            fileevent $channel readable [list collect $channel $key]
            incr running
        }
        vwait running
    }
    return $results
}

proc collect {channel key} {
    global running results
    dict append results $key [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {dict append results $key "\ncrossings: exit status: $message\n"}
        puts "crossings: finished $key"
        flush stdout
        incr running -1
    }
}

# Run folder of one bench under a signoff output folder
proc run_folder {base bench} {
    set folders [glob -nocomplain -type d [file join $base spec $bench *]]
    if {[llength $folders] != 1} {error "expected one run folder of $bench in $base, found [llength $folders]"}
    return [lindex $folders 0]
}

# Swap the corner of a run deck
proc rewrite_deck {text settings} {
    dict with settings {}
    set text [regsub -all {(cornerMOS(?:lv|hv)\.lib\s+mos_)\w+} $text "\\1$process"]
    set text [regsub -all {(cornerRES\.lib\s+res_)\w+} $text "\\1$res"]
    set text [regsub -all {(?n)^\.temp\s+\S+} $text ".temp $temp"]
    set text [regsub -all {(?n)^\.param vdd=\S+$} $text ".param vdd=$vdd"]
    set text [regsub -all {(?n)^\.param vddio=\S+$} $text ".param vddio=$vddio"]
    set text [regsub {^[^\n]*} $text "* crossing run at $process, res $res, $temp C, $vdd V, VDDIO $vddio V"]
    return $text
}

proc check_deck {text settings} {
    dict with settings {}
    foreach pattern [list "mos_$process\\M" "res_$res\\M" "(?n)^\\.temp $temp\$" "(?n)^\\.param vdd=$vdd\$" "(?n)^\\.param vddio=$vddio\$"] {
        if {![regexp $pattern $text]} {error "the rewritten deck has no line matching $pattern"}
    }
}

# Stop here when the procedures are only read
if {[info exists crossings_library]} return
cd $root

set start [clock seconds]
file delete -force $out
file mkdir $out

# Run the crossings made with --at
set commands {}
dict for {name crossing} $direct {
    set command [list signoff sim $config {*}[dict get $crossing benches] --corner [dict get $crossing corner] \
        --samples 0 -j $jobs --out [file join $out $name]]
    foreach setting [dict get $crossing at] {lappend command --at $setting}
    dict set crossing command [join $command]
    dict set direct $name $crossing
    lappend commands $name [join $command]
}
set jobs_saved $jobs
set jobs 1
set outputs [run_all $commands]
set jobs $jobs_saved

# Collect their figures from the run folders
set records {}
dict for {name crossing} $direct {
    set text [dict get $outputs $name]
    write_text [file join $out $name.log] $text
    foreach bench [dict get $crossing benches] {
        set folders [lsort [glob -nocomplain -type d [file join $out $name spec $bench *]]]
        if {[llength $folders] == 0} {
            lappend records [dict create crossing [dict get $crossing crossing] bench $bench values {} \
                failure "no run folder, see $out/$name.log"]
        }
        foreach folder $folders {
            set label [dict get $crossing crossing]
            if {[llength $folders] > 1} {append label " [join [lrange [split [file tail $folder] _] 0 1] _]"}
            set record [dict create crossing $label bench $bench values {} failure ""]
            if {[catch {
                set log [read_text [file join $folder run.log]]
                set errors [run_errors $log]
                if {[llength $errors] > 0} {error [lindex $errors 0]}
                set values [figures_of $log]
                if {[file exists [file join $folder post.log]]} {
                    set post [read_text [file join $folder post.log]]
                    set errors [run_errors $post]
                    if {[llength $errors] > 0} {error [lindex $errors 0]}
                    set values [dict merge $values [figures_of $post]]
                    dict set record peaks [peak_notes $post]
                }
                dict set record values $values
            } message]} {
                dict set record failure $message
            }
            lappend records $record
        }
    }
}

# Rewrite the template decks and run them
set commands {}
set templates {}
foreach name {ff_hot_low_driver ff_hot_low} {
    foreach bench [dict get $direct $name benches] {dict set templates $bench [file join $out $name]}
}
dict for {name settings} $rewritten {
    foreach bench $benches {
        set key $name/$bench
        if {[catch {
            set template [dict get $templates $bench]
            set source [run_folder $template $bench]
            set target [file join $out $name $bench]
            file mkdir $target
            set deck [rewrite_deck [read_text [file join $source run.sp]] $settings]
            check_deck $deck $settings
            write_text [file join $target run.sp] $deck
            file copy [file join $source cells.spice] $target
            set command "cd $target && SPICE_USERINIT_DIR=[file normalize [file join $template spice]] ngspice -b run.sp > run.log"
            if {[dict exists $posts $bench]} {
                append command " && cd $root && [dict get $posts $bench] $target > $target/post.log"
            }
            lappend commands $key [list sh -c $command]
        } message]} {
            puts "crossings: $key not run: $message"
            lappend records [dict create crossing $name bench $bench values {} failure $message]
        }
    }
}
set outputs [run_all $commands]
foreach {key command} $commands {
    lassign [split $key /] name bench
    set record [dict create crossing $name bench $bench values {} failure ""]
    set target [file join $out $name $bench]
    if {[catch {
        set text [dict get $outputs $key]
        set errors [run_errors $text]
        if {[llength $errors] > 0} {error [lindex $errors 0]}
        set log [read_text [file join $target run.log]]
        set errors [run_errors $log]
        if {[llength $errors] > 0} {error [lindex $errors 0]}
        set values [figures_of $log]
        if {[file exists [file join $target post.log]]} {
            set post [read_text [file join $target post.log]]
            set values [dict merge $values [figures_of $post]]
            dict set record peaks [peak_notes $post]
        } elseif {[dict exists $posts $bench]} {
            error "the post script wrote no post.log"
        }
        dict set record values $values
    } message]} {
        dict set record failure $message
    }
    lappend records $record
}
set elapsed [expr {[clock seconds] - $start}]

# Judge each figure by the rows that bear on it
set rows [read_rows [list signoff/hinge_e.limits.toml signoff/hinge_e.toml]]
lassign [judge $rows $records $recorded] lines failures

# Write the record
set text "# Crossing runs\n\n"
append text "Generated by `make crossings` (`records/crossings.tcl`) on [clock format $start -format {%Y-%m-%d} -gmt 1], on the\n"
append text "netlists that `signoff sim` simulated ([netlist_kinds [file join $out ff_hot_low netlists]]).\n"
append text "Do not edit it by hand.\n\n"
append text "Each block's shortest bench was run once at the crossings of the specification's ranges that\n"
append text "the locked corners leave out. A crossing that differs from a locked corner only in temperature,\n"
append text "supply or drive is run by `signoff sim` with `--at`. Because `--at` can't set the process or\n"
append text "resistor corner, the other two are the first crossing's `run.sp` with the kit's `.lib` sections,\n"
append text "`.temp` and supplies rewritten, run by ngspice in `$out/`.\n\n"
append text "| crossing | conditions | how it was run |\n|---|---|---|\n"
dict for {name crossing} $direct {
    append text "| $name | [dict get $crossing about] | `[dict get $crossing command]` |\n"
}
dict for {name settings} $rewritten {
    append text "| $name | [dict get $settings about] | `run.sp` of ff_hot_low rewritten |\n"
}
append text "\nEvery figure below is judged by each row, at every corner, that names it.\n\n"
append text "| crossing | bench | figure | value | row | limit | result |\n|---|---|---|---|---|---|---|\n"
append text "[join $lines \n]\n\n"
append text "The stress peaks of each pa and band run were set by these devices and modes:\n\n"
foreach record $records {
    if {[dict exists $record peaks]} {
        append text "- [dict get $record crossing] ([dict get $record bench]): [join [dict get $record peaks] {; }]\n"
    }
}
append text "\nThe runs took $elapsed s with $jobs ngspice processes at a time. $failures figures or runs failed.\n"
write_text doc/crossings.md $text
puts "crossings: wrote doc/crossings.md, $failures failures, $elapsed s"
