# ==============================================================================
# qvco_buffer.tcl   Magic layout of the CML output buffer
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (um), as in build/netlist/qvco_buffer.spice
# ------------------------------------------------------------------------------

set pair_width         30.0
set pair_length        0.13
set pair_fingers       6
# two halves of 20 fingers, which LVS merges into the one 320u ng=40 device
set tail_width         320.0
set tail_length        1.0
set tail_fingers       40
set tail_units         2
set coupling_cap_side  10.0
set bias_width         0.5
set bias_length        11.0
set load_width         4.0
set load_length        4.8

# ------------------------------------------------------------------------------
# Straps (um)
# ------------------------------------------------------------------------------
# The tail straps carry 2 mA and each output strap 1 mA, within the 2 mA/um of
# Metal2 to Metal5 at 105 C.

set wide_strap         2.0
set narrow_strap       1.0
set strap_space        1.0
set unit_space         0.6
set stub_margin        0.2
set stub_space         0.4
set gate_stub          0.6
set tie_height         0.6
set spine_width        2.0
set tab_width          3.0
set tab_pad            2.2
set tab_clearance      1.0
set pair_d             1.0
set device_space       1.5

# Kit geometry of the generated cells: a transistor's diffusion and gate bars
# and a resistor's terminal pads, measured from the cell's edges
set diffusion_inset    0.37
set gate_bar_depth     0.23
set pad_edge           0.005
set pad_depth          0.375
set pad_inset          0.07
set plate_inset        0.8
set pad_extension      0.1

set output_dir         build/layout/mag_qvco_buffer

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Transistor units
# ------------------------------------------------------------------------------
# Every source and drain carries a Metal2 strip from the generator. Metal3
# bands across the unit pick up the even or the odd strips, and Metal4 stubs
# take each band, or the gate, straight to its Metal3 bus.

# Place one unit at distance d and height y; returns
# {name side d1 d2 y height width length fingers kind nets}
proc place_unit {name side d y width length fingers kind nets} {
    lassign [place sg13_lv_nmos $name [unit_parameters $width $length $fingers] $side $d $y] \
        cell_width cell_height
    if {abs($cell_height - [unit_height $width]) > 0.01} {
        error "$name is $cell_height um high, the floorplan expects [unit_height $width] um"
    }
    return [list $name $side $d [expr {$d + $cell_width}] $y $cell_height \
        $width $length $fingers $kind $nets]
}

# Pair units take the tail from below and reach the output and gate buses
# above; tail units reach the tail bus above and vss and vbuf below. The
# drain is the odd strips, one fewer than the sources.
proc strap_unit {unit} {
    global stub_margin stub_space gate_stub
    lassign $unit name side d1 d2 y height width length fingers kind nets
    lassign $nets source drain gate
    set inner [expr {$d1 + $stub_margin}]
    set outer [expr {$d2 - $stub_margin}]
    set gate_inner [expr {$outer - $gate_stub}]
    set open [expr {$gate_inner - $stub_space}]
    draw_band $unit low even
    draw_band $unit high odd
    if {$kind eq "pair"} {
        band_stub $unit low $source $inner $outer
        band_stub $unit high $drain $inner $open
        gate_stub $unit top $gate $gate_inner $outer
    } else {
        band_stub $unit high $drain $inner $outer
        band_stub $unit low $source $inner $open
        gate_stub $unit bottom $gate $gate_inner $outer
    }
}

# ------------------------------------------------------------------------------
# Resistor and MIM terminals
# ------------------------------------------------------------------------------

# Metal2 pad of a resistor lifted to Metal4 in the distance range s1 to s2
proc pad_stack {side s1 s2 y1 y2} {
    side_rect $side metal2 $s1 $y1 $s2 $y2
    side_rect $side metal3 $s1 $y1 $s2 $y2
    side_rect $side via2 [expr {$s1 + 0.06}] [expr {$y1 + 0.06}] [expr {$s2 - 0.06}] [expr {$y2 - 0.06}]
    side_rect $side metal4 $s1 $y1 $s2 $y2
    side_rect $side via3 [expr {$s1 + 0.06}] [expr {$y1 + 0.06}] [expr {$s2 - 0.06}] [expr {$y2 - 0.06}]
}

# Resistor pad at height y0 plus the range pad, lifted and taken to a bus
proc pad_to_bus {side s1 s2 y0 pad net {low 0} {high 0}} {
    lassign $pad p1 p2
    set y1 [expr {$y0 + $p1 - $low}]
    set y2 [expr {$y0 + $p2 + $high}]
    pad_stack $side $s1 $s2 $y1 $y2
    to_bus $side $s1 $s2 $y1 $net
}

# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------

drc off
file mkdir $output_dir
load qvco_buffer -force
set sides {-1 1}
# input, gate and output of each half: M1 drives outn from inp, M2 outp from inn
array set half {-1 {inp gp outn 1} 1 {inn gn outp 2}}

set pair_finger [expr {$pair_width / $pair_fingers}]
set tail_finger [expr {$tail_width / $tail_fingers}]
set tail_nf     [expr {$tail_fingers / $tail_units}]
if {$tail_fingers % $tail_units != 0} {
    error "$tail_fingers fingers do not split into $tail_units units"
}

# ------------------------------------------------------------------------------
# Tail: bias buses, the two tail halves, tie strip, tail bus
# ------------------------------------------------------------------------------

set y 0.0
foreach {net width} [list vbuf $narrow_strap vss $wide_strap] {
    set bus($net) [list $y [expr {$y + $width}]]
    set y [expr {$y + $width + $strap_space}]
}
set y_tail $y

set tail_d [expr {$unit_space / 2.0}]
foreach side $sides {
    set tail_unit($side) [place_unit M3_$side $side $tail_d $y_tail $tail_finger $tail_length $tail_nf \
        tail {vss tail vbuf}]
}
set tail_row_end [lindex $tail_unit(1) 3]
set tail_top [expr {$y_tail + [unit_height $tail_finger]}]
set tie_y [expr {$tail_top + 1.0}]
set y [expr {$tie_y + $tie_height + $strap_space}]
set bus(tail) [list $y [expr {$y + $wide_strap}]]

# ------------------------------------------------------------------------------
# Pair, output and gate buses
# ------------------------------------------------------------------------------

set y_pair [expr {[lindex $bus(tail) 1] + $strap_space}]
foreach side $sides {
    lassign $half($side) input gate output index
    set pair_unit($side) [place_unit M$index $side $pair_d $y_pair $pair_finger $pair_length $pair_fingers \
        pair [list tail $output $gate]]
}
set pair_top [expr {$y_pair + [unit_height $pair_finger]}]
set y [expr {$pair_top + 1.5}]
foreach side $sides {
    lassign $half($side) input gate output
    set bus($output) [list $y [expr {$y + $narrow_strap}]]
    set bus($gate) [list [expr {$y + $narrow_strap + $strap_space}] [expr {$y + 2.0 * $narrow_strap + $strap_space}]]
}
set gate_top [expr {$y + 2.0 * $narrow_strap + $strap_space}]

# ------------------------------------------------------------------------------
# Loads, bias resistors and input MIMs, outward from the axis
# ------------------------------------------------------------------------------
# The MIM's bottom-plate tab reaches down to the gate bus, so the row stands
# a tab and a space above it.

set y_devices [expr {$gate_top + $tab_pad + $strap_space}]
set load_parameters [dict merge [sg13g2::rppd_defaults] [list w $load_width l $load_length bar 0 guard 0]]
set bias_parameters [dict merge [sg13g2::rhigh_defaults] [list w $bias_width l $bias_length bar 0 guard 0]]
set cap_parameters [mim_parameters $coupling_cap_side]
set d $pair_d
foreach {device role parameters names} [list rppd load $load_parameters {R3 R4} \
        rhigh bias $bias_parameters {R1 R2} cap_cmim cap $cap_parameters {C1 C2}] {
    set ${role}_d $d
    foreach side $sides name $names {
        lassign [place $device $name $parameters $side $d $y_devices] ${role}_cell ${role}_height
    }
    set d [expr {$d + [set ${role}_cell] + $device_space}]
}
set cap_centre [expr {$cap_d + $cap_cell / 2.0}]
set cap_top [expr {$y_devices + $cap_cell}]

set y [expr {$y_devices + max($load_height, $bias_height) + 1.5}]
foreach {net width} [list vcmb $narrow_strap vdd $wide_strap] {
    set bus($net) [list $y [expr {$y + $width}]]
    set y [expr {$y + $width + $strap_space}]
}

# ------------------------------------------------------------------------------
# Edges: vss spines and the tie strip
# ------------------------------------------------------------------------------

set spine_inner [expr {max($tail_row_end, $cap_d + $cap_cell) + 1.0}]
set spine_outer [expr {$spine_inner + $spine_width}]
set tie [tie_strip $tie_y [expr {-$spine_outer}] $spine_outer]
foreach side $sides {
    lassign $bus(vss) b1 b2
    side_rect $side metal4 $spine_inner $b1 $spine_outer [lindex $tie 1]
    side_stack $side $spine_inner [lindex $tie 0] $spine_outer [lindex $tie 1] 1 4
    side_rect $side via3 [expr {$spine_inner + 0.06}] [expr {$b1 + 0.06}] \
        [expr {$spine_outer - 0.06}] [expr {$b2 - 0.06}]
    side_reach vss $side $spine_inner $spine_outer
}

# ------------------------------------------------------------------------------
# Unit straps
# ------------------------------------------------------------------------------

foreach side $sides {
    strap_unit $tail_unit($side)
    strap_unit $pair_unit($side)
}

# ------------------------------------------------------------------------------
# Device terminals
# ------------------------------------------------------------------------------
# The load's lower pad drops to the output bus beside the pair's gate stub,
# which climbs under the load to the gate bus.

set gate_inner [expr {[lindex $pair_unit(1) 3] - $stub_margin - $gate_stub}]
lassign [resistor_pads $load_width $load_height] load_x load_low load_high
lassign [resistor_pads $bias_width $bias_height] bias_x bias_low bias_high
foreach side $sides {
    lassign $half($side) input gate output

    set s1 [expr {$load_d + [lindex $load_x 0]}]
    pad_to_bus $side $s1 [expr {$gate_inner - $stub_space}] $y_devices $load_low $output
    pad_to_bus $side $s1 [expr {$load_d + [lindex $load_x 1]}] $y_devices $load_high vdd

    # the rhigh pads are 0.13 um2, so the stack runs on past the cell's end
    # to the 0.144 um2 least area of Metal2 and Metal3
    set s1 [expr {$bias_d + [lindex $bias_x 0]}]
    set s2 [expr {$bias_d + [lindex $bias_x 1]}]
    pad_to_bus $side $s1 $s2 $y_devices $bias_low $gate $pad_extension 0
    pad_to_bus $side $s1 $s2 $y_devices $bias_high vcmb 0 $pad_extension

    set x [expr {$side * $cap_centre}]
    set half_tab [expr {$tab_width / 2.0}]
    lassign [bottom_plate_tab $x $y_devices -1] y1 y2
    to_bus $side [expr {$cap_centre - $half_tab}] [expr {$cap_centre + $half_tab}] $y1 $gate
    set input_pad($side) [top_plate_tab $x $cap_top 1]
}

# ------------------------------------------------------------------------------
# Buses and ports
# ------------------------------------------------------------------------------

foreach net [array names bus_reach] {
    draw_bus $net metal3
}

proc bus_middle {net} {
    global bus
    lassign $bus($net) y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

set index 0
foreach side $sides {
    lassign $half($side) input
    lassign $input_pad($side) y1 y2
    port_label $input metal5 [expr {$side * $cap_centre}] [expr {($y1 + $y2) / 2.0}] [incr index]
}
foreach side {1 -1} {
    lassign $half($side) input gate output
    set xs [lsort -real $bus_reach($output)]
    port_label $output metal3 [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] [bus_middle $output] [incr index]
}
port_label vcmb metal3 0 [bus_middle vcmb] [incr index]
port_label vbuf metal3 0 [bus_middle vbuf] [incr index]
port_label vdd metal3 0 [bus_middle vdd] [incr index]
port_label vss metal3 0 [bus_middle vss] [incr index]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "qvco_buffer: [box values] um"
cd $output_dir
writeall force
gds write ../qvco_buffer.magic.gds
quit -noprompt
