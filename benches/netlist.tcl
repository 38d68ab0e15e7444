# Netlist of a pa run

set kit_devices {
    sg13_lv_nmos lv
    sg13_lv_pmos lv
    sg13_hv_nmos hv
    sg13_hv_pmos hv
}
set skipped_includes {}

proc read_deck {path run_directory {depth 0}} {
    global skipped_includes
    if {$depth > 10} {error "includes nest deeper than 10 levels at $path"}
    if {![file isfile $path]} {error "[file tail $path] is missing"}
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # drop the title line of the top deck
    if {$depth == 0} {
        set text [string range $text [expr {[string first \n $text] + 1}] end]
    }

    # join continuation lines and drop comments
    set logical {}
    set in_control 0
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {(;|//|\s\$).*$} $line {} line
        if {[string match .control* $line]} {set in_control 1; continue}
        if {[string match .endc* $line]} {set in_control 0; continue}
        if {$in_control} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $logical] == 0} continue
            lset logical end "[lindex $logical end] [string range $line 1 end]"
            continue
        }
        lappend logical $line
    }

    # follow includes of the run, not of the kit
    set result {}
    foreach line $logical {
        if {[regexp {^\.inc(?:lude)?\s+["']?([^"'\s]+)} $line -> name]} {
            set target [file normalize [file join [file dirname $path] $name]]
            if {[file dirname $target] eq [file normalize $run_directory]} {
                lappend result {*}[read_deck $target $run_directory [expr {$depth + 1}]]
            } else {
                lappend skipped_includes $name
            }
            continue
        }
        lappend result $line
    }
    return $result
}

proc tokens {line} {
    regsub -all {\s*=\s*} $line = line
    return [regexp -all -inline {(?:\{[^\}]*\}|'[^']*'|"[^"]*"|[^\s\{'"])+} $line]
}

proc positional {words} {
    set result {}
    foreach word $words {
        if {[string first = $word] >= 0 || $word eq "params:"} break
        lappend result $word
    }
    return $result
}

# Keep instances, and the resistors of subcircuits
proc parse_cells {lines} {
    set cells [dict create]
    set globals {}
    set top {}
    set stack {}
    foreach line $lines {
        set words [tokens $line]
        set keyword [lindex $words 0]
        set letter [string index $keyword 0]
        if {$keyword eq ".subckt"} {
            set header [positional [lrange $words 1 end]]
            if {[llength $header] < 1} {error "a .subckt line has no name: $line"}
            lappend stack [list [lindex $header 0] [lrange $header 1 end] {}]
        } elseif {$keyword eq ".ends"} {
            if {[llength $stack] == 0} {error ".ends without .subckt"}
            lassign [lindex $stack end] name ports body
            set stack [lrange $stack 0 end-1]
            dict set cells $name [list $ports $body]
        } elseif {$keyword eq ".global"} {
            lappend globals {*}[lrange $words 1 end]
        } elseif {$letter eq "x" || ($letter eq "r" && [llength $stack] > 0)} {
            if {[llength $stack] == 0} {
                lappend top $words
            } else {
                set entry [lindex $stack end]
                lset entry 2 end+1 $words
                lset stack end $entry
            }
        }
    }
    if {[llength $stack] > 0} {error "subcircuit [lindex $stack end 0] has no .ends"}
    return [list $cells $globals $top]
}

proc net_name {node prefix netmap globals} {
    if {$node in {0 gnd}} {return 0}
    if {$node in $globals} {return $node}
    if {[dict exists $netmap $node]} {return [dict get $netmap $node]}
    return $prefix$node
}

# Flatten the hierarchy into devices, instances and resistors
proc walk {cells globals instances prefix netmap depth resultName} {
    global kit_devices
    upvar 1 $resultName result
    if {$depth > 50} {error "subcircuits nest deeper than 50 levels at $prefix"}
    foreach words $instances {
        set fields [positional $words]
        set name [lindex $fields 0]
        if {[string index $name 0] eq "r"} {
            if {[llength $fields] < 3} {error "resistor $prefix$name has no nodes"}
            dict lappend result resistors $prefix$name
            continue
        }
        set model [lindex $fields end]
        set nodes [lrange $fields 1 end-1]
        if {[llength $fields] < 3} {error "instance $prefix$name has no nodes"}
        set nets {}
        foreach node $nodes {lappend nets [net_name $node $prefix $netmap $globals]}

        if {[dict exists $kit_devices $model]} {
            if {[llength $nets] != 4} {error "device $prefix$name ($model) has [llength $nets] pins, not 4"}
            dict lappend result devices [list $prefix$name $model [dict get $kit_devices $model] {*}$nets]
        } elseif {[dict exists $cells $model]} {
            lassign [dict get $cells $model] ports body
            if {[llength $ports] != [llength $nets]} {
                error "instance $prefix$name has [llength $nets] nodes, subcircuit $model has [llength $ports] ports"
            }
            dict lappend result instances [list $prefix$name $model $nets]
            set inner [dict create]
            foreach port $ports net $nets {dict set inner $port $net}
            walk $cells $globals $body $prefix$name. $inner [expr {$depth + 1}] result
        } else {
            set count [expr {[dict exists $result leaves $model] ? [dict get $result leaves $model] + 1 : 1}]
            dict set result leaves $model $count
        }
    }
}

# Read the netlist that a run simulated
proc read_netlist {directory} {
    if {![file isfile [file join $directory cells.spice]]} {error "cells.spice is missing"}
    set lines [read_deck [file join $directory run.sp] $directory]
    lassign [parse_cells $lines] cells globals top
    set result [dict create devices {} leaves {} instances {} resistors {}]
    walk $cells $globals $top "" [dict create] 0 result
    return $result
}

proc find_devices {directory} {
    set netlist [read_netlist $directory]
    return [list [dict get $netlist devices] [dict get $netlist leaves]]
}

# Instances of one cell
proc cell_instances {netlist cell} {
    set found {}
    foreach instance [dict get $netlist instances] {
        if {[lindex $instance 1] eq $cell} {lappend found $instance}
    }
    return $found
}

# Resistors directly inside an instance
proc inner_resistors {netlist path} {
    set found {}
    foreach name [dict get $netlist resistors] {
        if {[string first $path. $name] == 0 && [string first . [string range $name [string length $path.] end]] < 0} {
            lappend found $name
        }
    }
    return $found
}

# Kit devices anywhere inside an instance
proc inner_devices {netlist path} {
    set found {}
    foreach device [dict get $netlist devices] {
        if {[string first $path. [lindex $device 0]] == 0} {lappend found $device}
    }
    return $found
}

# Loss probes of every coil, by instance path
proc coil_loss_vectors {netlist} {
    set coils [dict create]
    foreach coil [cell_instances $netlist coil] {
        set path [lindex $coil 0]
        set resistors [inner_resistors $netlist $path]
        if {[llength $resistors] == 0} {error "coil $path holds no resistor"}
        dict set coils $path [lmap resistor $resistors {power_vector $resistor}]
    }
    return $coils
}

# Kit devices of the output stage
proc stage_devices {netlist} {
    set stage {}
    foreach instance [cell_instances $netlist pa_cascode] {
        lappend stage {*}[inner_devices $netlist [lindex $instance 0]]
    }
    return $stage
}

# ngspice vector names
# The kit wraps each MOS in a subcircuit whose one OSDI device is named after the model.
proc power_vector {resistor} {
    return "@r.$resistor\[p\]"
}

proc channel_current_vector {device} {
    lassign $device name model
    return "@n.$name.n$model\[ids\]"
}
