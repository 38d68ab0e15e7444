# Results table from a sign-off run

# read arguments
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/results_table.tcl build/signoff/NAME/spec/values.csv"
    exit 2
}
set path [lindex $argv 0]
if {![file readable $path]} {
    puts stderr "results_table: no $path"
    exit 1
}

# collect values by row and corner
set handle [open $path]
set header [gets $handle]
if {$header ne "row,where,value,unit,netlist"} {
    puts stderr "results_table: unexpected header '$header' in $path"
    exit 1
}
set rows {}
set corners {tt ss_hot ss_cold ss_cold_bcs ff_cold ff_cold_wcs}
while {[gets $handle line] >= 0} {
    set fields [split $line ,]
    if {[llength $fields] != 5} {
        puts stderr "results_table: cannot read '$line'"
        exit 1
    }
    lassign $fields row where value unit netlist
    if {$row ni $rows} {
        lappend rows $row
    }
    set units($row) $unit
    set sources($row) $netlist
    # put a row run at a set carrier in its corner's column, since its name says where it runs
    regexp {^(\S+) f0=\S+$} $where -> where
    if {[regexp {^tt sample} $where]} {
        lappend samples($row) $value
    } else {
        set values($row,$where) $value
    }
}
close $handle

# print one markdown line per row
puts "| row | unit | [join $corners { | }] | 10 samples at tt | netlist |"
puts "|---|---|[string repeat ---| [llength $corners]]---|---|"
foreach row $rows {
    set cells {}
    foreach corner $corners {
        if {[info exists values($row,$corner)]} {
            lappend cells [format %.4g $values($row,$corner)]
        } else {
            lappend cells ""
        }
    }
    set spread ""
    if {[info exists samples($row)]} {
        set sorted [lsort -real $samples($row)]
        set spread "[format %.4g [lindex $sorted 0]] to [format %.4g [lindex $sorted end]]"
    }
    puts "| $row | $units($row) | [join $cells { | }] | $spread | $sources($row) |"
}
