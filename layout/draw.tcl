# ==============================================================================
# draw.tcl   drawing helpers shared by the Magic layout scripts
# ==============================================================================

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set swap $x1; set x1 $x2; set x2 $swap}
    if {$y1 > $y2} {set swap $y1; set y1 $y2; set y2 $swap}
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# A rectangle given by its distances from the axis on one side
proc side_rect {side layer d1 y1 d2 y2} {
    rect $layer [expr {$side * $d1}] $y1 [expr {$side * $d2}] $y2
}

# Metals low to high over one rectangle, joined by every via between them
proc stack {x1 y1 x2 y2 low high} {
    if {$x1 > $x2} {set swap $x1; set x1 $x2; set x2 $swap}
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        # TopVia1 needs 0.42 um of TopMetal1 around it
        set inset [expr {$level == 5 ? 0.5 : 0.06}]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc side_stack {side d1 y1 d2 y2 low high} {
    stack [expr {$side * $d1}] $y1 [expr {$side * $d2}] $y2 $low $high
}

# Place a kit cell with its lower left corner at distance d from the axis
# (side 0 centres it on the axis) and return its width and height
proc place {device name parameters side d y} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    if {$side == 0} {
        set x [expr {-$width / 2.0}]
    } elseif {$side > 0} {
        set x $d
    } else {
        set x [expr {-($d + $width)}]
    }
    move to [grid $x]um [grid $y]um
    select clear
    return [list $width $height]
}

# Square cap_cmim. Magic's generator clips a side at 30 um, which is no kit
# rule, so its limit is raised to the side asked for.
proc mim_parameters {side} {
    return [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side wmax $side lmax $side]]
}

# Connection points of every bus, so that each bus is drawn over all of them
array set bus_reach {}
proc reach {net x1 x2} {
    global bus_reach
    lappend bus_reach($net) [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]
}

proc side_reach {net side d1 d2} {
    reach $net [expr {$side * $d1}] [expr {$side * $d2}]
}

proc draw_bus {net layer} {
    global bus bus_reach
    lassign $bus($net) y1 y2
    set xs [lsort -real $bus_reach($net)]
    rect $layer [lindex $xs 0] $y1 [lindex $xs end] $y2
    return [list [lindex $xs 0] [lindex $xs end]]
}

proc port_label {net layer x y index} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net FreeSans 0.5um 0 0 0 c $layer
    port make $index
}

# Tie strip across a cell: kind p ties the substrate, kind n an n-well
proc tie_strip {y x1 x2 {kind p}} {
    global tie_height
    set y2 [expr {$y + $tie_height}]
    rect ${kind}sd $x1 $y $x2 $y2
    rect metal1 $x1 $y $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    return [list $y $y2]
}

# Terminal pads of a resistor cell: x range, lower and upper y range
proc resistor_pads {width height} {
    global pad_edge pad_depth pad_inset
    return [list [list $pad_inset [expr {$width - $pad_inset}]] \
        [list $pad_edge $pad_depth] \
        [list [expr {$height - $pad_depth}] [expr {$height - $pad_edge}]]]
}

# Metal4 run from y to the bus of net, with its via at the bus
proc to_bus {side s1 s2 y net} {
    global bus
    lassign $bus($net) b1 b2
    side_rect $side metal4 $s1 [expr {min($y, $b1)}] $s2 [expr {max($y, $b2)}]
    side_rect $side via3 [expr {$s1 + 0.06}] [expr {$b1 + 0.06}] [expr {$s2 - 0.06}] [expr {$b2 - 0.06}]
    side_reach $net $side $s1 $s2
}

# ------------------------------------------------------------------------------
# Transistor units of the generated cells
# ------------------------------------------------------------------------------
# A unit is one generated transistor, given as
# {name side d1 d2 y height width length fingers kind nets}. Every source and
# drain carries a Metal2 strip from the generator, Metal3 bands across the unit
# pick up the even or the odd strips, and Metal4 stubs take each band, or the
# gate, to its Metal3 bus.

proc unit_parameters {width length fingers} {
    return [dict merge [sg13g2::sg13_lv_nmos_defaults] \
        [list w [grid $width] l $length nf $fingers conn_gates 1 viagate 0]]
}

# Height of a generated unit: the finger and a gate bar beyond each end
proc unit_height {width} {
    global diffusion_inset
    return [expr {$width + 2.0 * $diffusion_inset}]
}

# Distances of the source and drain strips of a generated transistor of the
# given width whose edge lies at x
proc strip_positions {x width length fingers} {
    set pitch [expr {$length + 2.0 * [dict get $::sg13g2::ruleset gate_to_diffcont]}]
    set edge [expr {($width - $fingers * $pitch) / 2.0}]
    set positions {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend positions [expr {$x + $edge + $index * $pitch}]
    }
    return $positions
}

# Distances of a unit's source and drain strips from the axis
proc strips {unit} {
    lassign $unit name side d1 d2 y height width length fingers
    return [strip_positions $d1 [expr {$d2 - $d1}] $length $fingers]
}

# Metal3 bands over the diffusion: low, high, or whole
proc band {unit which} {
    lassign $unit name side d1 d2 y height width
    set bottom [expr {$y + ($height - $width) / 2.0 + 0.15}]
    set top [expr {$y + ($height + $width) / 2.0 - 0.15}]
    set middle [expr {($bottom + $top) / 2.0}]
    switch $which {
        low   {return [list $bottom [expr {$middle - 0.15}]]}
        high  {return [list [expr {$middle + 0.15}] $top]}
        whole {return [list $bottom $top]}
    }
}

proc draw_band {unit which parity} {
    lassign $unit name side d1 d2
    lassign [band $unit $which] y1 y2
    side_rect $side metal3 $d1 $y1 $d2 $y2
    set index 0
    foreach d [strips $unit] {
        if {$parity eq "all" || ($parity eq "even") == ($index % 2 == 0)} {
            side_rect $side via2 [expr {$d - 0.1}] [expr {$y1 + 0.06}] [expr {$d + 0.1}] [expr {$y2 - 0.06}]
        }
        incr index
    }
}

# Metal4 stub from a band to the bus of net, between distances s1 and s2
proc band_stub {unit which net s1 s2} {
    global bus
    lassign $unit name side
    lassign [band $unit $which] y1 y2
    lassign $bus($net) b1 b2
    set low [expr {min($y1, $b1)}]
    set high [expr {max($y2, $b2)}]
    side_rect $side metal4 $s1 $low $s2 $high
    side_rect $side via3 [expr {$s1 + 0.06}] [expr {$y1 + 0.06}] [expr {$s2 - 0.06}] [expr {$y2 - 0.06}]
    side_rect $side via3 [expr {$s1 + 0.06}] [expr {$b1 + 0.06}] [expr {$s2 - 0.06}] [expr {$b2 - 0.06}]
    side_reach $net $side $s1 $s2
}

# Gate bar at the top or bottom, lifted to Metal4 and taken to the bus of net
proc gate_stub {unit end net s1 s2} {
    global bus gate_bar_depth
    lassign $unit name side d1 d2 y height
    lassign $bus($net) b1 b2
    if {$end eq "top"} {
        set edge [expr {$y + $height}]
        side_rect $side metal1 $s1 [expr {$edge - $gate_bar_depth}] $s2 [expr {$edge + 0.6}]
        side_stack $side $s1 $edge $s2 [expr {$edge + 0.6}] 1 4
        side_rect $side metal4 $s1 $edge $s2 $b2
    } else {
        set edge $y
        side_rect $side metal1 $s1 [expr {$edge + $gate_bar_depth}] $s2 [expr {$edge - 0.6}]
        side_stack $side $s1 [expr {$edge - 0.6}] $s2 $edge 1 4
        side_rect $side metal4 $s1 $b1 $s2 $edge
    }
    side_rect $side via3 [expr {$s1 + 0.06}] [expr {$b1 + 0.06}] [expr {$s2 - 0.06}] [expr {$b2 - 0.06}]
    side_reach $net $side $s1 $s2
}

# ------------------------------------------------------------------------------
# MIM plate tabs
# ------------------------------------------------------------------------------
# A MIM's top plate (TopMetal1) leaves through a tab beyond the bottom plate
# and drops through TopVia1 to a Metal5 pad.

proc top_plate_tab {x y_edge direction {depth 0}} {
    # direction -1 leaves below the MIM, 1 above it; returns the pad's y range
    global tab_width tab_pad tab_clearance plate_inset
    set half [expr {$tab_width / 2.0}]
    if {$depth == 0} {
        set depth $tab_clearance
    }
    if {$direction < 0} {
        set pad [list [expr {$y_edge - $depth - $tab_pad}] [expr {$y_edge - $depth}]]
        rect metal6 [expr {$x - $half}] [lindex $pad 0] [expr {$x + $half}] [expr {$y_edge + $plate_inset + 1.0}]
    } else {
        set pad [list [expr {$y_edge + $depth}] [expr {$y_edge + $depth + $tab_pad}]]
        rect metal6 [expr {$x - $half}] [expr {$y_edge - $plate_inset - 1.0}] [expr {$x + $half}] [lindex $pad 1]
    }
    stack [expr {$x - $half}] [lindex $pad 0] [expr {$x + $half}] [lindex $pad 1] 4 6
    return $pad
}

# bottom plate extended by a Metal5 tab with a via down to Metal4
proc bottom_plate_tab {x y_edge direction} {
    global tab_width tab_pad
    set half [expr {$tab_width / 2.0}]
    if {$direction < 0} {
        set pad [list [expr {$y_edge - $tab_pad}] $y_edge]
    } else {
        set pad [list $y_edge [expr {$y_edge + $tab_pad}]]
    }
    rect metal5 [expr {$x - $half}] [lindex $pad 0] [expr {$x + $half}] [lindex $pad 1]
    set inner [expr {$direction < 0 ? [lindex $pad 0] : [lindex $pad 1] - 1.4}]
    stack [expr {$x - $half}] $inner [expr {$x + $half}] [expr {$inner + 1.4}] 4 5
    return [list $inner [expr {$inner + 1.4}]]
}
