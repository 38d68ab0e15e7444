# Band record

set root [file normalize [file join [file dirname [info script]] ..]]
set plots_library 1
source [file join $root records record_plots.tcl]

set band_corners {tt ss_hot ss_cold ss_cold_bcs ff_cold ff_cold_wcs}
set band_frequencies {2.4e9 2.42e9 2.44e9 2.46e9 2.4835e9}
set page_frequencies {2.4e9 2.44e9 2.4835e9}
set band_columns {pout_dbm pae_pct h2_dbc h3_dbc vgd_lv_v vgd_hv_v vg_distance_mv loss_m1_mw loss_m2_mw on_time_pct}
set drawn_blocks {pa_bias pa_cascode pa_driver}

proc ghz {hertz} {
    return [format %g [expr {$hertz / 1e9}]]
}

# Run folders

# Find the run folder of every corner and frequency
# signoff names each folder after its point, as in ss_hot_f0_2483500000.0.
proc band_folders {run} {
    global band_corners band_frequencies
    set parent [file join $run spec band]
    set folders [lsort [glob -nocomplain -type d -directory $parent *]]
    if {[llength $folders] == 0} {error "no band run in $parent"}
    set found [dict create]
    foreach folder $folders {
        set name [file tail $folder]
        if {![regexp {^(.+)_f0_([^_]+)$} $name -> corner hertz] || ![is_number $hertz]} {
            error "$name is not a band run folder (CORNER_f0_HZ)"
        }
        set frequency ""
        foreach point $band_frequencies {
            if {abs($hertz - $point) < 1e3} {set frequency $point}
        }
        if {$corner ni $band_corners || $frequency eq ""} {
            error "$name is off the grid of corners ([join $band_corners {, }]) and frequencies ([join [lmap point $band_frequencies {ghz $point}] {, }] GHz)"
        }
        if {[dict exists $found $corner $frequency]} {
            error "$name and [file tail [dict get $found $corner $frequency]] are both $corner at [ghz $frequency] GHz"
        }
        dict set found $corner $frequency $folder
    }
    foreach corner $band_corners {
        foreach frequency $band_frequencies {
            if {![dict exists $found $corner $frequency]} {
                error "no run at $corner, [ghz $frequency] GHz in $parent"
            }
        }
    }
    return $found
}

# Read the figures of one post.log
proc read_post {folder} {
    global band_columns
    set path [file join $folder post.log]
    set where "[file tail $folder]/post.log"
    if {![file isfile $path]} {error "$where is missing"}
    set text [read_text $path]
    set errors [run_errors $text]
    if {[llength $errors] > 0} {error "$where: [lindex $errors 0]"}
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {![is_number $value]} {error "$where line $number: $name '$value' is not a number"}
        dict set values $name $value
    }
    foreach column $band_columns {
        if {![dict exists $values $column]} {error "$where has no $column"}
    }
    return $values
}

# Check that the drawn blocks ran extracted
proc check_drawn {run} {
    global drawn_blocks
    set folder [file join $run netlists]
    foreach block $drawn_blocks {
        if {![file isfile [file join $folder $block.spice]]} {
            error "$block was not simulated extracted (no netlists/$block.spice in $run)"
        }
    }
    return [netlist_kinds $folder]
}

# Read every run into rows in grid order
proc band_rows {run} {
    global band_corners band_frequencies band_columns
    set folders [band_folders $run]
    set rows {}
    foreach corner $band_corners {
        foreach frequency $band_frequencies {
            set values [read_post [dict get $folders $corner $frequency]]
            # Mark the row ok, because write_data of record_plots.tcl plots only such rows.
            set row [dict create corner $corner f0_ghz [ghz $frequency] status ok]
            foreach column $band_columns {dict set row $column [format %.6g [dict get $values $column]]}
            lappend rows $row
        }
    }
    return $rows
}

# Date of the run, from its newest post.log
proc run_date {run} {
    set newest 0
    foreach path [glob -nocomplain [file join $run spec band * post.log]] {
        set newest [expr {max($newest, [file mtime $path])}]
    }
    return [clock format $newest -format %Y-%m-%d -gmt 1]
}

# The signoff command that the grid needs
proc band_command {run} {
    global band_corners band_frequencies
    return "signoff sim signoff/hinge_e.toml band --corner [join $band_corners ,]\
        --at f0=[join $band_frequencies ,] --samples 0 --out $run"
}

# Rows and picks over the band

proc corner_rows {rows corner} {
    set found {}
    foreach row $rows {
        if {[dict get $row corner] eq $corner} {lappend found $row}
    }
    return $found
}

# Row with the least value of a column, the first one on a tie
proc least_row {rows column} {
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row $column] < [dict get $best $column]} {set best $row}
    }
    return $best
}

# Outputs

proc write_band_csv {path title rows} {
    global band_columns
    set text "$title\n[join [concat corner f0_ghz $band_columns] ,]\n"
    foreach row $rows {
        append text "[join [lmap column [concat corner f0_ghz $band_columns] {dict get $row $column}] ,]\n"
    }
    write_text $path $text
}

proc band_page {rows run date kinds} {
    global band_corners page_frequencies
    set text "# Output power across the band\n\n"
    append text "The `band` bench (`benches/band.sp`) drives the amplifier at 0 dBm from 50 ohms with the\n"
    append text "carrier f0 anywhere in the 2.4 GHz ISM band (2.400 to 2.4835 GHz), at code 15 and full power.\n"
    append text "It starts the drive and presets VG as the `pa` bench does, and the figures are taken over\n"
    append text "the last 10 periods of f0. The figures come from transistors, with the drawn blocks\n"
    append text "extracted ($kinds).\n\n"
    append text "This page was generated by `make band-record` (`records/band_record.tcl`) from the run\n"
    append text "folder `$run` of $date. The table gives both band edges and the middle of the band at\n"
    append text "every corner.\n"
    append text "`doc/records/band.csv` holds all five frequencies (2.400, 2.42, 2.44, 2.46 and 2.4835 GHz)\n"
    append text "with the oxide stress, VG's distance from its settled value, the losses of M1 and M2 and\n"
    append text "the on-time of the switch gate, and `doc/plots/band.png` plots the output power and PAE\n"
    append text "against f0. You can repeat the record with `make band-record`.\n\n"
    append text "| corner | f0 (GHz) | pout (dBm) | PAE (%) | H2 (dBc) | H3 (dBc) |\n"
    append text "|---|---|---|---|---|---|\n"
    foreach corner $band_corners {
        foreach frequency $page_frequencies {
            foreach row [corner_rows $rows $corner] {
                if {[dict get $row f0_ghz] eq [ghz $frequency]} break
            }
            append text [format "| %s | %s | %.2f | %.1f | %.1f | %.1f |\n" $corner [ghz $frequency] \
                [dict get $row pout_dbm] [dict get $row pae_pct] [dict get $row h2_dbc] [dict get $row h3_dbc]]
        }
    }
    set least [least_row $rows pout_dbm]
    set worst [least_row $rows pae_pct]
    append text [format "\nOver the whole band the least output power is %.2f dBm (%s, %s GHz), and the worst PAE\nis %.1f %% (%s, %s GHz).\n" \
        [dict get $least pout_dbm] [dict get $least corner] [dict get $least f0_ghz] \
        [dict get $worst pae_pct] [dict get $worst corner] [dict get $worst f0_ghz]]
    return $text
}

# Output power and PAE against f0, one line a corner
proc plot_band {rows label out} {
    global band_corners
    set temporary {}
    set sets {}
    set color 1
    foreach corner $band_corners {
        set data [file join [file dirname $out] .band.$corner.dat]
        write_data $data [corner_rows $rows $corner] {f0_ghz pout_dbm pae_pct}
        lappend temporary $data
        lappend sets $corner $data $color
        incr color
    }
    set script "set terminal pngcairo size 800,500 font ',10' noenhanced\n"
    append script "set output '$out'\n"
    append script "set multiplot layout 1,2 title \"Output power and PAE across the 2.4 GHz band, 0 dBm drive\\n$label\"\n"
    append script "set xlabel 'f0 (GHz)'\nset xrange \[2.395:2.4885\]\nset xtics 0.02\nset grid\nset key below\n"
    foreach {column ylabel} {2 {output power (dBm)} 3 {PAE (%)}} {
        set plots {}
        foreach {corner data color} $sets {
            lappend plots "'$data' using 1:$column with linespoints pointtype 7 linecolor $color title '$corner'"
        }
        append script "set ylabel '$ylabel'\nplot [join $plots {, }]\n"
    }
    append script "unset multiplot\n"
    gnuplot_run $script $temporary
}

if {[llength $argv] ni {1 3}} {
    puts stderr "usage: tclsh records/band_record.tcl RUN_DIR ?RECORDS_DIR PLOTS_DIR?"
    exit 2
}
set run [lindex $argv 0]
if {[llength $argv] == 3} {lassign [lmap path [lrange $argv 1 2] {file normalize $path}] records_dir plots_dir}
set run_path [file normalize $run]
cd $root

if {[catch {
    # read and check every run before writing anything
    set kinds [check_drawn $run_path]
    set rows [band_rows $run_path]
    set date [run_date $run_path]
    puts "band_record: read [llength $rows] runs from $run of $date"

    # write the table, the page and the plot
    set title "# generated by make band-record (tclsh records/band_record.tcl $run) from\
        [band_command $run] on $date, transistors with the drawn blocks extracted ($kinds)"
    file mkdir $records_dir $plots_dir
    set csv [file join $records_dir band.csv]
    write_band_csv $csv $title $rows
    puts "band_record: wrote $csv"
    set page [file join $records_dir band.md]
    write_text $page [band_page $rows $run $date $kinds]
    puts "band_record: wrote $page"
    set png [file join $plots_dir band.png]
    plot_band $rows "make band-record of $date, transistors, extracted core ($run)" $png
    puts "band_record: wrote $png"
} message]} {
    puts stderr "band_record: error: $message"
    exit 1
}
