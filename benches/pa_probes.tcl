# Vectors that the pa deck saves

source [file join [file dirname [info script]] netlist.tcl]

proc probe_lists {directory} {
    set netlist [read_netlist $directory]

    # device terminals for the stress scan
    set nets {}
    foreach device [dict get $netlist devices] {
        lassign $device name model kind d g s
        foreach net [list $d $g $s] {
            if {$net ne "0"} {lappend nets $net}
        }
    }
    set nets [lsort -unique $nets]

    # coil resistors for their losses
    set loss {}
    set coils [coil_loss_vectors $netlist]
    dict for {path vectors} $coils {lappend loss {*}$vectors}

    # channel currents and terminals of the output stage
    set stage [stage_devices $netlist]
    foreach device $stage {
        lassign $device name model kind d g s
        lappend loss [channel_current_vector $device]
        foreach net [list $d $s] {
            if {$net ne "0" && $net ni $loss} {lappend loss $net}
        }
    }
    return [list $nets $loss [llength [dict get $netlist devices]] [dict size $coils] [llength $stage]]
}

if {[catch {
    set directory [expr {[llength $argv] > 0 ? [lindex $argv 0] : [pwd]}]
    file delete [file join $directory pa_probes.cir]
    lassign [probe_lists $directory] nets loss device_count coil_count stage_count
    set channel [open [file join $directory pa_probes.cir] w]
    puts $channel "*ng_script"
    puts $channel "set stress_nets = ( [join $nets] )"
    puts $channel "set loss_vectors = ( [join $loss] )"
    close $channel
} message]} {
    puts "Error: pa_probes: $message"
    exit 1
}
puts "pa_probes: $device_count devices on [llength $nets] nets, $coil_count coils and $stage_count stage devices"
