# Run folders

# Which blocks were simulated extracted and which as schematics
proc netlist_kinds {folder} {
    set extracted {}
    set schematic {}
    foreach path [lsort [glob -nocomplain -directory $folder *.spice]] {
        set name [file rootname [file tail $path]]
        if {[file extension $name] eq ".schematic"} {
            lappend schematic [file rootname $name]
        } else {
            lappend extracted $name
        }
    }
    if {[llength $extracted] + [llength $schematic] == 0} {error "no netlist in $folder"}
    set parts {}
    if {[llength $extracted] > 0} {lappend parts "extracted: [join $extracted {, }]"}
    if {[llength $schematic] > 0} {lappend parts "schematic: [join $schematic {, }]"}
    return [join $parts "; "]
}

# Errors that void a run
proc run_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|exit status} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}
