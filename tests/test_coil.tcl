# Known-answer tests of the coil model

set coil [file join $root spice coil.spice]
set omega [expr {2 * acos(-1) * 2.4e9}]

# Simulate one coil and return Q at 2.4 GHz and the DC resistance
proc coil_figures {name inductance} {
    global coil
    set folder [scratch $name]
    fill_case coil_q.sp [file join $folder coil_q.sp] [list @COIL@ $coil @L@ $inductance]
    set result [ngspice_run $folder coil_q.sp]
    set values [figures $result]
    foreach name {q rdc} {
        if {![dict exists $values $name]} {error "ngspice printed no $name: [dict get $result errors]"}
    }
    return $values
}

foreach inductance {1e-9 4.7e-9} {
    case "Q is 10 at 2.4 GHz for L = $inductance H" {
        set values [coil_figures q_$inductance $inductance]
        expect_near $values q 10.0 0.01
    }

    case "DC resistance is w0 L / 30 for L = $inductance H" {
        set values [coil_figures dc_$inductance $inductance]
        set expected [expr {$omega * $inductance / 30}]
        expect_near $values rdc $expected [expr {0.001 * $expected}]
    }
}
