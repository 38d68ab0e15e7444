# Via stacks and tie columns

# Stack vias from a terminal's own metal up to Metal4
proc stack {x y from} {
    set levels {m1 v1 m2 v2 m3 v3 m4}
    if {$from eq "m5"} {
        rect v4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect m4 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
        return
    }
    foreach layer [lrange $levels [lsearch $levels $from] end] {
        if {[string match v* $layer]} {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        } else {
            rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

# Free column for a tie, tie_clearance from every jumper, or, given the span y0 to y1 of the
# tie's own jumper, from every jumper that runs beside that span
proc free_x {near {y0 {}} {y1 {}}} {
    global jumpers tie_clearance
    set spanned [expr {$y0 ne ""}]
    if {$spanned} {
        set ya [expr {min($y0, $y1) - 0.3}]
        set yb [expr {max($y0, $y1) + 0.3}]
    }
    set x $near
    while 1 {
        set clear 1
        foreach other $jumpers {
            lassign $other ox oy0 oy1
            if {abs($ox - $x) < $tie_clearance && (!$spanned || ($oy0 < $yb && $ya < $oy1))} {
                set clear 0
                break
            }
        }
        if {$clear} {return $x}
        set x [expr {$x + 0.5}]
    }
}
