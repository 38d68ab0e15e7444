# pa_cascode layout

# Device sizes (um), as in cells/pa_cascode.sch
set finger_w      5.0
set m1_fingers    152
set m1_length     0.13
set m2_fingers    149
set m2_length     0.45

# cap_cmim side from mid to VSS (um), 0 for none
set mid_cap_side  0

# Buses (um)
set vss_bus_h     6.0
set mid_bus_h     2.0
set drain_bus_h   4.0
set drain_strap_w 8.0
set strip_w       0.30

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds"}]

# Contacts sit 0.11 from the gates, so a source or drain is 0.43 wide
set sd_w   0.43
set cut_w  0.21
set grid   0.005

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

# Paint one rectangle, u measured away from the centre line
proc rect {layer x0 u0 x1 u1} {
    global sense
    if {$sense > 0} {
        set y0 $u0
        set y1 $u1
    } else {
        set y0 [expr {-$u1}]
        set y1 [expr {-$u0}]
    }
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# Draw one row of fingers with its gate bar on the inner side.
# Returns the centres of the source and drain strips and the row width.
proc finger_row {kind x0 u0 fingers length} {
    global finger_w sd_w cut_w strip_w
    if {$kind eq "hv"} {
        lassign {hvndiff hvnfet hvndc} diff fet contact
    } else {
        lassign {ndiff nfet ndc} diff fet contact
    }
    set pitch [expr {$length + $sd_w}]
    set width [expr {$fingers * $pitch + $sd_w}]
    set u1 [expr {$u0 + $finger_w}]
    set bar_u [expr {$u0 - 0.70}]
    rect $diff $x0 $u0 [expr {$x0 + $width}] $u1

    # gates, end caps and the poly bar with its Metal1 bus
    for {set k 0} {$k < $fingers} {incr k} {
        set gx [expr {$x0 + $k * $pitch + $sd_w}]
        rect poly $gx [expr {$bar_u + 0.40}] [expr {$gx + $length}] [expr {$u1 + 0.20}]
        rect $fet $gx $u0 [expr {$gx + $length}] $u1
    }
    rect poly $x0 $bar_u [expr {$x0 + $width}] [expr {$bar_u + 0.40}]
    rect pc [expr {$x0 + 0.07}] [expr {$bar_u + 0.07}] [expr {$x0 + $width - 0.07}] [expr {$bar_u + 0.33}]
    rect m1 [expr {$x0 + 0.07}] [expr {$bar_u + 0.02}] [expr {$x0 + $width - 0.07}] [expr {$bar_u + 0.38}]

    # source and drain contacts under Metal1 strips
    set sources {}
    set drains {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set cx [expr {$x0 + $k * $pitch + $sd_w / 2.0}]
        rect $contact [expr {$cx - $cut_w / 2.0}] [expr {$u0 + 0.07}] [expr {$cx + $cut_w / 2.0}] [expr {$u1 - 0.07}]
        rect m1 [expr {$cx - $strip_w / 2.0}] [expr {$u0 + 0.02}] [expr {$cx + $strip_w / 2.0}] [expr {$u1 - 0.02}]
        if {$k % 2 == 0} {
            lappend sources $cx
        } else {
            lappend drains $cx
        }
    }
    return [list $sources $drains $width]
}

# Strip of Via1 under a Metal2 strip that runs from u0 to u1
proc via_strip {cx via_u0 via_u1 u0 u1} {
    global strip_w
    set half [expr {$strip_w / 2.0}]
    rect v1 [expr {$cx - 0.10}] $via_u0 [expr {$cx + 0.10}] $via_u1
    rect m2 [expr {$cx - $half}] $u0 [expr {$cx + $half}] $u1
}

# Draw one half of the block; sense -1 mirrors it below the centre line
proc half {x1 x2 n1 n2 sense_value} {
    global sense finger_w m1_length m2_length strip_w
    global vss_bus_h mid_bus_h
    set sense $sense_value
    set half_w [expr {$strip_w / 2.0}]

    # switch M1: sources down to the VSS bus on Metal2, drains up to mid
    set d1 [expr {$vss_bus_h / 2.0 + 1.0}]
    set mid0 [expr {$d1 + $finger_w + 0.40}]
    lassign [finger_row lv $x1 $d1 $n1 $m1_length] sources drains width1
    foreach cx $sources {
        via_strip $cx [expr {$d1 + 0.07}] [expr {$d1 + $finger_w - 0.30}] 0 [expr {$d1 + $finger_w - 0.255}]
    }
    foreach cx $drains {
        rect m1 [expr {$cx - $half_w}] [expr {$d1 + 0.02}] [expr {$cx + $half_w}] [expr {$mid0 + 0.1}]
    }

    # cascode M2: sources down to mid on Metal2, drains straight up on Metal1
    set d2 [expr {$mid0 + $mid_bus_h + 1.20}]
    set top [expr {$d2 + $finger_w + 0.40}]
    lassign [finger_row hv $x2 $d2 $n2 $m2_length] sources drains width2
    foreach cx $sources {
        via_strip $cx [expr {$d2 + 0.30}] [expr {$d2 + $finger_w - 0.07}] [expr {$mid0 + 0.1}] [expr {$d2 + $finger_w - 0.025}]
    }
    foreach cx $drains {
        rect m1 [expr {$cx - $half_w}] [expr {$d2 + 0.02}] [expr {$cx + $half_w}] [expr {$top + 0.1}]
    }

    # mid band on Metal1 and Metal2
    set mx0 [expr {min($x1, $x2)}]
    set mx1 [expr {max($x1 + $width1, $x2 + $width2)}]
    rect m1 $mx0 $mid0 $mx1 [expr {$mid0 + $mid_bus_h}]
    rect m2 $mx0 $mid0 $mx1 [expr {$mid0 + $mid_bus_h}]
    rect v1 [expr {$mx0 + 0.2}] [expr {$mid0 + 0.2}] [expr {$mx1 - 0.2}] [expr {$mid0 + $mid_bus_h - 0.2}]

    return [list $mid0 $top [expr {$d1 - 0.68}] [expr {$d2 - 0.68}]]
}

# Start a fresh cell
drc off
cellname rename (UNNAMED) pa_cascode
load pa_cascode
box values 0 0 0 0

# Centre the shorter row under the longer one
set pitch1 [expr {$m1_length + $sd_w}]
set pitch2 [expr {$m2_length + $sd_w}]
set upper1 [expr {($m1_fingers + 1) / 2}]
set upper2 [expr {($m2_fingers + 1) / 2}]
set width1 [expr {$upper1 * $pitch1 + $sd_w}]
set width2 [expr {$upper2 * $pitch2 + $sd_w}]
set x_left 8.0
set row_w [expr {max($width1, $width2)}]
set x1 [snap [expr {$x_left + ($row_w - $width1) / 2.0}]]
set x2 [snap [expr {$x_left + ($row_w - $width2) / 2.0}]]
set x_right [expr {$x_left + $row_w}]

# Draw both halves, the odd finger going to the upper one
lassign [half $x1 $x2 $upper1 $upper2 1] mid0 top g_bus vg_bus
half $x1 $x2 [expr {$m1_fingers - $upper1}] [expr {$m2_fingers - $upper2}] -1
set sense 1

# Join the two mid bands on Metal4 across the centre
set strap_count 3
for {set i 0} {$i < $strap_count} {incr i} {
    set xs [expr {$x_left + ($i + 0.5) * $row_w / $strap_count - 1.0}]
    lappend mid_straps $xs
    foreach sense {1 -1} {
        rect m3 $xs $mid0 [expr {$xs + 2.0}] [expr {$mid0 + $mid_bus_h}]
        rect v2 [expr {$xs + 0.2}] [expr {$mid0 + 0.2}] [expr {$xs + 1.8}] [expr {$mid0 + $mid_bus_h - 0.2}]
        rect v3 [expr {$xs + 0.2}] [expr {$mid0 + 0.2}] [expr {$xs + 1.8}] [expr {$mid0 + $mid_bus_h - 0.2}]
    }
    set sense 1
    rect m4 $xs [expr {-$mid0 - $mid_bus_h}] [expr {$xs + 2.0}] [expr {$mid0 + $mid_bus_h}]
}

# Outline of the substrate ring
set ring_w 0.8
set vss_h [expr {$vss_bus_h / 2.0}]
set x_ring0 [expr {$x_left - 6.5}]
set x_ring1 [expr {$x_right + $drain_strap_w + 2.5}]
set y_ring [expr {$top + $drain_bus_h + 1.5}]

# VSS bus on Metal2 and Metal3 across the centre
rect m2 [expr {$x_ring0 + 0.1}] -$vss_h [expr {$x_ring1 - 0.1}] $vss_h
rect m3 $x_left -$vss_h $x_right $vss_h
rect v2 [expr {$x_left + 0.2}] [expr {-$vss_h + 0.2}] [expr {$x_right - 0.2}] [expr {$vss_h - 0.2}]

# Drain buses, landed on Metal1 and carried on Metal2 and Metal3
set xd0 [expr {$x_right + 1.0}]
set xd1 [expr {$xd0 + $drain_strap_w}]
foreach sense {1 -1} {
    rect m1 $x_left $top $x_right [expr {$top + 1.0}]
    rect v1 [expr {$x_left + 0.2}] [expr {$top + 0.2}] [expr {$x_right - 0.2}] [expr {$top + 0.8}]
    rect m2 $x_left $top $xd1 [expr {$top + $drain_bus_h}]
    rect m3 $x_left $top $xd1 [expr {$top + $drain_bus_h}]
    rect v2 [expr {$x_left + 0.2}] [expr {$top + 0.2}] [expr {$xd1 - 0.2}] [expr {$top + $drain_bus_h - 0.2}]
}
set sense 1
rect m3 $xd0 [expr {-$top - $drain_bus_h}] $xd1 [expr {$top + $drain_bus_h}]

# Switch gate bar on Metal1 at the left
set xg0 [expr {$x_left - 2.0}]
rect m1 $xg0 [expr {-$g_bus - 0.36}] [expr {$xg0 + 1.0}] [expr {$g_bus + 0.36}]
foreach sense {1 -1} {
    rect m1 $xg0 $g_bus [expr {$x1 + 0.5}] [expr {$g_bus + 0.36}]
}
set sense 1

# Cascode gate strap on Metal3 at the left
set xv0 [expr {$x_left - 4.5}]
foreach sense {1 -1} {
    rect m1 $xv0 $vg_bus [expr {$x2 + 0.5}] [expr {$vg_bus + 0.36}]
    rect m1 $xv0 [expr {$vg_bus - 0.5}] [expr {$xv0 + 1.5}] [expr {$vg_bus + 0.36}]
    rect m2 $xv0 [expr {$vg_bus - 0.5}] [expr {$xv0 + 1.5}] [expr {$vg_bus + 0.36}]
    rect v1 [expr {$xv0 + 0.1}] [expr {$vg_bus - 0.4}] [expr {$xv0 + 1.4}] [expr {$vg_bus + 0.26}]
    rect v2 [expr {$xv0 + 0.1}] [expr {$vg_bus - 0.4}] [expr {$xv0 + 1.4}] [expr {$vg_bus + 0.26}]
}
set sense 1
rect m3 $xv0 [expr {-$vg_bus - 0.36}] [expr {$xv0 + 1.5}] [expr {$vg_bus + 0.36}]

# Substrate ring, tied to the VSS bus at both ends
proc ring {x0 y0 x1 y1 width} {
    foreach {layer inset} {psd 0 psc 0.2 m1 0} {
        set b [expr {$width - $inset}]
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y0 + $b}]
        rect $layer [expr {$x0 + $inset}] [expr {$y1 - $b}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x0 + $b}] [expr {$y1 - $inset}]
        rect $layer [expr {$x1 - $b}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}
ring $x_ring0 -$y_ring $x_ring1 $y_ring $ring_w
foreach x [list [expr {$x_ring0 + 0.1}] [expr {$x_ring1 - $ring_w + 0.1}]] {
    rect v1 $x [expr {-$vss_h + 0.3}] [expr {$x + $ring_w - 0.2}] [expr {$vss_h - 0.3}]
}

# Optional cap_cmim beside the drain strap: top plate mid on TopMetal1, bottom plate VSS on Metal5.
# The VSS bus runs on under it, and the last mid strap turns right on Metal4 to reach it.
if {$mid_cap_side > 0} {
    set cx0 [expr {$x_ring1 + 2.0}]
    set cx1 [expr {$cx0 + $mid_cap_side}]
    set cy0 [expr {-$mid_cap_side / 2.0}]
    set cy1 [expr {$mid_cap_side / 2.0}]
    rect m5 [expr {$cx0 - 0.6}] [expr {$cy0 - 0.6}] [expr {$cx1 + 0.6}] [expr {$cy1 + 0.6}]
    rect mimcap $cx0 $cy0 $cx1 $cy1
    rect mimcc [expr {$cx0 + 0.36}] [expr {$cy0 + 0.36}] [expr {$cx1 - 0.36}] [expr {$cy1 - 0.36}]
    rect m6 $cx0 $cy0 [expr {$cx1 + 4.0}] $cy1

    # top plate down to Metal4 beyond the plate
    set tx0 [expr {$cx1 + 1.6}]
    rect m5 $tx0 [expr {$cy0 + 0.5}] [expr {$tx0 + 2.0}] [expr {$cy1 - 0.5}]
    rect v5 [expr {$tx0 + 0.3}] [expr {$cy0 + 0.8}] [expr {$tx0 + 1.7}] [expr {$cy1 - 0.8}]
    rect v4 [expr {$tx0 + 0.3}] [expr {$cy0 + 0.8}] [expr {$tx0 + 1.7}] [expr {$cy1 - 0.8}]
    rect m4 $tx0 [expr {$cy0 + 0.5}] [expr {$tx0 + 2.0}] [expr {$cy1 - 0.5}]

    # mid on Metal4 from the last strap, round the plate, to the top plate via
    set xs [lindex $mid_straps end]
    set my0 [expr {$mid0 + 0.2}]
    set my1 [expr {$mid0 + $mid_bus_h - 0.2}]
    rect m4 $xs $my0 [expr {$tx0 + 2.0}] $my1
    rect m4 $tx0 [expr {$cy1 - 0.5}] [expr {$tx0 + 2.0}] $my1

    # bottom plate to the VSS bus
    rect v4 [expr {$cx0 + 0.5}] [expr {-$vss_h + 0.5}] [expr {$cx0 + 6.0}] [expr {$vss_h - 0.5}]
    rect m4 [expr {$cx0 + 0.2}] [expr {-$vss_h + 0.2}] [expr {$cx0 + 6.3}] [expr {$vss_h - 0.2}]
    rect v3 [expr {$cx0 + 0.5}] [expr {-$vss_h + 0.5}] [expr {$cx0 + 6.0}] [expr {$vss_h - 0.5}]
    rect m3 [expr {$cx0 + 0.2}] [expr {-$vss_h + 0.2}] [expr {$cx0 + 6.3}] [expr {$vss_h - 0.2}]
    rect v2 [expr {$cx0 + 0.5}] [expr {-$vss_h + 0.5}] [expr {$cx0 + 6.0}] [expr {$vss_h - 0.5}]
    rect m2 [expr {$x_ring1 - 0.1}] [expr {-$vss_h}] [expr {$cx0 + 6.3}] $vss_h
}

# Port labels on metal, in the order of the schematic
proc port_label {name layer x0 y0 x1 y1 index} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    port make $index
}
port_label D m3 $xd0 0 $xd1 1 1
port_label G m1 $xg0 0 [expr {$xg0 + 1.0}] 0.5 2
port_label VG m3 $xv0 0 [expr {$xv0 + 1.5}] 0.5 3
port_label VSS m3 $x_left -1 [expr {$x_left + 2}] 1 4

# Label mid for the benches
set xs [lindex $mid_straps 0]
box values [snap $xs]um 0um [snap [expr {$xs + 2.0}]]um 1um
label mid c m4

# Write the GDS
select top cell
lassign [box values] bx0 by0 bx1 by1
puts "pa_cascode: [format %.1f [expr {$bx1 - $bx0}]] x [format %.1f [expr {$by1 - $by0}]] um"
file mkdir $out_dir
gds write $out_dir/pa_cascode.gds
puts "pa_cascode: wrote $out_dir/pa_cascode.gds"
quit -noprompt
