# ==============================================================================
# qvco_bank.tcl   Magic layout of the switched capacitor bank
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (um), as in build/netlist/qvco_bank.spice
# ------------------------------------------------------------------------------

set bits               5
set unit_mim_side      5.67
set fixed_mim_side     19.95
set switch_finger      4.0
set switch_length      0.13
set switch_fingers     8
set logic_length       0.13
set hold_width         0.5
set hold_length        30.0

# gate drive of one bit, in column order: {role nmos pmos}
set logic_columns {
    {input 0.5 1.0}
    {gate  1.0 2.0}
    {bias  0.5 1.0}
}

# ------------------------------------------------------------------------------
# Arrangement
# ------------------------------------------------------------------------------
# Each row holds the units of one bit, four at most: the switches centred on
# the axis and the tp and tn unit MIMs mirrored beside them. The bits climb
# from the bottom, the fixed MIMs sit on top, and the hold resistors lie
# under the lower unit MIMs.

set row_bits           {0 1 2 3 3 4 4 4 4}
set mim_columns        4
set row_pitch          8.4     ;# nb bus, switch, gate strap, na bus, tie
set unit_space         0.6

# ------------------------------------------------------------------------------
# Straps and regions (um)
# ------------------------------------------------------------------------------

set tie_height         0.6
set spine_inner        10.3    ;# vss spines clear of the widest switch row
set spine_outer        11.3
set plate_start        11.8
set mim_start          13.8
set trunk_pitch        1.0
set trunk_width        0.5
set track_pitch        1.0
set track_width        0.5
set column_pitch       1.8     ;# leaves room for the input link left of each gate
set rail_reach         13.5
set hold_start         17.0    ;# beyond the gate drive, which ends at 13.5
set hold_pitch         1.6

# Kit geometry of the generated transistors: contact head and gate extension
# beyond the diffusion, and the source and drain strips beside the gate
set head_depth         0.37
set gate_extension     0.18
set strip_inner        0.155
set strip_outer        0.355
set strip_metal_inner  0.105
set strip_metal_outer  0.405
set head_half          0.13
set well_margin        0.31
set strip_pitch        0.51
set switch_width       4.38
set strip_edge         0.15

set output_dir         build/layout/mag_qvco_bank

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc switch_parameters {} {
    global switch_finger switch_length switch_fingers
    return [dict merge [sg13g2::sg13_lv_nmos_defaults] \
        [list w $switch_finger l $switch_length nf $switch_fingers conn_gates 1 viagate 0 viasrc 0 viadrn 0 topc 1 botc 0]]
}

# Logic transistors are contacted at the gate on the side facing the other
# row only, which leaves the far side free for the source strap.
proc logic_parameters {device width head} {
    global logic_length
    set top [expr {$head eq "top"}]
    return [dict merge [sg13g2::${device}_defaults] \
        [list w $width l $logic_length nf 1 topc $top botc [expr {!$top}] viagate 0]]
}

# Place a kit cell centred on x with its lower edge at y. It is first put
# down with its corner at x, because Magic refuses to move a cell onto an
# identical copy, as the axis would be for a column there.
proc place_centred {device name parameters x y} {
    lassign [place $device $name $parameters 1 $x $y] width height
    select cell $name
    lassign [box values] x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    move to [grid [expr {$x - $width / 2.0}]]um [grid $y]um
    select clear
    return [list $width $height]
}

proc via_between {layer x1 y1 x2 y2} {
    rect $layer [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------

drc off
file mkdir $output_dir
load qvco_bank -force
set sides {-1 1}

# ------------------------------------------------------------------------------
# Gate drive: vss rail, nmos row, pmos row, vdd rail, voff rail
# ------------------------------------------------------------------------------

set rail_vss [tie_strip 0.0 [expr {-$rail_reach}] $rail_reach]
set nmos_top 2.4
set pmos_bottom [expr {$nmos_top + 2.0 * $head_depth + 0.6}]
set link_y [expr {($nmos_top + $pmos_bottom) / 2.0}]
set pmos_top [expr {$pmos_bottom + 2.0}]
set rail_vdd [tie_strip [expr {$pmos_top + 0.6}] [expr {-$rail_reach}] $rail_reach n]
rect nwell [expr {-$rail_reach - 0.4}] [expr {$pmos_bottom - $well_margin}] \
    [expr {$rail_reach + 0.4}] [expr {[lindex $rail_vdd 1] + 0.36}]
set rail_voff [list [expr {[lindex $rail_vdd 1] + 0.56}] [expr {[lindex $rail_vdd 1] + 1.06}]]
rect metal3 [expr {-$rail_reach}] [lindex $rail_voff 0] $rail_reach [lindex $rail_voff 1]

# tracks: off of each bit, then the switch gate of each bit
set track_base [expr {[lindex $rail_voff 1] + 0.6}]
for {set bit 0} {$bit < $bits} {incr bit} {
    set y [expr {$track_base + $bit * $track_pitch}]
    set track(off$bit) [list $y [expr {$y + $track_width}]]
    set y [expr {$track_base + ($bits + $bit) * $track_pitch}]
    set track(g$bit) [list $y [expr {$y + $track_width}]]
}
set array_base [expr {$track_base + 2 * $bits * $track_pitch + 0.5}]

set columns [expr {$bits * [llength $logic_columns]}]
set column 0
for {set bit 0} {$bit < $bits} {incr bit} {
    set previous {}
    foreach entry $logic_columns {
        lassign $entry role nmos_width pmos_width
        set cx [expr {($column - ($columns - 1) / 2.0) * $column_pitch}]
        set nmos_y [expr {$nmos_top - $nmos_width - $gate_extension}]
        set pmos_y [expr {$pmos_bottom - $head_depth}]
        set name [dict get {input I gate G bias B} $role]
        place_centred sg13_lv_nmos MN$name$bit [logic_parameters sg13_lv_nmos $nmos_width top] $cx $nmos_y
        place_centred sg13_lv_pmos MP$name$bit [logic_parameters sg13_lv_pmos $pmos_width bottom] $cx $pmos_y
        set nmos_bottom [expr {$nmos_top - $nmos_width}]
        set pmos_end [expr {$pmos_bottom + $pmos_width}]

        # nmos source down to vss, its strip grown to the least Metal2 area,
        # gate link across the gap
        rect metal2 [expr {$cx - $strip_outer}] [expr {$nmos_bottom - 0.3}] \
            [expr {$cx - $strip_inner}] [expr {$nmos_bottom + 0.2}]
        rect metal1 [expr {$cx - $strip_metal_outer}] [lindex $rail_vss 1] \
            [expr {$cx - $strip_metal_inner}] [expr {$nmos_bottom + 0.1}]
        rect metal1 [expr {$cx - $head_half}] [expr {$nmos_top + 0.14}] \
            [expr {$cx + $head_half}] [expr {$pmos_bottom - 0.14}]
        rect metal1 [expr {$cx - 0.7}] [expr {$link_y - 0.15}] [expr {$cx + $head_half}] [expr {$link_y + 0.15}]
        rect via1 [expr {$cx - 0.6}] [expr {$link_y - 0.1}] [expr {$cx - 0.4}] [expr {$link_y + 0.1}]
        rect metal2 [expr {$cx - 0.65}] [expr {$link_y - 0.15}] [expr {$cx - 0.35}] [expr {$link_y + 0.15}]

        # pmos source up to vdd, or up to voff for the bias column
        if {$role eq "bias"} {
            rect metal2 [expr {$cx - $strip_outer}] [expr {$pmos_end - 0.3}] \
                [expr {$cx - $strip_inner}] [lindex $rail_voff 1]
            rect via2 [expr {$cx - $strip_outer}] [expr {[lindex $rail_voff 0] + 0.05}] \
                [expr {$cx - $strip_inner}] [expr {[lindex $rail_voff 1] - 0.05}]
        } else {
            rect metal1 [expr {$cx - $strip_metal_outer}] [expr {$pmos_end - 0.3}] \
                [expr {$cx - $strip_metal_inner}] [lindex $rail_vdd 0]
        }

        # output strap from nmos drain to pmos drain, on to its track
        set output_top [expr {$pmos_end - 0.3}]
        switch $role {
            gate {set output_track g$bit}
            bias {set output_track off$bit}
            default {set output_track {}}
        }
        if {$output_track ne {}} {
            lassign $track($output_track) t1 t2
            set output_top $t2
            rect via2 [expr {$cx + $strip_inner}] [expr {$t1 + 0.05}] [expr {$cx + $strip_outer}] [expr {$t2 - 0.05}]
            set track_reach($output_track) [expr {$cx + $strip_outer}]
        }
        rect metal2 [expr {$cx + $strip_inner}] [expr {$nmos_bottom + 0.1}] [expr {$cx + $strip_outer}] $output_top

        # input: from the code pin, or from the output of the column before
        if {$previous eq {}} {
            rect metal2 [expr {$cx - 1.1}] [expr {$link_y - 0.15}] [expr {$cx - 0.35}] [expr {$link_y + 0.15}]
            set code_pin($bit) [list [expr {$cx - 0.8}] $link_y]
        } else {
            rect metal2 [expr {$previous + $strip_inner}] [expr {$link_y - 0.15}] [expr {$cx - 0.35}] [expr {$link_y + 0.15}]
        }
        set previous $cx
        incr column
    }
}

# ------------------------------------------------------------------------------
# Switch rows, unit MIMs and bottom plates
# ------------------------------------------------------------------------------

set row 0
set previous_bit -1
foreach bit $row_bits {
    set base [expr {$array_base + $row * $row_pitch}]
    set units [expr {min(1 << $bit, $mim_columns)}]
    set device_y [expr {$base + 1.3}]

    # switch units side by side, centred on the axis
    set unit_d {}
    set row_left [expr {-($units * $switch_width + ($units - 1) * $unit_space) / 2.0}]
    set row_right [expr {-$row_left}]
    for {set unit 0} {$unit < $units} {incr unit} {
        set d [expr {$unit * ($switch_width + $unit_space)}]
        lappend unit_d $d
        lassign [place_centred sg13_lv_nmos MS${bit}_${row}_$unit [switch_parameters] \
            [expr {$row_left + $d + $switch_width / 2.0}] $device_y] cell_width switch_height
        if {abs($cell_width - $switch_width) > 0.01} {
            error "a switch unit is $cell_width um wide, the floorplan expects $switch_width um"
        }
    }
    set diffusion_bottom [expr {$device_y + $gate_extension}]
    set diffusion_top [expr {$diffusion_bottom + $switch_finger}]

    # The strips leave as two combs, na up over the gate bar on Metal2 and nb
    # down on Metal1, so no strap of one node runs over the other's strips.
    # Both buses are Metal2 and Metal3, which keeps their load to vss alike.
    set nb_bus [list [expr {$base + 0.2}] [expr {$base + 1.0}]]
    set strap [list [expr {$diffusion_top + 0.14}] [expr {$diffusion_top + 0.67}]]
    set na_bus [list [expr {[lindex $strap 1] + 0.3}] [expr {[lindex $strap 1] + 1.1}]]
    for {set unit 0} {$unit < $units} {incr unit} {
        # alternate units put the longer strip set on na and on nb
        set x1 [expr {$row_left + [lindex $unit_d $unit]}]
        for {set index 0} {$index <= $switch_fingers} {incr index} {
            set x [expr {$x1 + $strip_edge + $index * $strip_pitch}]
            if {($index + $unit) % 2 == 0} {
                rect via1 [expr {$x - 0.1}] [expr {$diffusion_top - 1.0}] [expr {$x + 0.1}] [expr {$diffusion_top - 0.2}]
                rect metal2 [expr {$x - 0.15}] [expr {$diffusion_top - 1.05}] [expr {$x + 0.15}] [lindex $na_bus 1]
            } else {
                rect metal1 [expr {$x - 0.15}] [lindex $nb_bus 0] [expr {$x + 0.15}] [expr {$diffusion_bottom + 0.2}]
                rect via1 [expr {$x - 0.1}] [expr {[lindex $nb_bus 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $nb_bus 1] - 0.1}]
            }
        }
    }
    stack [expr {-$plate_start}] [lindex $na_bus 0] $row_right [lindex $na_bus 1] 2 3
    stack $row_left [lindex $nb_bus 0] $plate_start [lindex $nb_bus 1] 2 3

    # combs up to the bottom plates, plates and unit MIMs
    stack [expr {-$mim_start}] [lindex $na_bus 0] [expr {-$plate_start}] [lindex $na_bus 1] 3 5
    stack $plate_start [lindex $nb_bus 0] $mim_start [lindex $nb_bus 1] 3 5
    set plate_bottom [expr {$base + ($row_pitch - $unit_mim_side - 1.2) / 2.0}]
    set plate_top [expr {$plate_bottom + $unit_mim_side + 1.2}]
    foreach side $sides name {A B} {
        side_rect $side metal5 $plate_start $plate_bottom \
            [expr {$mim_start + $units * ($unit_mim_side + 1.2)}] $plate_top
        if {$bit == $previous_bit} {
            side_rect $side metal5 $plate_start [expr {$plate_bottom - $row_pitch / 2.0}] \
                [expr {$mim_start + $units * ($unit_mim_side + 1.2)}] $plate_bottom
        }
        for {set unit 0} {$unit < $units} {incr unit} {
            place cap_cmim C$name${bit}_${row}_$unit [mim_parameters $unit_mim_side] $side \
                [expr {$mim_start + $unit * ($unit_mim_side + 1.2)}] $plate_bottom
        }
    }
    if {$bit != $previous_bit} {
        set plate_middle($bit) [expr {($plate_bottom + $plate_top) / 2.0}]
    }

    # gate strap over the top gate bar, lifted beside the row and taken to
    # the trunk of its bit on Metal3
    set trunk_x [expr {($bit - ($bits - 1) / 2.0) * $trunk_pitch}]
    set lift [expr {$row_left - 0.7}]
    lassign $strap s1 s2
    rect metal1 [expr {$lift - $trunk_width / 2.0}] $s1 $row_right $s2
    stack [expr {$lift - $trunk_width / 2.0}] $s1 [expr {$lift + $trunk_width / 2.0}] $s2 1 3
    rect metal3 [expr {$lift - $trunk_width / 2.0}] $s1 [expr {max($lift, $trunk_x) + $trunk_width / 2.0}] $s2
    via_between via3 [expr {$trunk_x - $trunk_width / 2.0}] $s1 [expr {$trunk_x + $trunk_width / 2.0}] $s2
    set trunk_top($bit) $s2

    # substrate tie above the row
    set tie [tie_strip [expr {[lindex $na_bus 1] + 0.3}] [expr {-$spine_outer}] $spine_outer]
    foreach side $sides {
        side_stack $side $spine_inner [lindex $tie 0] $spine_outer [lindex $tie 1] 1 4
    }
    set previous_bit $bit
    incr row
}
set rows_top [expr {$array_base + $row * $row_pitch}]

# ------------------------------------------------------------------------------
# Gate trunks and tracks
# ------------------------------------------------------------------------------

for {set bit 0} {$bit < $bits} {incr bit} {
    set trunk_x [expr {($bit - ($bits - 1) / 2.0) * $trunk_pitch}]
    set x1 [expr {$trunk_x - $trunk_width / 2.0}]
    set x2 [expr {$trunk_x + $trunk_width / 2.0}]
    lassign $track(g$bit) t1 t2
    rect metal4 $x1 $t1 $x2 $trunk_top($bit)
    via_between via3 $x1 $t1 $x2 $t2
    rect metal3 [expr {min($x1, $track_reach(g$bit))}] $t1 [expr {max($x2, $track_reach(g$bit))}] $t2
}

# ------------------------------------------------------------------------------
# Hold resistors under the unit MIMs
# ------------------------------------------------------------------------------
# The lower pads meet the off track of their bit, the upper pads reach the
# bottom plate of the bit on a Metal4 run beneath the plates.

set hold_parameters [dict merge [sg13g2::rhigh_defaults] [list w $hold_width l $hold_length bar 0 guard 0]]
for {set bit 0} {$bit < $bits} {incr bit} {
    set d [expr {$hold_start + $bit * $hold_pitch}]
    lassign $track(off$bit) t1 t2
    foreach side $sides name {A B} {
        lassign [place rhigh R$name$bit $hold_parameters $side $d $array_base] hold_cell hold_height
        set s1 [expr {$d + 0.07}]
        set s2 [expr {$d + $hold_width - 0.07}]
        side_rect $side metal2 $s1 $t1 $s2 [expr {$array_base + 0.375}]
        side_rect $side via2 $s1 [expr {$t1 + 0.05}] $s2 [expr {$t2 - 0.05}]
        # pads grown past the cell's end to the least Metal2 and Metal3 area
        set pad1 [expr {$array_base + $hold_height - 0.375}]
        set pad2 [expr {$array_base + $hold_height + 0.1}]
        side_rect $side metal2 $s1 $pad1 $s2 $pad2
        side_rect $side metal3 $s1 $pad1 $s2 $pad2
        side_rect $side via2 [expr {$s1 + 0.06}] [expr {$pad1 + 0.06}] [expr {$s2 - 0.06}] [expr {$pad2 - 0.06}]
        side_rect $side via3 [expr {$s1 + 0.06}] [expr {$pad1 + 0.06}] [expr {$s2 - 0.06}] [expr {$pad2 - 0.06}]
        side_rect $side metal4 $s1 [expr {min($pad1, $plate_middle($bit) - 0.3)}] \
            $s2 [expr {max($pad2, $plate_middle($bit) + 0.3)}]
        side_rect $side via4 $s1 [expr {$plate_middle($bit) - 0.3}] $s2 [expr {$plate_middle($bit) + 0.3}]
    }
    rect metal3 [expr {-$d - $hold_width}] $t1 [expr {$d + $hold_width}] $t2
}

# ------------------------------------------------------------------------------
# Fixed MIMs, vss spines and top plates
# ------------------------------------------------------------------------------

set fixed_y [expr {$rows_top + 0.6}]
foreach side $sides name {tp tn} {
    lassign [place cap_cmim CF_$name [mim_parameters $fixed_mim_side] $side $mim_start $fixed_y] fixed_cell
    side_rect $side metal5 $plate_start [expr {$fixed_y + 1.0}] $mim_start [expr {$fixed_y + 3.0}]
    side_stack $side $spine_inner [expr {$fixed_y + 1.0}] $mim_start [expr {$fixed_y + 3.0}] 4 5
    side_rect $side metal4 $spine_inner 0.0 $spine_outer [expr {$fixed_y + 3.0}]
    side_stack $side $spine_inner [lindex $rail_vss 0] $spine_outer [lindex $rail_vss 1] 1 4
    side_rect $side metal6 $mim_start [expr {$array_base + 0.3}] \
        [expr {$mim_start + $mim_columns * ($unit_mim_side + 1.2)}] [expr {$fixed_y + $fixed_cell}]
}
set top_edge [expr {$fixed_y + $fixed_cell}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 0
set sheet_y [expr {($array_base + $top_edge) / 2.0}]
port_label tp metal6 [expr {-$mim_start - 3.0}] $sheet_y [incr index]
port_label tn metal6 [expr {$mim_start + 3.0}] $sheet_y [incr index]
for {set bit 0} {$bit < $bits} {incr bit} {
    lassign $code_pin($bit) x y
    port_label b$bit metal2 $x $y [incr index]
}
port_label voff metal3 [expr {-$rail_reach + 0.5}] [expr {([lindex $rail_voff 0] + [lindex $rail_voff 1]) / 2.0}] [incr index]
port_label vdd metal1 [expr {-$rail_reach + 0.5}] [expr {([lindex $rail_vdd 0] + [lindex $rail_vdd 1]) / 2.0}] [incr index]
port_label vss metal1 [expr {-$rail_reach + 0.5}] [expr {([lindex $rail_vss 0] + [lindex $rail_vss 1]) / 2.0}] [incr index]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "qvco_bank: [box values] um"
cd $output_dir
writeall force
gds write ../qvco_bank.magic.gds
quit -noprompt
