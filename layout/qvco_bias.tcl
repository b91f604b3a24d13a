# ==============================================================================
# qvco_bias.tcl   Magic layout of the VCO bias block
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (um), as in build/netlist/qvco_bias.spice
# ------------------------------------------------------------------------------

set mirror_finger      20.0
set mirror_length      4.0
set mirror_fingers     8
set filter_finger      20.0
set filter_length      10.0
set filter_fingers     32
set mim_side           26.0
set resistor_width     1.0

# rppd lengths, every one 1 um wide
array set resistor {
    R4 12.0
    R1 54.0
    R6 100.0
    R3 100.0
}

# Single-finger devices of the small row, left to right: name, kind, width,
# length, then the nets of the left strip (down), the right strip (up or
# down) and the gate (up)
set island_devices {
    {M5  pmos 1.0 0.13 vdd_band        enb         up   en}
    {M13 pmos 4.0 0.13 ba_band         vbuf        up   enb}
}
set row_devices {
    {M6  nmos 0.5 0.13 vss             enb         up   en}
    {M16 nmos 2.0 0.13 vss             vbuf        up   enb}
    {M14 nmos 1.5 0.13 bt              vbuf        up   vcmb}
    {M15 nmos 8.0 1.0  vss             bt          down vbuf}
    {M1  nmos 2.0 0.5  diode_source    vtail       up   vtail}
    {M27 nmos 6.0 0.13 vss             diode_source down vdd}
    {M2  nmos 2.0 0.5  m2_source       pa_band     down vtail}
    {M28 nmos 6.0 0.13 vss             m2_source   down vdd}
    {M4  nmos 0.4 0.5  m4_source       vcmb        up   vtail}
    {M30 nmos 1.2 0.13 vss             m4_source   down vdd}
}

# ------------------------------------------------------------------------------
# Arrangement
# ------------------------------------------------------------------------------
# M7 (A, drain pa) and M12 (B, drain ba) share one diffusion: each drain strip
# serves two fingers, so the eight drains run ABBAABBA between sources, with a
# two-finger dummy at each end.

set mirror_pattern     {A B B A A B B A}
set dummy_fingers      2
# two rows of 16 fingers, about as high as R3 and R6
set filter_units       2

# ------------------------------------------------------------------------------
# Straps (um)
# ------------------------------------------------------------------------------

set bus_width          0.8
set bus_space          0.8
# a Via2 or Via3 cut with 0.06 um of metal each side
set stack_width        0.32
set tie_height         0.6
set unit_space         0.6
set row_space          1.5
set resistor_space     1.4
set cap_space          2.0
set tab_width          3.0
set tab_pad            2.2
set tab_clearance      1.0
set plate_inset        0.8
set spine_width        2.0

# Kit geometry of the generated cells: a transistor's diffusion and gate bars
# and a rppd's terminal pads, measured from the cell's edges
set diffusion_inset    0.37
set gate_bar_depth     0.23
set pad_edge           0.005
set pad_depth          0.375
set pad_inset          0.07

set output_dir         build/layout/mag_qvco_bias

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc mos_parameters {kind width length fingers} {
    return [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w [grid $width] l $length nf $fingers conn_gates 1 viagate 0]]
}

# Substrate or well tie: diffusion, contacts and Metal1
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Metal4 from y to the target range of net, with Via3 in the target. Channel
# buses are drawn later over every reach.
proc drop {net x1 x2 y} {
    global bus
    lassign $bus($net) b1 b2
    rect metal4 $x1 [expr {min($y, $b1)}] $x2 [expr {max($y, $b2)}]
    rect via3 [expr {$x1 + 0.06}] [expr {$b1 + 0.06}] [expr {$x2 - 0.06}] [expr {$b2 - 0.06}]
    if {![string match *_band $net] && $net ne "vss"} {
        reach $net $x1 $x2
    }
}

# Metal2 pad of a resistor lifted to Metal4
proc pad_stack {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# Single-finger device: the left strip leaves downward on Metal2 and climbs to
# Metal4 below the cell; the right strip jogs beyond the cell's right edge
# before it climbs, so that its stub clears the gate stub.
proc wire_small {device} {
    global stack_width gate_bar_depth
    lassign $device name kind width length x y cell_width height left right direction gate
    lassign [strip_positions $x $cell_width $length 1] left_x right_x
    set half [expr {$stack_width / 2.0}]
    set top [expr {$y + $height}]

    rect metal2 [expr {$left_x - 0.1}] [expr {$y - 1.1}] [expr {$left_x + 0.1}] [expr {$y + 0.5}]
    stack [expr {$left_x - $half}] [expr {$y - 1.1}] [expr {$left_x + $half}] [expr {$y - 0.6}] 2 4
    drop $left [expr {$left_x - $half}] [expr {$left_x + $half}] [expr {$y - 0.6}]

    # the jog's stack is wider than the stub for the Metal3 minimum area
    set jog1 [expr {$x + $cell_width + 0.3}]
    set jog2 [expr {$jog1 + $stack_width}]
    set jog3 [expr {$jog1 + 0.45}]
    if {$direction eq "up"} {
        rect metal2 [expr {$right_x - 0.1}] [expr {$top - 0.5}] [expr {$right_x + 0.1}] [expr {$top + 0.41}]
        rect metal2 [expr {$right_x - 0.1}] [expr {$top + 0.05}] $jog3 [expr {$top + 0.41}]
        stack $jog1 [expr {$top + 0.05}] $jog3 [expr {$top + 0.41}] 2 4
        drop $right $jog1 $jog2 [expr {$top + 0.05}]
    } else {
        rect metal2 [expr {$right_x - 0.1}] [expr {$y - 0.41}] [expr {$right_x + 0.1}] [expr {$y + 0.5}]
        rect metal2 [expr {$right_x - 0.1}] [expr {$y - 0.41}] $jog3 [expr {$y - 0.05}]
        stack $jog1 [expr {$y - 0.41}] $jog3 [expr {$y - 0.05}] 2 4
        drop $right $jog1 $jog2 [expr {$y - 0.05}]
    }

    # a strip of a finger under 0.45 um is under the Metal1 minimum area, so
    # it is widened outward
    if {$width < 0.45} {
        set middle [expr {$y + $height / 2.0}]
        set half_strip [expr {($width - 0.14) / 2.0}]
        rect metal1 [expr {$left_x - 0.25}] [expr {$middle - $half_strip}] [expr {$left_x + 0.15}] [expr {$middle + $half_strip}]
        rect metal1 [expr {$right_x - 0.15}] [expr {$middle - $half_strip}] [expr {$right_x + 0.25}] [expr {$middle + $half_strip}]
    }

    set gate1 [expr {$left_x - 0.1}]
    set gate2 [expr {$gate1 + $stack_width}]
    rect metal1 $gate1 [expr {$top - $gate_bar_depth}] $gate2 [expr {$top + 1.3}]
    # the lower gate bar alone is under the Metal1 minimum area
    rect metal1 $gate1 [expr {$y - 0.2}] $gate2 [expr {$y + $gate_bar_depth}]
    stack $gate1 [expr {$top + 0.8}] $gate2 [expr {$top + 1.3}] 1 4
    drop $gate $gate1 $gate2 [expr {$top + 0.8}]
}

# Place a row of single-finger devices from x; returns the records and the end
proc place_small {entries x y} {
    global row_space stack_width
    set records {}
    foreach entry $entries {
        lassign $entry name kind width length left right direction gate
        lassign [place sg13_lv_$kind $name [mos_parameters $kind $width $length 1] 1 $x $y] cell_width height
        lappend records [list $name $kind $width $length $x $y $cell_width $height $left $right $direction $gate]
        set x [expr {$x + $cell_width + 0.75 + $row_space}]
    }
    return [list $records [expr {$x - $row_space}]]
}

# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------

drc off
file mkdir $output_dir
load qvco_bias -force

# ------------------------------------------------------------------------------
# MOS filter capacitor M21: two rows between substrate ties
# ------------------------------------------------------------------------------
# Every source and drain strip drops on Metal2 to the tie below its row, and
# the upper gate bar is widened into a Metal1 and Metal2 vvar strap.

set main_x      15.5
set tie_x1      14.5
set filter_nf   [expr {$filter_fingers / $filter_units}]
set filter_parameters [mos_parameters nmos $filter_finger $filter_length $filter_nf]
set y 0.0
set ties {}
set vvar_straps {}
for {set unit 0} {$unit < $filter_units} {incr unit} {
    lappend ties [list $y [expr {$y + $tie_height}]]
    set y_unit [expr {$y + 2.0 * $tie_height}]
    lassign [place sg13_lv_nmos M21_$unit $filter_parameters 1 $main_x $y_unit] filter_width filter_height
    foreach strip [strip_positions $main_x $filter_width $filter_length $filter_nf] {
        rect metal2 [expr {$strip - 0.1}] [expr {$y + 0.05}] [expr {$strip + 0.1}] [expr {$y_unit + 1.0}]
        stack [expr {$strip - 0.16}] [expr {$y + 0.05}] [expr {$strip + 0.16}] [expr {$y + $tie_height - 0.05}] 1 2
    }
    set top [expr {$y_unit + $filter_height}]
    rect metal1 $main_x [expr {$top - $gate_bar_depth}] [expr {$main_x + $filter_width}] [expr {$top + 0.6}]
    lappend vvar_straps [list $top [expr {$top + 0.6}]]
    set y [expr {$top + 1.2}]
}
lappend ties [list $y [expr {$y + $tie_height}]]
set filter_end [expr {$main_x + $filter_width}]
set spine_x1 [expr {$filter_end + 1.2}]
set spine_x2 [expr {$spine_x1 + $spine_width}]
foreach range $ties {
    lassign $range t1 t2
    tie psd psc $tie_x1 $t1 $spine_x2 $t2
}
set filter_top [lindex [lindex $ties end] 1]

# ------------------------------------------------------------------------------
# MIMs C2 (voff) and C1 (vcmb) above the filter, left of the mirror
# ------------------------------------------------------------------------------

set y_mim [expr {$filter_top + 1.1}]
set mim_parameters [mim_parameters $mim_side]
set mim_x(C2) [expr {$main_x + 1.5}]
lassign [place cap_cmim C2 $mim_parameters 1 $mim_x(C2) $y_mim] mim_cell
set mim_x(C1) [expr {$mim_x(C2) + $mim_cell + $cap_space}]
place cap_cmim C1 $mim_parameters 1 $mim_x(C1) $y_mim
set mim_top [expr {$y_mim + $mim_cell}]

# ------------------------------------------------------------------------------
# PMOS mirror M7 and M12 in one well
# ------------------------------------------------------------------------------

set well_y1 [expr {$filter_top + 0.6}]
set well_tie [list [expr {$well_y1 + 0.4}] [expr {$well_y1 + 0.4 + $tie_height}]]
set y_mirror [expr {[lindex $well_tie 1] + 0.6}]
set mirror_x [expr {$mim_x(C1) + $mim_cell + $cap_space + 0.6}]
set dummy_parameters [mos_parameters pmos $mirror_finger $mirror_length $dummy_fingers]
set mirror_nf [expr {2 * $mirror_fingers}]
set mirror_parameters [mos_parameters pmos $mirror_finger $mirror_length $mirror_nf]

lassign [place sg13_lv_pmos Dmirror_left $dummy_parameters 1 $mirror_x $y_mirror] dummy_width mirror_height
set unit_x1 [expr {$mirror_x + $dummy_width + $unit_space}]
lassign [place sg13_lv_pmos Mmirror $mirror_parameters 1 $unit_x1 $y_mirror] unit_width
set unit_x2 [expr {$unit_x1 + $unit_width}]
set dummy_x2 [expr {$unit_x2 + $unit_space}]
place sg13_lv_pmos Dmirror_right $dummy_parameters 1 $dummy_x2 $y_mirror
set mirror_end [expr {$dummy_x2 + $dummy_width}]
set mirror_top [expr {$y_mirror + $mirror_height}]

# dummies: every terminal on Metal1, down to the well tie
foreach x [list $mirror_x $dummy_x2] {
    rect metal1 $x [lindex $well_tie 0] [expr {$x + $dummy_width}] $mirror_top
}

# vdd link at the right end: well tie, source band and the vdd bus
set link_x1 [expr {$mirror_end + 1.0}]
set link_x2 [expr {$link_x1 + $bus_width}]
set well_x1 [expr {$mirror_x - 0.8}]
set well_x2 [expr {$link_x2 + 0.6}]

# Ties below and above the mirror: one alone leaves the far end of a 20 um
# finger beyond the 20 um of LU.a.
set upper_well_tie [list [expr {$mirror_top + 1.0}] [expr {$mirror_top + 1.0 + $tie_height}]]
set well_y2 [expr {[lindex $upper_well_tie 1] + 0.4}]
rect nwell $well_x1 $well_y1 $well_x2 $well_y2
foreach range [list $well_tie $upper_well_tie] {
    tie nsd nsc [expr {$mirror_x - 0.4}] [lindex $range 0] [expr {$link_x2 + 0.2}] [lindex $range 1]
    stack $link_x1 [lindex $range 0] $link_x2 [lindex $range 1] 1 4
}

# source, A drain and B drain bands over the diffusion
set diffusion1 [expr {$y_mirror + $diffusion_inset}]
set band_height [expr {($mirror_finger - 2.0 * 1.0) / 3.0}]
set bus(vdd_band) [list [expr {$diffusion1 + 0.15}] [expr {$diffusion1 + 0.15 + $band_height}]]
set bus(pa_band)  [list [expr {$diffusion1 + 1.0 + $band_height}] [expr {$diffusion1 + 1.0 + 2.0 * $band_height}]]
set bus(ba_band)  [list [expr {$diffusion1 + 2.0 + 2.0 * $band_height}] [expr {$diffusion1 + $mirror_finger - 0.15}]]
rect metal3 $unit_x1 [lindex $bus(vdd_band) 0] $link_x2 [lindex $bus(vdd_band) 1]
rect metal3 $unit_x1 [lindex $bus(pa_band) 0] $unit_x2 [lindex $bus(pa_band) 1]
rect metal3 $unit_x1 [lindex $bus(ba_band) 0] $unit_x2 [lindex $bus(ba_band) 1]
set index 0
foreach strip [strip_positions $unit_x1 $unit_width $mirror_length $mirror_nf] {
    if {$index % 2 == 0} {
        set band vdd_band
    } else {
        set band [expr {[lindex $mirror_pattern [expr {$index / 2}]] eq "A" ? "pa_band" : "ba_band"}]
    }
    lassign $bus($band) b1 b2
    rect via2 [expr {$strip - 0.1}] [expr {$b1 + 0.06}] [expr {$strip + 0.1}] [expr {$b2 - 0.06}]
    incr index
}
lassign $bus(vdd_band) b1 b2
rect via3 [expr {$link_x1 + 0.06}] [expr {$b1 + 0.06}] [expr {$link_x2 - 0.06}] [expr {$b2 - 0.06}]

# gate bar to the A drain band, at three points on the right of the unit
foreach offset {0.55 0.7 0.85} {
    set x1 [grid [expr {$unit_x1 + $offset * $unit_width}]]
    set x2 [expr {$x1 + 0.6}]
    rect metal1 $x1 [expr {$mirror_top - $gate_bar_depth}] $x2 [expr {$mirror_top + 0.6}]
    stack $x1 $mirror_top $x2 [expr {$mirror_top + 0.6}] 1 4
    drop pa_band $x1 $x2 $mirror_top
}

# ------------------------------------------------------------------------------
# Small row: enable inverter, buffer bias, sinks and their switches
# ------------------------------------------------------------------------------

set tie3 [list [expr {$well_y2 + 1.0}] [expr {$well_y2 + 1.0 + $tie_height}]]
set bus(vss) $tie3
set bus_local [list [expr {[lindex $tie3 1] + $bus_space}] [expr {[lindex $tie3 1] + $bus_space + $bus_width}]]
foreach net {bt diode_source m2_source m4_source} {
    set bus($net) $bus_local
}
set y_row [expr {[lindex $bus_local 1] + 1.6}]
set row_x [expr {$unit_x1 + 0.5}]

# PMOS island with its own well tie on the left
set island_tie_x [expr {$row_x + 0.4}]
lassign [place_small $island_devices [expr {$island_tie_x + $tie_height + 1.0}] $y_row] island_records island_end
set island_height 0.0
foreach record $island_records {
    set island_height [expr {max($island_height, [lindex $record 7])}]
}
rect nwell $row_x [expr {$y_row - 0.3}] [expr {$island_end + 0.3}] [expr {$y_row + $island_height + 0.3}]
set island_tie [list $island_tie_x [expr {$y_row + 0.1}] [expr {$island_tie_x + $tie_height}] [expr {$y_row + 3.0}]]
tie nsd nsc {*}$island_tie

lassign [place_small $row_devices [expr {$island_end + 2.5}] $y_row] row_records row_end
set row_top 0.0
foreach record [concat $island_records $row_records] {
    set row_top [expr {max($row_top, $y_row + [lindex $record 7])}]
}
tie psd psc [expr {$row_x - 0.5}] [lindex $tie3 0] $spine_x2 [lindex $tie3 1]
stack [expr {$row_x - 0.5}] [lindex $tie3 0] $spine_x2 [lindex $tie3 1] 1 3

# ------------------------------------------------------------------------------
# Top channel buses and the resistors on the left
# ------------------------------------------------------------------------------

set y [expr {$row_top + 1.3 + $bus_space}]
foreach net {vtail vdd vcmb en enb vbuf} {
    set bus($net) [list $y [expr {$y + $bus_width}]]
    set y [expr {$y + $bus_width + $bus_space}]
}


# ibias lies where R4's upper pad falls when its lower pad is on vtail
set ibias_centre [expr {([lindex $bus(vtail) 0] + [lindex $bus(vtail) 1]) / 2.0 \
    + $resistor(R4) + 0.86 - $pad_edge - $pad_depth}]
if {$ibias_centre - $bus_width / 2.0 < $y} {
    error "the ibias bus falls among the other channel buses"
}
set bus(ibias) [list [expr {$ibias_centre - $bus_width / 2.0}] [expr {$ibias_centre + $bus_width / 2.0}]]

# Each resistor lies with one pad on its own bus: R4 spans vtail to ibias,
# R1 has its upper pad on vdd, and R3 and R6 end on ibias.
set pad_centre [expr {($pad_edge + $pad_depth) / 2.0}]
proc bus_centre {net} {
    global bus
    return [expr {([lindex $bus($net) 0] + [lindex $bus($net) 1]) / 2.0}]
}
set x 0.0
foreach name {R4 R1 R6 R3} upper {ibias vdd ibias ibias} {
    set height [expr {$resistor($name) + 0.86}]
    set y_resistor [expr {[bus_centre $upper] + $pad_centre - $height}]
    if {$name eq "R4"} {
        set y_resistor [expr {[bus_centre vtail] - $pad_centre}]
    }
    set parameters [dict merge [sg13g2::rppd_defaults] [list w $resistor_width l $resistor($name) bar 0 guard 0]]
    lassign [place rppd $name $parameters 1 $x $y_resistor] cell_width cell_height
    if {abs($cell_height - $height) > 0.01} {
        error "$name is $cell_height um high, the floorplan expects $height um"
    }
    set pad_x1($name) [expr {$x + $pad_inset}]
    set pad_x2($name) [expr {$x + $cell_width - $pad_inset}]
    set low_pad($name) [list [expr {$y_resistor + $pad_edge}] [expr {$y_resistor + $pad_depth}]]
    set high_pad($name) [list [expr {$y_resistor + $height - $pad_depth}] [expr {$y_resistor + $height - $pad_edge}]]
    set x [expr {$x + $cell_width + $resistor_space}]
}
# upper pads on their buses, R4's lower pad on vtail
foreach name {R4 R1 R6 R3} net {ibias vdd ibias ibias} {
    pad_stack $pad_x1($name) [lindex $high_pad($name) 0] $pad_x2($name) [lindex $high_pad($name) 1]
    reach $net $pad_x1($name) $pad_x2($name)
}
pad_stack $pad_x1(R4) [lindex $low_pad(R4) 0] $pad_x2(R4) [lindex $low_pad(R4) 1]
reach vtail $pad_x1(R4) $pad_x2(R4)

# ------------------------------------------------------------------------------
# Lane between the resistors and the main area
# ------------------------------------------------------------------------------
# vcmb and vvar climb on Metal4, voff on Metal5.

set lane_x [expr {$x + 0.2}]
set vcmb_x1 $lane_x
set vcmb_x2 [expr {$vcmb_x1 + 0.36}]
set voff_x1 [expr {$vcmb_x2 + 1.0}]
set voff_x2 [expr {$voff_x1 + 0.4}]
set vvar_x1 [expr {$voff_x2 + 1.0}]
set vvar_x2 [expr {$vvar_x1 + 0.36}]
if {$vvar_x2 + 1.0 > $tie_x1} {
    error "the lane overruns the filter ties"
}

# R1's lower pad to the vcmb riser
lassign $low_pad(R1) p1 p2
rect metal3 $pad_x1(R1) $p1 $vcmb_x2 $p2
rect via2 [expr {$pad_x1(R1) + 0.06}] [expr {$p1 + 0.06}] [expr {$pad_x2(R1) - 0.06}] [expr {$p2 - 0.06}]
rect via3 [expr {$vcmb_x1 + 0.06}] [expr {$p1 + 0.06}] [expr {$vcmb_x2 - 0.06}] [expr {$p2 - 0.06}]
drop vcmb $vcmb_x1 $vcmb_x2 $p1

# R3's lower pad to the vvar riser, which meets both filter straps
lassign $low_pad(R3) p1 p2
rect metal3 $pad_x1(R3) $p1 $vvar_x2 $p2
rect via2 [expr {$pad_x1(R3) + 0.06}] [expr {$p1 + 0.06}] [expr {$pad_x2(R3) - 0.06}] [expr {$p2 - 0.06}]
rect via3 [expr {$vvar_x1 + 0.06}] [expr {$p1 + 0.06}] [expr {$vvar_x2 - 0.06}] [expr {$p2 - 0.06}]
set vvar_top [lindex [lindex $vvar_straps end] 1]
rect metal4 $vvar_x1 $p1 $vvar_x2 $vvar_top
foreach strap $vvar_straps {
    lassign $strap s1 s2
    stack $vvar_x1 $s1 $filter_end $s2 1 2
    stack $vvar_x1 $s1 $vvar_x2 $s2 2 4
}
set vvar_label [list [expr {($vvar_x1 + $vvar_x2) / 2.0}] [expr {($p1 + $p2) / 2.0 + 5.0}]]

# R6's lower pad to the voff riser and on to C2's top plate
lassign $low_pad(R6) p1 p2
pad_stack $pad_x1(R6) $p1 $pad_x2(R6) $p2
rect via4 [expr {$pad_x1(R6) + 0.06}] [expr {$p1 + 0.06}] [expr {$pad_x2(R6) - 0.06}] [expr {$p2 - 0.06}]
rect metal5 $pad_x1(R6) $p1 $voff_x2 $p2

# ------------------------------------------------------------------------------
# MIM plates
# ------------------------------------------------------------------------------
# The top plate (TopMetal1) leaves upward through a tab beyond the bottom
# plate and drops through TopVia1 to a Metal5 pad. The bottom plate reaches
# the tie below on a Metal5 tab.

set tab_pad_y1 [expr {$mim_top + $tab_clearance}]
set tab_pad_y2 [expr {$tab_pad_y1 + $tab_pad}]
set tie_top [lindex $ties end]
foreach name {C2 C1} {
    set centre [expr {$mim_x($name) + $mim_cell / 2.0}]
    set x1 [expr {$centre - $tab_width / 2.0}]
    set x2 [expr {$centre + $tab_width / 2.0}]
    rect metal6 $x1 [expr {$mim_top - $plate_inset - 1.0}] $x2 $tab_pad_y2
    stack $x1 $tab_pad_y1 $x2 $tab_pad_y2 4 6
    rect metal5 $x1 [lindex $tie_top 0] $x2 [expr {$y_mim + 1.0}]
    stack $x1 [lindex $tie_top 0] $x2 [lindex $tie_top 1] 1 5
    set tab_x($name) [list $x1 $x2]
}
lassign $tab_x(C1) x1 x2
drop vcmb $x1 $x2 $tab_pad_y2
lassign $tab_x(C2) x1 x2
rect metal5 $voff_x1 [lindex $low_pad(R6) 0] $voff_x2 $tab_pad_y2
rect metal5 $voff_x1 $tab_pad_y1 $x2 $tab_pad_y2

# ------------------------------------------------------------------------------
# Small row straps and well ties
# ------------------------------------------------------------------------------

foreach record [concat $island_records $row_records] {
    wire_small $record
}
lassign $island_tie x1 y1 x2 y2
stack $x1 $y1 $x2 $y2 1 4
drop vdd $x1 $x2 $y1
drop vdd $link_x1 $link_x2 [lindex $well_tie 0]

# ------------------------------------------------------------------------------
# vss spine: filter ties and the small-row tie
# ------------------------------------------------------------------------------

rect metal2 $spine_x1 [lindex [lindex $ties 0] 0] $spine_x2 [lindex $tie3 1]
foreach range [concat $ties [list $tie3]] {
    stack $spine_x1 [lindex $range 0] $spine_x2 [lindex $range 1] 1 2
}

# ------------------------------------------------------------------------------
# Buses and ports
# ------------------------------------------------------------------------------

foreach net [array names bus_reach] {
    draw_bus $net metal3
}

proc bus_port {net index} {
    global bus bus_reach
    set x [lindex [lsort -real $bus_reach($net)] 0]
    port_label $net metal3 [expr {$x + 0.2}] [bus_centre $net] $index
}
bus_port ibias 1
bus_port en    2
bus_port vtail 3
port_label vvar metal4 {*}$vvar_label 4
port_label voff metal5 [expr {($voff_x1 + $voff_x2) / 2.0}] [expr {[lindex $low_pad(R6) 0] + 5.0}] 5
bus_port vcmb  6
bus_port vbuf  7
bus_port vdd   8
port_label vss metal3 [expr {$row_x}] [expr {([lindex $tie3 0] + [lindex $tie3 1]) / 2.0}] 9

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "qvco_bias: [box values] um"
cd $output_dir
writeall force
gds write ../qvco_bias.magic.gds
quit -noprompt
