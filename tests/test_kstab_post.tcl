# Known-answer tests of the stability figures

set post [file join $root benches kstab_post.py]

# Write a 2-port file as wrs2p does, from {frequency s11 s21 s12 s22} rows
proc write_s2p {folder rows} {
    set lines {
        "!2-port S-parameter file"
        "!Title: synthetic two-port"
        "# Hz S RI R 50"
        "!freq           ReS11          ImS11          ReS21          ImS21          ReS12          ImS12          ReS22          ImS22"
    }
    foreach row $rows {
        set fields [list [format %e [lindex $row 0]]]
        foreach value [lrange $row 1 end] {
            lassign $value real imaginary
            if {$imaginary eq ""} {set imaginary 0.0}
            lappend fields [format %e $real] [format %e $imaginary]
        }
        lappend lines " [join $fields {   }]"
    }
    write_text [file join $folder kstab.s2p] [join $lines \n]\n
}

# Rollett K and |Delta| of real-valued S-parameters
proc rollett {s11 s21 s12 s22} {
    set delta [expr {abs($s11 * $s22 - $s12 * $s21)}]
    set k [expr {(1 - $s11 ** 2 - $s22 ** 2 + $delta ** 2) / (2 * abs($s12 * $s21))}]
    return [list $k $delta]
}

# A mismatched pad whose loss falls or rises with frequency
# The worst point in the band is at one end, and a point beyond that end is
# worse still, so a figure taken outside 1 to 6 GHz moves.
proc pad_rows {slope} {
    set rows {}
    foreach gigahertz {0.5 1 1.5 2 2.5 3 3.5 4 4.5 5 5.5 6 7} {
        set through [expr {$slope > 0 ? 0.3 + 0.05 * $gigahertz : 0.7 - 0.05 * $gigahertz}]
        lappend rows [list [expr {$gigahertz * 1e9}] 0.2 $through $through 0.2]
    }
    return $rows
}

proc check_stability {result k frequency_k delta frequency_delta} {
    expect_success $result
    set values [figures $result]
    expect_near $values k_min $k 1e-4
    expect_near $values delta_max $delta 1e-5
    expect_line $result [format {least K at %.4f GHz, largest Delta at %.4f GHz} $frequency_k $frequency_delta]
}

case "pad with its worst point at the low band edge" {
    set folder [scratch pad_low]
    write_s2p $folder [pad_rows -1]
    lassign [rollett 0.2 0.65 0.65 0.2] k delta
    check_stability [run python3 $post $folder] $k 1.0 $delta 1.0
}

case "pad with its worst point at the high band edge" {
    set folder [scratch pad_high]
    write_s2p $folder [pad_rows 1]
    lassign [rollett 0.2 0.6 0.6 0.2] k delta
    check_stability [run python3 $post $folder] $k 6.0 $delta 6.0
}

case "amplifier with K below 1 at 3.5 GHz" {
    set folder [scratch amplifier]
    set rows {}
    foreach gigahertz {1 2 3 3.5 4 5 6} {
        set reverse [expr {$gigahertz == 3.5 ? 0.3 : 0.1}]
        lappend rows [list [expr {$gigahertz * 1e9}] 0.3 2.0 $reverse 0.2]
    }
    write_s2p $folder $rows
    lassign [rollett 0.3 2.0 0.3 0.2] k delta
    if {!($k < 1)} {error "the case itself is wrong, K = $k"}
    check_stability [run python3 $post $folder] $k 3.5 $delta 3.5
}

case "complex S-parameters give the closed-form K" {
    set folder [scratch complex]
    set rows {}
    foreach gigahertz {1 3.5 6} {
        lappend rows [list [expr {$gigahertz * 1e9}] {0 0.3} {0 2.0} {0.1 0} {0.2 0}]
    }
    write_s2p $folder $rows
    # Delta is 0.06j - 0.2j, so |Delta| is 0.14 and K is (1 - 0.09 - 0.04 + 0.0196) / 0.4
    check_stability [run python3 $post $folder] [expr {0.8896 / 0.4}] 1.0 0.14 1.0
}

case "a garbled s2p file fails" {
    set folder [scratch garbled]
    write_s2p $folder [pad_rows 1]
    set path [file join $folder kstab.s2p]
    write_text $path [regsub {(\n \S+\s+)\S+} [read_text $path] {\1-2.0x1e-01}]
    expect_failure [run python3 $post $folder] {not a number}
}

case "a row with a column missing fails" {
    set folder [scratch short_row]
    write_s2p $folder [pad_rows 1]
    set path [file join $folder kstab.s2p]
    write_text $path [regsub {(\n \S+(\s+\S+){7})\s+\S+} [read_text $path] {\1}]
    expect_failure [run python3 $post $folder] {has 8 numbers}
}

case "a file that covers part of the band fails" {
    set folder [scratch part_band]
    write_s2p $folder [lrange [pad_rows 1] 0 7]
    expect_failure [run python3 $post $folder] {covers 0.5 to 4 GHz}
}

case "an empty s2p file fails" {
    set folder [scratch empty_s2p]
    write_text [file join $folder kstab.s2p] ""
    expect_failure [run python3 $post $folder] {holds no data}
}

case "a missing s2p file fails" {
    set folder [scratch missing_s2p]
    expect_failure [run python3 $post $folder] {kstab\.s2p is missing}
}

case "SIGNOFF_DIR stands in for the folder argument" {
    set folder [scratch from_environment]
    write_s2p $folder [pad_rows 1]
    set env(SIGNOFF_DIR) $folder
    try {
        set result [run python3 $post]
    } finally {
        unset env(SIGNOFF_DIR)
    }
    expect_success $result
    expect_near [figures $result] delta_max [lindex [rollett 0.2 0.6 0.6 0.2] 1] 1e-5
    expect_failure [run python3 $post] {usage}
}
