# Tests of the transitions record page

set script [file join $root records transitions_record.tcl]

proc transitions_folder {name {edit {}}} {
    set folder [scratch $name]
    file mkdir [file join $folder spec]
    set text [string map $edit [read_text [file join $::cases transitions_values.csv]]]
    write_text [file join $folder spec values.csv] $text
    return $folder
}

case "the page puts each corner's figure in its column" {
    set folder [transitions_folder transitions_good]
    set page [file join $folder page.md]
    expect_success [run tclsh $script $folder $page]
    set text [read_text $page]
    foreach line {
        "| peak gate-drain, sg13_lv | V | 1.32 | 1.23 | 1.21 | 1.2 | 1.43 | 1.44 | 1.5 |"
        "| peak gate-drain, sg13_hv | V | 2.5 | 2.6 | 2.7 | 2.75 | 2.8 | 2.85 | 3.3 |"
        "| output power 1.6 us after EN rose | dBm | 11.9 | 9.9 | 10.9 | 10.4 | 13.2 | 12.6 |  |"
    } {
        if {[string first $line $text] < 0} {error "the page lacks '$line'"}
    }
}

case "a corner without a figure fails" {
    set folder [transitions_folder transitions_missing {"vgd_hv,ss_cold,2.7,V,schematic\n" ""}]
    expect_failure [run tclsh $script $folder [file join $folder page.md]] {no vgd_hv at ss_cold}
}

case "a garbled figure fails" {
    set folder [transitions_folder transitions_garbled {"mid_code_up,tt,1.05" "mid_code_up,tt,1.0x5"}]
    expect_failure [run tclsh $script $folder [file join $folder page.md]] {is not a number}
}

case "a missing values file fails" {
    set folder [scratch transitions_none]
    expect_failure [run tclsh $script $folder [file join $folder page.md]] {values.csv is missing}
}
