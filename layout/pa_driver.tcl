# pa_driver layout

# Columns from left to right, in stage order. A MOS column holds the PMOS row's devices
# and the NMOS row's, each as {name total width (um) fingers} as in cells/pa_driver.sch.
# The resistors stand in columns of their own next to the devices that they join.
set length 0.13
set columns {
    {mos {MPI 1.0 1}      {MNI 0.5 1}}
    {mos {MPS 1.0 1}      {MNS 4.0 1}}
    {mos {MPA 2.0 1}      {MNA 0.3 1}}
    {mos {MPB 1.0 1}      {MNB 0.5 1}}
    {mos {MPC1 1.0 1 MPC2 1.0 1} {MNC1 0.15 1 MNC2 0.15 1}}
    {rppd RSL}
    {mos {MPEN 0.5 1}     {MNEN 24.0 4}}
    {rppd RS RF}
    {mos {MP1 10.0 3}     {MN1 5.0 1}}
    {mos {MPR 2.0 1}      {MNR 1.0 1}}
    {mos {MPD 8.0 2}      {}}
    {mos {MPK 4.0 1 MPL 2.0 1 MPQ 2.0 1} {MNK 2.0 1 MNF 0.5 1}}
    {mos {MPH 48.0 8 MP2 16.0 4} {MN2 12.0 3 MNP 2.0 1 MNL 8.0 2 MND 0.8 1}}
    {mos {MP3 14.0 4}     {MN3 22.0 3}}
    {mos {MP4 80.0 12}    {MN4 50.0 7}}
}

# Terminals of each device as {source gate drain}
array set terminals {
    MPI {VDDD EN enb}       MNI {VSS EN enb}
    MPS {VDDD enb slow}     MNS {VSS enb footgate}
    MPA {VDDD footgate relb} MNA {VSS footgate relb}
    MPB {VDDD relb rel}     MNB {VSS relb rel}
    MPC1 {VDDD rel park}    MNC1 {nand rel park}
    MPC2 {VDDD EN park}     MNC2 {VSS EN nand}
    MPEN {VDDD footgate out1} MNEN {VSS footgate foot}
    MP1 {VDDD GATE1 out1}   MN1 {foot GATE1 out1}
    MPH {VDDD park head}    MP2 {head out1 out2}
    MN2 {VSS out1 out2}     MNP {VSS park out2}
    MPR {VDDD out1 rep}     MNR {VSS out1 rep}
    MPD {VDDD rep dly}      MND {VSS out2 dly}
    MPK {VDDD dly clip}     MNK {VSS dly clip}
    MNL {VSS clip out2}
    MPL {VDDD clip hold}    MPQ {hold out2 dly}
    MNF {VSS clip dly}
    MP3 {VDDD out2 out3}    MN3 {VSS out2 out3}
    MP4 {VDDD out3 GSW}     MN4 {VSS out3 GSW}
}

# rppd as {name width length segments and the nets of its ends}; RSL and RF in an even
# number of straight segments, so that both ends of each land at the bottom, and RSL's
# segments short enough to stay under the PMOS row's well
set resistors {
    {RSL 0.5 280.0 10 slow footgate}
    {RF 0.5 20.0 2 out1 GATE1}
    {RS 2.0 1.6 1 GATE1 LGRET}
}

# cap_cmim as {name side top bottom}, top plate first as in the schematic
set capacitors {{CB 50.0 LGRET VSS} {CSL 30.0 footgate VSS} {CG 24.0 RFIN GATE1} {CPK 10.0 park VSS} {CD 4.5 dly VSS}}

# Rails, strap and bars (um)
set rail_w          3.0  ;# VDDD and VSS carry the output stage's 50 mA peaks
set gsw_strap_w     4.0  ;# GSW carries the same peaks to the edge
set output_bar_h    2.0  ;# drain bars of MP4 and MN4
set bar_h           0.6  ;# drain bars of the other devices, one via row
set column_gap      3.0  ;# keeps a source tie 1.4 um from the next gate tie

# Space left of the first column, so that the capacitors fit over the block
set device_offset   6.0

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds"}]

set sd_w    0.43
set cut_w   0.21
set strip_w 0.30
set grid    0.005

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [snap [expr {min($x0, $x1)}]]
    set xb [snap [expr {max($x0, $x1)}]]
    set ya [snap [expr {min($y0, $y1)}]]
    set yb [snap [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Row coordinates: v runs from the row's rail towards the tracks
set row_base 0.0
set row_sense 1
proc Y {v} {
    global row_base row_sense
    return [expr {$row_base + $row_sense * $v}]
}
proc vrect {layer x0 v0 x1 v1} {
    rect $layer $x0 [Y $v0] $x1 [Y $v1]
}

# Tracks: one Metal3 line for each inner net, between the two rows.
# VDDD and VSS are the rails at the top and the bottom.
set nets {foot nand enb EN footgate relb rel GATE1 LGRET RFIN out1 rep dly clip hold out2 out3 park slow head}
set track_pitch 1.5
set track_w 0.5

proc track_y {net} {
    global nets track_y0 track_pitch rail_w vddd_y
    switch $net {
        VSS {return [expr {$rail_w / 2.0}]}
        VDDD {return [expr {$vddd_y + $rail_w / 2.0}]}
    }
    set index [lsearch -exact $nets $net]
    if {$index < 0} {
        error "pa_driver: no track for net $net"
    }
    return [expr {$track_y0 + $index * $track_pitch}]
}

source [file join [file dirname [info script]] ties.tcl]
set tie_clearance 1.0  ;# um between a tie column and any jumper

# Metal4 jumper from a stack to the net's track; two jumpers of different nets must never
# come closer than 0.85 um, which keeps 0.25 um of Metal4 between their stacks' pads
set jumpers {}
set track_ends [dict create]
proc jumper {x y net} {
    global jumpers track_ends
    set yt [track_y $net]
    set y0 [expr {min($y, $yt) - 0.3}]
    set y1 [expr {max($y, $yt) + 0.3}]
    foreach other $jumpers {
        lassign $other ox oy0 oy1 onet
        if {abs($ox - $x) < 0.85 && $y0 < $oy1 && $oy0 < $y1 && $onet ne $net} {
            error "pa_driver: jumper of $net at x $x runs into the one of $onet at x $ox"
        }
    }
    lappend jumpers [list $x $y0 $y1 $net]
    dict lappend track_ends $net $x
    rect m4 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
    rect v3 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
}

proc tie {x y from net} {
    stack $x $y $from
    jumper $x $y $net
}

# One MOS device in the current row. Sources face the rail, the gate bus and the drain
# bar face the tracks, and drain strips cross the gate bus on Metal1. A source on the
# row's rail runs straight into it. Returns the right edge of the diffusion.
proc mos {kind x0 fingers finger_w source gate drain rail {drain_bar 0.6}} {
    global length sd_w cut_w strip_w
    lassign [expr {$kind eq "p" ? {pdiff pfet pdc} : {ndiff nfet ndc}}] diff fet contact
    set half [expr {$strip_w / 2.0}]
    set w $finger_w
    # Under 0.30 um the contacts sit on pads 0.07 um clear of the gate (Gat.d),
    # raised off the source bar
    set narrow [expr {$w < 0.30 - 1e-6}]
    set v0 [expr {$narrow ? 1.2 : 1.0}]
    set v1 [expr {$v0 + $w}]
    if {$narrow} {
        if {$fingers != 1} {error "pa_driver: a narrow device has one finger"}
        set pad 0.30
        set pitch [expr {$pad + 0.07 + $length + 0.07}]
        set x1 [expr {$x0 + $pitch + $pad}]
        set vc [expr {($v0 + $v1) / 2.0}]
        vrect $diff $x0 $v0 $x1 $v1
        vrect $diff $x0 [expr {$vc - $pad / 2}] [expr {$x0 + $pad}] [expr {$vc + $pad / 2}]
        vrect $diff [expr {$x1 - $pad}] [expr {$vc - $pad / 2}] $x1 [expr {$vc + $pad / 2}]
        set strips [list [expr {$x0 + $pad / 2}] [expr {$x1 - $pad / 2}]]
        set gates [list [expr {$x0 + $pad + 0.07}]]
    } else {
        set pitch [expr {$length + $sd_w}]
        set x1 [expr {$x0 + $fingers * $pitch + $sd_w}]
        vrect $diff $x0 $v0 $x1 $v1
        set strips {}
        set gates {}
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend strips [expr {$x0 + $k * $pitch + $sd_w / 2.0}]
            if {$k < $fingers} {lappend gates [expr {$x0 + $k * $pitch + $sd_w}]}
        }
    }

    # gates and the gate bus, contacted at the left end
    set bus0 [expr {$v1 + 0.30}]
    set bus1 [expr {$v1 + 0.70}]
    foreach gx $gates {
        vrect poly $gx [expr {$v0 - 0.18}] [expr {$gx + $length}] $bus0
        vrect $fet $gx $v0 [expr {$gx + $length}] $v1
    }
    vrect poly [expr {$x0 - 1.2}] $bus0 [expr {[lindex $gates end] + $length}] $bus1
    vrect pc [expr {$x0 - 1.13}] [expr {$bus0 + 0.07}] [expr {$x0 - 0.47}] [expr {$bus1 - 0.07}]
    vrect m1 [expr {$x0 - 1.13}] [expr {$bus0 + 0.02}] [expr {$x0 - 0.47}] [expr {$bus1 - 0.02}]
    tie [expr {$x0 - 0.8}] [Y [expr {($bus0 + $bus1) / 2.0}]] m1 $gate

    # source and drain strips
    set bar0 [expr {$v1 + 0.80}]
    set bar1 [expr {$bar0 + $drain_bar}]
    set first_drain ""
    foreach cx $strips k [lsearch -all $strips *] {
        if {$narrow} {
            vrect $contact [expr {$cx - 0.08}] [expr {$vc - 0.08}] [expr {$cx + 0.08}] [expr {$vc + 0.08}]
            vrect m1 [expr {$cx - $half}] [expr {$vc - 0.13}] [expr {$cx + $half}] [expr {$vc + 0.13}]
        } else {
            vrect $contact [expr {$cx - $cut_w / 2.0}] [expr {$v0 + 0.07}] [expr {$cx + $cut_w / 2.0}] [expr {$v1 - 0.07}]
            vrect m1 [expr {$cx - $half}] [expr {$v0 + 0.02}] [expr {$cx + $half}] [expr {$v1 - 0.02}]
        }
        if {$k % 2 == 0} {
            set end [expr {$source eq $rail ? -0.2 : 0.4}]
            vrect m1 [expr {$cx - $half}] $end [expr {$cx + $half}] [expr {$v0 + 0.02}]
        } else {
            vrect m1 [expr {$cx - $half}] [expr {$v1 - 0.02}] [expr {$cx + $half}] [expr {$bar0 + 0.35}]
            vrect v1 [expr {$cx - 0.10}] [expr {$bar0 + 0.05}] [expr {$cx + 0.10}] [expr {$bar0 + 0.30}]
            if {$w >= 1.5} {
                vrect v1 [expr {$cx - 0.10}] [expr {$v0 + 0.07}] [expr {$cx + 0.10}] [expr {$v1 - 0.30}]
                vrect m2 [expr {$cx - $half}] [expr {$v0 + 0.02}] [expr {$cx + $half}] $bar0
            }
            if {$first_drain eq ""} {set first_drain $cx}
        }
    }
    vrect m2 $x0 $bar0 $x1 $bar1

    # ties of a source off the rail and of the drain
    if {$source ne $rail} {
        vrect m1 $x0 0.4 [expr {$x1 + 1.1}] 0.8
        tie [expr {$x1 + 0.8}] [Y 0.6] m1 $source
    }
    if {$drain ne "GSW"} {
        tie $first_drain [Y [expr {($bar0 + $bar1) / 2.0}]] m2 $drain
    }
    return $x1
}

# Depth of a row from its rail to the far edge of its drain bars
proc row_depth {row_index} {
    global columns output_bar_h bar_h
    set depth 0
    foreach column $columns {
        if {[lindex $column 0] ne "mos"} continue
        foreach {name w fingers} [lindex $column [expr {$row_index + 1}]] {
            set bar [expr {[string index $name end] eq "4" ? $output_bar_h : $bar_h}]
            set depth [expr {max($depth, 1.0 + max($w / $fingers, 0.15) + 0.80 + $bar)}]
        }
    }
    return $depth
}

# One rppd body standing on the row, with its contact heads.
# The contacts sit exactly 0.2 from the body, where the kit's deck wants them (Rppd.c).
proc resistor {x0 y0 width length} {
    set y1 [expr {$y0 + $length}]
    set columns [expr {int(($width - 0.16 + 0.18) / 0.34 + 1e-6)}]
    set cuts_w [expr {$columns * 0.34 - 0.18}]
    set cx0 [expr {$x0 + ($width - $cuts_w) / 2.0}]
    set cx1 [expr {$cx0 + $cuts_w}]
    rect pres $x0 $y0 [expr {$x0 + $width}] $y1
    foreach {head_y0 head_y1 cut_y0 metal_y0 metal_y1} [list \
            [expr {$y0 - 0.43}] $y0 [expr {$y0 - 0.36}] [expr {$y0 - 0.385}] [expr {$y0 - 0.095}] \
            $y1 [expr {$y1 + 0.43}] [expr {$y1 + 0.20}] [expr {$y1 + 0.095}] [expr {$y1 + 0.385}]] {
        rect poly $x0 $head_y0 [expr {$x0 + $width}] $head_y1
        rect pc $cx0 $cut_y0 $cx1 [expr {$cut_y0 + 0.16}]
        rect m1 [expr {$cx0 - 0.06}] $metal_y0 [expr {$cx1 + 0.06}] $metal_y1
    }
    return [list [expr {$x0 + $width / 2.0}] [expr {$y0 - 0.24}] [expr {$y1 + 0.24}] [expr {$cx0 - 0.06}] [expr {$cx1 + 0.06}]]
}

# Start a fresh cell
drc off
cellname rename (UNNAMED) pa_driver
load pa_driver
box values 0 0 0 0

# Heights: VSS rail, NMOS row, tracks, PMOS row, VDDD rail. The space on either side
# of the tracks grows until CSL and CG fit one above the other.
set nmos_depth [row_depth 1]
set pmos_depth [row_depth 0]
set cap_y0 [expr {$rail_w / 2.0}]
set cap_column_h [expr {[lindex [lsearch -index 0 -inline $capacitors CSL] 1] + 2.2 + [lindex [lsearch -index 0 -inline $capacitors CG] 1]}]
set track_span [expr {([llength $nets] - 1) * $track_pitch}]
set natural_h [expr {2 * $rail_w + $nmos_depth + $pmos_depth + $track_span + 3.0}]
set track_margin [expr {1.5 + max(0.0, $cap_y0 + $cap_column_h + 1.1 - $natural_h) / 2.0}]
set track_y0 [expr {$rail_w + $nmos_depth + $track_margin}]
set track_top [expr {$track_y0 + $track_span}]
set vddd_y [expr {$track_top + $track_margin + $pmos_depth}]
set top_y [expr {$vddd_y + $rail_w}]

# One resistor standing on the VSS rail below the tracks. Its segments join at alternate
# heads, and its own ends are tied at the bottom. Returns the x after it.
proc place_resistor {name x} {
    global resistors rail_w
    lassign [lsearch -index 0 -inline $resistors $name] name width total segments first last
    set segment_l [expr {$total / $segments}]
    set y0 [expr {$rail_w + 1.0}]
    set previous ""
    for {set i 0} {$i < $segments} {incr i} {
        lassign [resistor $x $y0 $width $segment_l] cx bottom top mx0 mx1
        if {$i == 0} {set ends [list [list [expr {$segments == 1 ? $mx0 + 0.3 : $cx}] $bottom $first]]}
        if {$previous ne ""} {
            set join_y [expr {$i % 2 ? $top : $bottom}]
            rect m1 $previous [expr {$join_y - 0.145}] $mx0 [expr {$join_y + 0.145}]
        }
        set previous $mx1
        set x [expr {$x + $width + 1.0}]
    }
    lappend ends [list [expr {$segments == 1 ? $mx1 - 0.3 : $cx}] [expr {$segments % 2 ? $top : $bottom}] $last]
    foreach end $ends {
        lassign $end tx ty net
        tie $tx $ty m1 $net
    }
    return [expr {$x + 1.0}]
}

# Columns; the NMOS row stands on the VSS rail, the PMOS row hangs from the VDDD rail
set x_devices [expr {3.0 + $device_offset}]
set x $x_devices
foreach column $columns {
    if {[lindex $column 0] eq "rppd"} {
        set x [expr {$x + 1.0}]
        foreach name [lrange $column 1 end] {
            set x [place_resistor $name $x]
        }
        set x [expr {$x + 1.0}]
        continue
    }
    set x_next $x
    foreach row {1 2} kind {p n} base [list $vddd_y $rail_w] sense {-1 1} rail {VDDD VSS} {
        set row_base $base
        set row_sense $sense
        set xd [expr {$x + 1.2}]
        foreach {name w fingers} [lindex $column $row] {
            lassign $terminals($name) source gate drain
            set bar [expr {[string index $name end] eq "4" ? $output_bar_h : $bar_h}]
            set xd [mos $kind $xd $fingers [snap [expr {$w / $fingers}]] $source $gate $drain $rail $bar]
            set device_end($name) $xd
            set xd [expr {$xd + $column_gap}]
        }
        set x_next [expr {max($x_next, $xd)}]
    }
    set x $x_next
}
set row_sense 1
set row_base 0.0

# GSW strap at the right edge, joining the output stage's drain bars on Metal2 and Metal3
set xg0 [expr {max($device_end(MP4), $device_end(MN4)) + 1.5}]
set xg1 [expr {$xg0 + $gsw_strap_w}]
set gsw_y0 [expr {$rail_w + $nmos_depth - $output_bar_h}]
set gsw_y1 [expr {$vddd_y - $pmos_depth + $output_bar_h}]
foreach {name y0 y1} [list MN4 $gsw_y0 [expr {$gsw_y0 + $output_bar_h}] MP4 [expr {$gsw_y1 - $output_bar_h}] $gsw_y1] {
    rect m2 [expr {$device_end($name) - 1.0}] $y0 $xg0 $y1
}
rect m2 $xg0 $gsw_y0 $xg1 $gsw_y1
rect m3 $xg0 $gsw_y0 $xg1 $gsw_y1
rect v2 [expr {$xg0 + 0.3}] [expr {$gsw_y0 + 0.3}] [expr {$xg1 - 0.3}] [expr {$gsw_y1 - 0.3}]
set x_end [expr {$xg1 + 1.5}]

# Rails on Metal1 to Metal3 over their taps
set x_rail0 1.0
foreach y0 [list 0.0 $vddd_y] {
    set y1 [expr {$y0 + $rail_w}]
    foreach layer {m1 m2 m3} {
        rect $layer $x_rail0 $y0 $x_end $y1
    }
    foreach layer {v1 v2} {
        rect $layer [expr {$x_rail0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x_end - 0.3}] [expr {$y1 - 0.3}]
    }
}
rect psd [expr {$x_rail0 + 0.2}] 0.8 [expr {$x_end - 0.2}] 2.2
rect psc [expr {$x_rail0 + 0.4}] 1.0 [expr {$x_end - 0.4}] 2.0
set well_x0 [expr {$x_devices - 1.0}]
rect nsd [expr {$well_x0 + 0.8}] [expr {$vddd_y + 0.8}] [expr {$x_end - 0.8}] [expr {$vddd_y + 2.2}]
rect nsc [expr {$well_x0 + 1.0}] [expr {$vddd_y + 1.0}] [expr {$x_end - 1.0}] [expr {$vddd_y + 2.0}]
rect nwell $well_x0 [expr {$track_top + 0.75}] [expr {$x_end - 0.2}] [expr {$top_y + 0.3}]


# One cap_cmim: Metal5 plate below, TopMetal1 plate above
proc mim {x0 y0 side} {
    rect m5 [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x0 + $side + 0.6}] [expr {$y0 + $side + 0.6}]
    rect mimcap $x0 $y0 [expr {$x0 + $side}] [expr {$y0 + $side}]
    rect mimcc [expr {$x0 + 0.36}] [expr {$y0 + 0.36}] [expr {$x0 + $side - 0.36}] [expr {$y0 + $side - 0.36}]
    rect m6 $x0 $y0 [expr {$x0 + $side}] [expr {$y0 + $side}]
}

# Top plate to its track through a Metal5 island clear of the plates, on a TopMetal1 arm
# from the plate's right edge; returns the right edge of the arm
proc top_tie {x1 y0 side net} {
    set y [expr {min(max([track_y $net], $y0 + 1.2), $y0 + $side - 1.2)}]
    set x [free_x [expr {$x1 + 2.5}]]
    rect m6 [expr {$x1 - 1.0}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect v5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    tie $x $y m5 $net
    return [expr {$x + 1.2}]
}

# One capacitor with both ties; the bottom plate drops to its track at a free column,
# from the point of the plate nearest to the track
proc place_cap {name x0 y0} {
    global capacitors
    lassign [lsearch -index 0 -inline $capacitors $name] name side top bottom
    mim $x0 $y0 $side
    set y [expr {min(max([track_y $bottom], $y0), $y0 + $side)}]
    set x [free_x [expr {$x0 + 1.0}] [track_y $bottom] $y]
    if {$x > $x0 + $side - 0.5} {
        error "pa_driver: no free column for the bottom-plate tie of $name under its plate"
    }
    tie $x $y m5 $bottom
    return [top_tie [expr {$x0 + $side}] $y0 $side $top]
}

# Capacitors over the block: CB over the resistors, CSL with CG above it, then CPK with CD above it.
# The columns keep 1.64 um of TopMetal1 between one arm and the next plate (TM1.b).
set x [place_cap CB 2.0 $cap_y0]
set column_x [expr {$x + 2.0}]
set x_csl [place_cap CSL $column_x $cap_y0]
set cg_y0 [expr {$cap_y0 + [lindex [lsearch -index 0 -inline $capacitors CSL] 1] + 2.2}]
set x_cg [place_cap CG $column_x $cg_y0]
set cpk_x0 [expr {max($x_csl, $x_cg) + 2.0}]
set x [place_cap CPK $cpk_x0 $cap_y0]
set cd_y0 [expr {$cap_y0 + [lindex [lsearch -index 0 -inline $capacitors CPK] 1] + 2.2}]
set x [expr {max($x, [place_cap CD $cpk_x0 $cd_y0])}]
if {$x > $xg0} {
    error "pa_driver: the capacitors reach $x, past the GSW strap at $xg0"
}

# Tracks, each from its first to its last tie
foreach net $nets {
    if {![dict exists $track_ends $net]} continue
    set xs [dict get $track_ends $net]
    set y [track_y $net]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {$y - $track_w / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$y + $track_w / 2.0}]
}

# Name the inner nets too, so that an extracted netlist keeps the schematic's names
proc net_label {net layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $net c $layer
}
foreach net $nets {
    if {$net in {RFIN EN GATE1 LGRET}} continue
    if {![dict exists $track_ends $net]} continue
    set x [tcl::mathfunc::min {*}[dict get $track_ends $net]]
    set y [track_y $net]
    net_label $net m3 [expr {$x - 0.5}] [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
}

# Ports in the schematic's order
set index 1
foreach port {RFIN GSW EN VDDD VSS GATE1 LGRET} {
    switch $port {
        GSW {
            set ym [expr {($gsw_y0 + $gsw_y1) / 2.0}]
            net_label GSW m3 $xg0 [expr {$ym - 1.0}] $xg1 [expr {$ym + 1.0}]
        }
        VDDD - VSS {
            set y [track_y $port]
            net_label $port m3 [expr {$x_end - 2.0}] [expr {$y - 1.0}] [expr {$x_end - 0.5}] [expr {$y + 1.0}]
        }
        default {
            set x [tcl::mathfunc::min {*}[dict get $track_ends $port]]
            set y [track_y $port]
            net_label $port m3 [expr {$x - 0.5}] [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
        }
    }
    port make $index
    incr index
}

# Write the GDS
select top cell
lassign [box values] bx0 by0 bx1 by1
puts "pa_driver: [format %.1f [expr {$bx1 - $bx0}]] x [format %.1f [expr {$by1 - $by0}]] um"
file mkdir $out_dir
gds write $out_dir/pa_driver.gds
puts "pa_driver: wrote $out_dir/pa_driver.gds"
quit -noprompt
