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

# Substrate tie strip across a cell
proc tie_strip {y x1 x2} {
    global tie_height
    set y2 [expr {$y + $tie_height}]
    rect psd $x1 $y $x2 $y2
    rect metal1 $x1 $y $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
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
