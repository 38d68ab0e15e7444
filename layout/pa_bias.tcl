# pa_bias layout

# Mirror units (um): the reference and the PC legs, in units of one finger
set unit_w          4.0
set unit_l          4.0
set reference_units 16
set leg_units       {1 2 4 8}
set mirror_dummies  2

# Replica of M2, with M2's finger width and length
set replica_fingers 1
set replica_w       2.0
set replica_l       0.45

# Switches and the pull-down, each leg switch as {name fingers finger width}
set switch_l        0.45
set leg_switches    {{MS0 1 5.0} {MS1 1 5.0} {MS2 1 5.0} {MS3 2 5.0}}
set enable_fingers  4
set cascode_fingers 2
set pulldown_fingers 2
set sense_fingers   4
set logic_w         2.0

# PMOS mirror and cascode
set pmos_w          4.0
set pmos_l          2.0
set mp0_fingers     4
set mp1_fingers     40
set mpc_fingers     16
set mpc_l           0.45

# rppd: replica resistor, and the PCAS divider drawn in straight segments
set rr_w            1.0
set rr_l            23.5
set divider_w       0.5
set ra_l            346.0
set rb_l            423.0
set rc_l            461.0
set ra_segments     8
set rb_segments     10
set rc_segments     10

# cap_cmim sides (um); VG's is drawn as four units, each within the kit's largest MIM
set cd_side         122.0
set cp_side         20.0

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds"}]

set sd_w   0.43
set cut_w  0.21
set strip_w 0.30
set grid   0.005

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# Tracks: one Metal3 line for each net under the device row
# IREF runs between VSS and VDDIO, away from the logic lines
set nets {VG VSS IREF VDDIO EN PC[3] PC[2] PC[1] PC[0] J0 J1 J2 J3 K K2 P PCAS Q S W X Z}
set track_pitch 1.5
set track_w 0.5

proc track_y {net} {
    global nets track_y0 track_pitch
    set index [lsearch -exact $nets $net]
    if {$index < 0} {
        error "pa_bias: no track for net $net"
    }
    return [expr {$track_y0 + $index * $track_pitch}]
}

source [file join [file dirname [info script]] ties.tcl]
set tie_clearance 0.95  ;# um between a tie column and any jumper

# Metal4 jumper from a stack to the net's track; two jumpers must never overlap
set jumpers {}
proc jumper {x y net} {
    global jumpers
    set yt [track_y $net]
    set y0 [expr {min($y, $yt) - 0.3}]
    set y1 [expr {max($y, $yt) + 0.3}]
    foreach other $jumpers {
        lassign $other ox oy0 oy1 onet
        if {abs($ox - $x) < 0.75 && $y0 < $oy1 && $oy0 < $y1 && $onet ne $net} {
            error "pa_bias: jumper of $net at x $x runs into the one of $onet at x $ox"
        }
    }
    lappend jumpers [list $x $y0 $y1 $net]
    rect m4 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
    rect v3 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
}

proc tie {x y from net} {
    stack $x $y $from
    jumper $x $y $net
}

# One MOS device on the row: gate bus above, sources to a Metal1 bar below,
# drains on Metal2 to a bar under that. Returns the right edge of its diffusion.
proc mos {kind x0 fingers finger_w length source gate drain {gate_tie left} {bar_left 1.2}} {
    global y_dev sd_w cut_w strip_w
    if {$kind eq "p"} {
        lassign {hvpdiff hvpfet hvpdc} diff fet contact
    } else {
        lassign {hvndiff hvnfet hvndc} diff fet contact
    }
    set pitch [expr {$length + $sd_w}]
    set width [expr {$fingers * $pitch + $sd_w}]
    set x1 [expr {$x0 + $width}]
    set y0 $y_dev
    set y1 [expr {$y_dev + $finger_w}]
    set half [expr {$strip_w / 2.0}]
    rect $diff $x0 $y0 $x1 $y1

    # gates and the gate bus
    for {set k 0} {$k < $fingers} {incr k} {
        set gx [expr {$x0 + $k * $pitch + $sd_w}]
        rect poly $gx [expr {$y0 - 0.20}] [expr {$gx + $length}] [expr {$y1 + 0.30}]
        rect $fet $gx $y0 [expr {$gx + $length}] $y1
    }
    set gx0 [expr {$x0 - $bar_left}]
    rect poly $gx0 [expr {$y1 + 0.30}] $x1 [expr {$y1 + 0.70}]
    rect pc [expr {$gx0 + 0.07}] [expr {$y1 + 0.37}] [expr {$x1 - 0.07}] [expr {$y1 + 0.63}]
    rect m1 [expr {$gx0 + 0.07}] [expr {$y1 + 0.32}] [expr {$x1 - 0.07}] [expr {$y1 + 0.68}]
    switch $gate_tie {
        left {tie [expr {$x0 - 0.8}] [expr {$y1 + 0.5}] m1 $gate}
        center {tie [expr {$x0 + $sd_w + $length / 2.0}] [expr {$y1 + 0.5}] m1 $gate}
    }

    # source bar, drain bar
    rect m1 $gx0 [expr {$y0 - 1.2}] $x1 [expr {$y0 - 0.8}]
    rect m2 $x0 [expr {$y0 - 2.6}] $x1 [expr {$y0 - 2.0}]
    set first_source ""
    set first_drain ""
    for {set k 0} {$k <= $fingers} {incr k} {
        set cx [expr {$x0 + $k * $pitch + $sd_w / 2.0}]
        rect $contact [expr {$cx - $cut_w / 2.0}] [expr {$y0 + 0.07}] [expr {$cx + $cut_w / 2.0}] [expr {$y1 - 0.07}]
        rect m1 [expr {$cx - $half}] [expr {$y0 + 0.02}] [expr {$cx + $half}] [expr {$y1 - 0.02}]
        if {$k % 2 == 0} {
            rect m1 [expr {$cx - $half}] [expr {$y0 - 0.9}] [expr {$cx + $half}] $y1
            if {$first_source eq ""} {set first_source $cx}
        } else {
            rect v1 [expr {$cx - 0.10}] [expr {$y0 + 0.07}] [expr {$cx + 0.10}] [expr {$y1 - 0.30}]
            rect m2 [expr {$cx - $half}] [expr {$y0 - 2.1}] [expr {$cx + $half}] [expr {$y1 - 0.255}]
            if {$first_drain eq ""} {set first_drain $cx}
        }
    }
    if {$source ne ""} {
        tie $first_source [expr {$y0 - 1.0}] m1 $source
    }
    tie $first_drain [expr {$y0 - 2.3}] m2 $drain
    return $x1
}

# One rppd body standing on the row, with its contact heads.
# The contacts sit exactly 0.2 from the body, where the kit's deck wants them (Rppd.c).
proc resistor {x0 width length} {
    global y_dev
    set y0 $y_dev
    set y1 [expr {$y_dev + $length}]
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

# A dummy rppd, both heads tied to VSS over its body
proc dummy_resistor {x0 width length} {
    lassign [resistor $x0 $width $length] cx bottom top mx0 mx1
    rect m1 $mx0 $bottom $mx1 $top
    tie $cx $bottom m1 VSS
}

# One cap_cmim unit: Metal5 plate below, TopMetal1 plate above
proc mim {x0 y0 side} {
    rect mimcap $x0 $y0 [expr {$x0 + $side}] [expr {$y0 + $side}]
    rect mimcc [expr {$x0 + 0.36}] [expr {$y0 + 0.36}] [expr {$x0 + $side - 0.36}] [expr {$y0 + $side - 0.36}]
    rect m6 $x0 $y0 [expr {$x0 + $side}] [expr {$y0 + $side}]
}

# Start a fresh cell
drc off
cellname rename (UNNAMED) pa_bias
load pa_bias
box values 0 0 0 0

# Heights: tracks at the bottom, the device row over them, the capacitors over both
set cd_unit [expr {$cd_side / 2.0}]
set track_y0 7.0
set track_top [expr {$track_y0 + ([llength $nets] - 1) * $track_pitch}]
set y_dev [expr {$track_top + 5.0}]
set x_start 4.0

# Mirror: reference and legs interleaved by a ruler sequence, dummies at both ends
set owners {}
set units [list [list $reference_units IREF]]
foreach count [lreverse $leg_units] index {3 2 1 0} {
    lappend units [list $count J$index]
}
set total 0
foreach entry $units {incr total [lindex $entry 0]}
for {set position 1} {$position <= $total} {incr position} {
    set level 0
    while {$position % (1 << ($level + 1)) == 0} {incr level}
    lappend owners [lindex $units $level 1]
}
set owners [concat [lrepeat $mirror_dummies VSS] $owners [lrepeat $mirror_dummies VSS]]
foreach entry $units {
    lassign $entry count net
    if {[llength [lsearch -all -exact $owners $net]] != $count} {
        error "pa_bias: the ruler sequence gives no $count units to $net"
    }
}

# Units on one gate net share a poly bar and a source bar, tied once; the bars break
# where the dummies, gated to VSS, meet the mirror, so that LVS can drop them as shorted.
set bar_y [expr {$y_dev + $unit_w}]
set x $x_start
set previous ""
set groups {}
foreach net $owners {
    set gate [expr {$net eq "VSS" ? "VSS" : "IREF"}]
    if {$gate eq $previous} {
        set x1 [mos n $x 1 $unit_w $unit_l "" $gate $net none 0.8]
        lset groups end 1 $x1
    } else {
        set x1 [mos n $x 1 $unit_w $unit_l VSS $gate $net center 0.4]
        lappend groups [list [expr {$x - 0.4}] $x1]
    }
    set previous $gate
    set x [expr {$x1 + 0.8}]
}
foreach group $groups {
    lassign $group gx0 gx1
    rect pc [expr {$gx0 + 0.07}] [expr {$bar_y + 0.37}] [expr {$gx1 - 0.07}] [expr {$bar_y + 0.63}]
    rect m1 [expr {$gx0 + 0.07}] [expr {$bar_y + 0.32}] [expr {$gx1 - 0.07}] [expr {$bar_y + 0.68}]
}

# Replica, pull-down, leg switches, enable, cascode, the X logic and the IREF sense
set x [expr {$x + 3.0}]
set x [expr {[mos n $x $replica_fingers $replica_w $replica_l S VG VG] + 3.0}]
set x [expr {[mos n $x $pulldown_fingers 5.0 $switch_l VSS X VG] + 3.0}]
foreach entry $leg_switches index {0 1 2 3} {
    lassign $entry name fingers finger_w
    set x [expr {[mos n $x $fingers $finger_w $switch_l J$index PC\[$index\] K2] + 3.0}]
}
set x [expr {[mos n $x $enable_fingers 5.0 $switch_l K2 EN K] + 3.0}]
set x [expr {[mos n $x $cascode_fingers 5.0 $switch_l K PCAS P] + 3.0}]
set x [expr {[mos n $x 1 $logic_w $switch_l Z EN X] + 3.0}]
foreach index {0 1 2 3} {
    set x [expr {[mos n $x 1 $logic_w $switch_l W PC\[$index\] Z] + 3.0}]
}
set x [expr {[mos n $x $sense_fingers 5.0 $switch_l VSS IREF W] + 3.0}]
set nmos_end $x

# Substrate ties above the NMOS part
set tap_y [expr {$y_dev + 7.5}]
rect psd [expr {$x_start - 3.0}] $tap_y [expr {$nmos_end - 1.0}] [expr {$tap_y + 0.8}]
rect psc [expr {$x_start - 2.8}] [expr {$tap_y + 0.2}] [expr {$nmos_end - 1.2}] [expr {$tap_y + 0.6}]
rect m1 [expr {$x_start - 3.0}] $tap_y [expr {$nmos_end - 1.0}] [expr {$tap_y + 0.8}]
tie [expr {$x_start - 2.5}] [expr {$tap_y + 0.4}] m1 VSS

# PMOS mirror and cascode in their own well, tied to VDDIO
set well_x0 [expr {$nmos_end + 2.0}]
set x [expr {$well_x0 + 3.0}]
set x [expr {[mos p $x $mp0_fingers $pmos_w $pmos_l VDDIO P P] + 3.0}]
set x [expr {[mos p $x $mp1_fingers $pmos_w $pmos_l VDDIO P Q] + 3.0}]
set x [expr {[mos p $x $mpc_fingers $pmos_w $mpc_l Q PCAS VG] + 1.0}]
set well_x1 [expr {$x + 1.0}]
rect nwell $well_x0 [expr {$y_dev - 1.0}] $well_x1 [expr {$tap_y + 2.0}]
rect hvnsd [expr {$well_x0 + 1.0}] $tap_y [expr {$well_x1 - 1.0}] [expr {$tap_y + 0.8}]
rect hvnsc [expr {$well_x0 + 1.2}] [expr {$tap_y + 0.2}] [expr {$well_x1 - 1.2}] [expr {$tap_y + 0.6}]
rect m1 [expr {$well_x0 + 1.0}] $tap_y [expr {$well_x1 - 1.0}] [expr {$tap_y + 0.8}]
tie [expr {$well_x1 - 1.5}] [expr {$tap_y + 0.4}] m1 VDDIO

# Replica resistor between dummies; its VSS end joins the right-hand dummy
set x [expr {$well_x1 + 4.0}]
set rr_pitch [expr {$rr_w + 1.0}]
dummy_resistor $x $rr_w $rr_l
lassign [resistor [expr {$x + $rr_pitch}] $rr_w $rr_l] cx bottom top mx0 mx1
tie $cx $bottom m1 S
dummy_resistor [expr {$x + 2 * $rr_pitch}] $rr_w $rr_l
rect m1 $mx1 [expr {$top - 0.145}] [expr {$mx1 + $rr_pitch}] [expr {$top + 0.145}]
set x [expr {$x + 3 * $rr_pitch + 3.0}]

# PCAS divider: RA, RB, RC in series, each in an even number of segments
set pitch [expr {$divider_w + 1.0}]
dummy_resistor $x $divider_w [expr {$ra_l / $ra_segments}]
set x [expr {$x + $pitch}]
set ends {}
foreach {length segments} [list $ra_l $ra_segments $rb_l $rb_segments $rc_l $rc_segments] {
    if {$segments % 2} {
        error "pa_bias: a divider resistor needs an even number of segments"
    }
    set segment_l [expr {$length / $segments}]
    set previous ""
    for {set i 0} {$i < $segments} {incr i} {
        lassign [resistor $x $divider_w $segment_l] cx bottom top mx0 mx1
        if {$i == 0} {lappend ends [list $cx $bottom $mx0 $mx1]}
        if {$previous ne ""} {
            set join_y [expr {$i % 2 ? $top : $bottom}]
            rect m1 $previous [expr {$join_y - 0.145}] $mx0 [expr {$join_y + 0.145}]
        }
        set previous $mx1
        set x [expr {$x + $pitch}]
    }
    lappend ends [list $cx $bottom $mx0 $mx1]
}
dummy_resistor $x $divider_w [expr {$rc_l / $rc_segments}]
set x_end [expr {$x + 3.0}]

# Ties of the divider: VDDIO, PCAS, X and VSS, joining the ends that meet
lassign [lindex $ends 0] cx bottom
tie $cx $bottom m1 VDDIO
foreach {left right} {1 2 3 4} net {PCAS X} {
    lassign [lindex $ends $left] lcx bottom lmx0 lmx1
    lassign [lindex $ends $right] rcx bottom rmx0 rmx1
    rect m1 $lmx1 [expr {$bottom - 0.145}] $rmx0 [expr {$bottom + 0.145}]
    tie $lcx $bottom m1 $net
}
lassign [lindex $ends 5] cx bottom
tie $cx $bottom m1 VSS


# A cap_cmim unit on its own Metal5 plate, tied down to the VSS track
proc cap_unit {x0 y0 side} {
    rect m5 [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x0 + $side + 0.6}] [expr {$y0 + $side + 0.6}]
    mim $x0 $y0 $side
    tie [free_x [expr {$x0 + 2.0}]] [track_y VSS] m5 VSS
}

# Top plate down to its track through a Metal5 island clear of the plates
proc top_tie {x net} {
    set y [track_y $net]
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect v5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    tie $x $y m5 $net
}

# VG decoupling over the tracks and the row, as four units in a line.
# Their TopMetal1 plates join over the gaps, and VG drops in the first gap.
set cap_y0 [expr {$track_y0 - 6.0}]
set x0 $x_start
for {set unit 0} {$unit < 4} {incr unit} {
    cap_unit $x0 $cap_y0 $cd_unit
    set x1 [expr {$x0 + $cd_unit}]
    if {$unit < 3} {
        set gap_x [free_x [expr {$x1 + 2.5}]]
        if {$unit == 0} {top_tie $gap_x VG}
        set next [expr {$gap_x + 2.5}]
        rect m6 $x1 $cap_y0 $next [expr {$cap_y0 + $cd_unit}]
        set x0 $next
    }
}

# PCAS decoupling after them, its top plate reaching up to its track
set x0 [expr {$x1 + 6.0}]
cap_unit $x0 $cap_y0 $cp_side
set pcas_x [free_x [expr {$x0 + $cp_side + 3.0}]]
rect m6 [expr {$x0 + $cp_side}] $cap_y0 [expr {$pcas_x + 1.2}] [expr {$cap_y0 + $cp_side}]
rect m6 [expr {$pcas_x - 1.2}] $cap_y0 [expr {$pcas_x + 1.2}] [expr {[track_y PCAS] + 1.2}]
top_tie $pcas_x PCAS
set x_end [expr {max($x_end, $pcas_x + 3.0)}]

# Tracks, with their labels at the left
set x_track0 [expr {$x_start - 4.0}]
foreach net $nets {
    set y [track_y $net]
    rect m3 $x_track0 [expr {$y - $track_w / 2.0}] $x_end [expr {$y + $track_w / 2.0}]
}
# Name the inner nets too, so that an extracted netlist keeps the schematic's names
foreach net $nets {
    if {$net in {IREF VG EN PC[3] PC[2] PC[1] PC[0] VDDIO VSS}} continue
    set y [track_y $net]
    box values [snap [expr {$x_end - 1.0}]]um [snap [expr {$y - 0.25}]]um [snap $x_end]um [snap [expr {$y + 0.25}]]um
    label $net c m3
}
set index 1
foreach port {IREF VG EN PC[3] PC[2] PC[1] PC[0] VDDIO VSS} {
    set y [track_y $port]
    box values [snap $x_track0]um [snap [expr {$y - 0.25}]]um [snap [expr {$x_track0 + 1.0}]]um [snap [expr {$y + 0.25}]]um
    label $port c m3
    port make $index
    incr index
}

# Write the GDS
select top cell
lassign [box values] bx0 by0 bx1 by1
puts "pa_bias: [format %.1f [expr {$bx1 - $bx0}]] x [format %.1f [expr {$by1 - $by0}]] um"
file mkdir $out_dir
gds write $out_dir/pa_bias.gds
puts "pa_bias: wrote $out_dir/pa_bias.gds"
quit -noprompt
