# Tests of the crossing record

set crossings_library 1
source [file join $root records crossings.tcl]

case "a deck is moved to ss, res wcs, 125 C and its supplies" {
    set settings {process ss res wcs temp 125 vdd 1.1 vddio 3.0}
    set deck [rewrite_deck [read_text [file join $cases crossing_run.sp]] $settings]
    check_deck $deck $settings
    foreach {pattern count} {
        {cornerMOS(lv|hv)\.lib mos_ss} 2 {cornerRES\.lib res_wcs} 1 {cornerCAP\.lib cap_bcs} 1
        {(?n)^\.temp 125$} 1 {(?n)^\.param vdd=1\.1$} 2 {(?n)^\.param vddio=3\.0$} 2 {mos_ff|res_bcs|=1\.3|=3\.6} 0
    } {
        set found [regexp -all $pattern $deck]
        if {$found != $count} {error "'$pattern' found $found times, $count expected"}
    }
}

case "a deck without a resistor section fails" {
    set settings {process ss res wcs temp 125 vdd 1.1 vddio 3.0}
    set text [regsub {(?n)^.*cornerRES.*$} [read_text [file join $cases crossing_run.sp]] {}]
    set deck [rewrite_deck $text $settings]
    if {![catch {check_deck $deck $settings} message]} {error "check_deck accepted a deck without res_wcs"}
    if {![string match *res_wcs* $message]} {error "message '$message' does not name res_wcs"}
}

case "figures are read from name = number lines only" {
    set values [figures_of "pm_deg = 89.81\nsettle_ns = 1.112e+02 from= 0 to= 3e-06\nnote = none\nvg_v=1.9 V\n"]
    if {[dict get $values pm_deg] != 89.81 || [dict get $values settle_ns] != 111.2} {error "wrong values: $values"}
    foreach name {note vg_v} {
        if {[dict exists $values $name]} {error "$name was read: $values"}
    }
}

proc judged {records} {
    global cases
    set rows [read_rows [list [file join $cases crossing_rows.toml]]]
    return [judge $rows $records {pa {vdpeak_v}}]
}

case "a low power and a high stress are missed in either record" {
    set first [dict create crossing one bench pa failure "" values {pout_dbm 8.9 vgs_lv_v 1.2 vdpeak_v 2.5}]
    set second [dict create crossing two bench pa failure "" values {pout_dbm 9.1 vgs_lv_v 1.6}]
    foreach order [list [list $first $second] [list $second $first]] {
        lassign [judged $order] lines failures
        if {$failures != 2} {error "$failures failures, 2 expected: $lines"}
        foreach {pattern} {
            {^\| one \| pa \| pout_dbm \| 8\.9 dBm \| power \(project\) \| >= 9 \| missed \|$}
            {^\| one \| pa \| vgs_lv_v \| 1\.2 V \| stress \(project\) \| <= 1\.5 \| met \|$}
            {^\| two \| pa \| pout_dbm \| 9\.1 dBm \| power \(project\) \| >= 9 \| met \|$}
            {^\| two \| pa \| vgs_lv_v \| 1\.6 V \| stress \(project\) \| <= 1\.5 \| missed \|$}
            {^\| one \| pa \| vdpeak_v \| 2\.5 \| none at this crossing \| \| recorded \|$}
        } {
            if {[lsearch -regexp $lines $pattern] < 0} {error "no line matches $pattern in:\n[join $lines \n]"}
        }
        if {[llength $lines] != 5} {error "[llength $lines] lines, 5 expected:\n[join $lines \n]"}
    }
}

case "a failed run and a run with no judged figure count as failures" {
    set failed [dict create crossing one bench pa failure "ngspice: Error: no such vector" values {}]
    set empty [dict create crossing two bench pa failure "" values {idle_ua 3.0}]
    lassign [judged [list $failed $empty]] lines failures
    if {$failures != 2} {error "$failures failures, 2 expected: $lines"}
    if {[lsearch -regexp $lines {run failed .* ngspice: Error: no such vector}] < 0} {error "no failed run line: $lines"}
    if {[lsearch -regexp $lines {no row judges}] < 0} {error "no unjudged line: $lines"}
}

case "the record names which blocks were extracted" {
    set folder [scratch netlist_kinds]
    foreach name {pa_cascode.spice pa_driver.schematic.spice coil.schematic.spice pa_bias.spice} {
        write_text [file join $folder $name] "* $name\n"
    }
    set kinds [netlist_kinds $folder]
    if {$kinds ne "extracted: pa_bias, pa_cascode; schematic: coil, pa_driver"} {error "wrong kinds: $kinds"}
}

case "a run folder without netlists fails" {
    if {![catch {netlist_kinds [scratch no_netlists]} message]} {error "netlist_kinds accepted an empty folder"}
    if {![string match "no netlist*" $message]} {error "unexpected message '$message'"}
}
