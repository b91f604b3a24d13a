# ==============================================================================
# qvco_core.tcl   Magic layout of the quadrature VCO core
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (um), as in build/netlist/qvco_core.spice
# ------------------------------------------------------------------------------

set switch_width       144.0
set switch_length      0.13
set switch_fingers     32
set couple_width       88.0
set couple_length      0.13
set couple_fingers     16
set lag_width          2.0
set lag_length         0.69
set tail_width         280.0
set tail_length        0.5
set tail_fingers       140
set enable_width       840.0
set enable_length      0.13
set enable_fingers     56
set varactor_width     470.0
set varactor_length    0.5
set varactor_fingers   94
set coupling_cap_side  28.2
set bias_width         1.0
set bias_length        76.7
set tune_width         2.0
set tune_length        30.5
set tune_vdd_side      56.5
set tune_vss_side      36.0

# ------------------------------------------------------------------------------
# Arrangement
# ------------------------------------------------------------------------------
# Units per device. The pairs run ABBA ABBA and ABBA in one row per half, the
# varactors sit in two rows per half as a 2 x 2 common centroid, and the tail
# and its switch are split evenly about the axis.

set switch_units       4
set couple_units       2
set tail_units         14
set enable_units       4
set varactor_units     2
set dummy_fingers      2

# ------------------------------------------------------------------------------
# Straps (um)
# ------------------------------------------------------------------------------
# The tail and tank straps carry up to 7 mA. At 105 C Metal2 to Metal5 are rated
# for 2 mA/um and each Via1 to Via4 cut for 0.4 mA (SG13G2 process
# specification, maximum current densities), so these straps are 4 um of
# Metal3, 3.5 um being the least.

set wide_strap         4.0
set narrow_strap       1.0
set strap_space        1.0
set track_width        0.8
set unit_space         0.6
set stub_margin        0.2
set stub_space         0.4
set gate_stub          0.6
set varactor_gate_stub 2.0
set tie_height         0.6
set spine_width        2.0
set tab_width          3.0
set tab_pad            2.2
set tab_clearance      1.0
set cap_space          2.0
set resistor_space     1.0
set center_gap         4.0

# Kit geometry of the generated cells: a transistor's diffusion and gate bars
# and a rppd's terminal pads, measured from the cell's edges
set diffusion_inset    0.37
set gate_bar_depth     0.23
set pad_edge           0.005
set pad_depth          0.375
set pad_inset          0.07
set plate_inset        0.8

set output_dir         build/layout/mag_qvco_core

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Transistor units
# ------------------------------------------------------------------------------
# A unit is one generated transistor. Every source and drain carries a Metal2
# strip from the generator. Metal3 bands across the unit pick up the even or the
# odd strips, and Metal4 stubs take each band, or the gate, straight up or
# down to its Metal3 bus, crossing the other buses without a via.

# Place a row of units outward from distance start; each entry is
# {name width length fingers kind nets}
proc place_row {side y start entries} {
    global unit_space
    set units {}
    set d $start
    foreach entry $entries {
        lassign $entry name width length fingers kind nets
        lassign [place sg13_lv_nmos $name [unit_parameters $width $length $fingers] $side $d $y] \
            cell_width cell_height
        if {abs($cell_height - [unit_height $width]) > 0.01} {
            error "$name is $cell_height um high, the floorplan expects [unit_height $width] um"
        }
        lappend units [list $name $side $d [expr {$d + $cell_width}] $y $cell_height \
            $width $length $fingers $kind $nets]
        set d [expr {$d + $cell_width + $unit_space}]
    }
    return [list $units [expr {$d - $unit_space}]]
}

# Dummy: every terminal shorted on Metal1 and joined to the tie strip
proc draw_dummy {unit tie} {
    lassign $unit name side d1 d2 y height
    lassign $tie t1 t2
    side_rect $side metal1 $d1 [expr {min($y, $t1)}] $d2 [expr {max($y + $height, $t2)}]
}

proc strap_unit {unit {tie {}}} {
    global stub_margin stub_space gate_stub varactor_gate_stub
    lassign $unit name side d1 d2 y height width length fingers kind nets
    set inner [expr {$d1 + $stub_margin}]
    set outer [expr {$d2 - $stub_margin}]
    set gate_inner [expr {$outer - $gate_stub}]
    set open [expr {$gate_inner - $stub_space}]
    switch $kind {
        pair {
            lassign $nets source drain gate
            draw_band $unit low even
            draw_band $unit high odd
            band_stub $unit low $source $inner $outer
            band_stub $unit high $drain $inner $open
            gate_stub $unit top $gate $gate_inner $outer
        }
        tail {
            lassign $nets source drain gate
            draw_band $unit low even
            draw_band $unit high odd
            band_stub $unit high $drain $inner $outer
            band_stub $unit low $source $inner $open
            gate_stub $unit bottom $gate $gate_inner $outer
        }
        switch {
            lassign $nets drain source gate
            draw_band $unit low odd
            draw_band $unit high even
            set split [expr {($inner + $open) / 2.0}]
            band_stub $unit low $drain $inner [expr {$split - $stub_space / 2.0}]
            band_stub $unit high $source [expr {$split + $stub_space / 2.0}] $open
            gate_stub $unit bottom $gate $gate_inner $outer
        }
        varactor_up - varactor_down {
            lassign $nets channel gate
            draw_band $unit whole all
            set wide_gate [expr {$outer - $varactor_gate_stub}]
            band_stub $unit whole $channel $inner $outer
            gate_stub $unit [expr {$kind eq "varactor_up" ? "top" : "bottom"}] $gate $wide_gate $outer
        }
        dummy {
            draw_dummy $unit $tie
        }
    }
}

# Metal2 pad of a resistor lifted to Metal4 in the distance range s1 to s2
proc pad_stack {side s1 s2 y1 y2} {
    side_rect $side metal3 $s1 $y1 $s2 $y2
    side_rect $side via2 [expr {$s1 + 0.06}] [expr {$y1 + 0.06}] [expr {$s2 - 0.06}] [expr {$y2 - 0.06}]
    side_rect $side metal4 $s1 $y1 $s2 $y2
    side_rect $side via3 [expr {$s1 + 0.06}] [expr {$y1 + 0.06}] [expr {$s2 - 0.06}] [expr {$y2 - 0.06}]
}

# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------

drc off
file mkdir $output_dir
load qvco_core -force
set sides {-1 1}
array set tank {-1 {ip in cg_ip cg_in var_ip var_in} 1 {qp qn cg_qp cg_qn var_qp var_qn}}

# finger widths and fingers per unit
set switch_finger   [expr {$switch_width / $switch_fingers}]
set couple_finger   [expr {$couple_width / $couple_fingers}]
set tail_finger     [expr {$tail_width / $tail_fingers}]
set enable_finger   [expr {$enable_width / $enable_fingers}]
set varactor_finger [expr {$varactor_width / $varactor_fingers}]
set switch_nf       [expr {$switch_fingers / $switch_units}]
set couple_nf       [expr {$couple_fingers / $couple_units}]
set tail_nf         [expr {$tail_fingers / $tail_units}]
set enable_nf       [expr {$enable_fingers / $enable_units}]
set varactor_nf     [expr {$varactor_fingers / $varactor_units}]
foreach {fingers units} [list $switch_fingers $switch_units $couple_fingers $couple_units \
        $tail_fingers $tail_units $enable_fingers $enable_units $varactor_fingers $varactor_units] {
    if {$fingers % $units != 0} {
        error "$fingers fingers do not split into $units units"
    }
}


# ------------------------------------------------------------------------------
# Tail region: bias buses, tail row, tail strap
# ------------------------------------------------------------------------------

set y 0.0
foreach {net width} [list en $narrow_strap vtail $narrow_strap vss $wide_strap tail_source $wide_strap] {
    set bus($net) [list $y [expr {$y + $width}]]
    set y [expr {$y + $width + $strap_space}]
}
set y_tail [expr {$y + 1.0}]

# common-centroid row: T tail units, S switch units, mirrored about the axis
set tail_pattern {T T S T T T S T T}
if {2 * [llength [lsearch -all $tail_pattern T]] != $tail_units
        || 2 * [llength [lsearch -all $tail_pattern S]] != $enable_units} {
    error "the tail pattern does not hold $tail_units tail and $enable_units switch units"
}
set tail_row_end 0.0
foreach side $sides {
    set entries {}
    set count 0
    foreach kind $tail_pattern {
        incr count
        if {$kind eq "T"} {
            lappend entries [list Mtail_${side}_$count $tail_finger $tail_length $tail_nf tail {tail_source tail vtail}]
        } else {
            lappend entries [list Mtail_switch_${side}_$count $enable_finger $enable_length $enable_nf switch {tail_source vss en}]
        }
    }
    lappend entries [list Dtail_$side $enable_finger $enable_length $dummy_fingers dummy {}]
    lassign [place_row $side $y_tail [expr {$unit_space / 2.0}] $entries] tail_units_$side end
    set tail_row_end [expr {max($tail_row_end, $end)}]
}
set tail_row_top [expr {$y_tail + [unit_height $enable_finger]}]
set tail_tie_y [expr {$tail_row_top + 1.0}]
set bus(tail) [list [expr {$tail_tie_y + $tie_height + $strap_space}] \
    [expr {$tail_tie_y + $tie_height + $strap_space + $wide_strap}]]

# ------------------------------------------------------------------------------
# Pair region: pair rows, tank and coupling-gate straps, lag resistors
# ------------------------------------------------------------------------------

set pair_tie_y [expr {[lindex $bus(tail) 1] + $strap_space}]
set y_pair [expr {$pair_tie_y + $tie_height + 1.0}]
set pair_top [expr {$y_pair + max([unit_height $switch_finger], [unit_height $couple_finger])}]
set y [expr {$pair_top + 1.5}]
foreach {role width} [list p $wide_strap n $wide_strap cga $narrow_strap cgb $narrow_strap] {
    set level($role) [list $y [expr {$y + $width}]]
    set y [expr {$y + $width + $strap_space}]
}
foreach side $sides {
    lassign $tank($side) p n cgp cgn
    set bus($p) $level(p)
    set bus($n) $level(n)
    set bus($cgp) $level(cga)
    set bus($cgn) $level(cgb)
}
set y_lag [expr {$y + 0.5}]

# lag resistors in the gap: B next to the axis, A beyond it
set lag_parameters [dict merge [sg13g2::rppd_defaults] [list w $lag_width l $lag_length bar 0 guard 0]]
set lag_d(b) 1.0
foreach side $sides {
    lassign [place rppd Rcg_b_$side $lag_parameters $side $lag_d(b) $y_lag] lag_cell_width lag_cell_height
}
set lag_d(a) [expr {$lag_d(b) + $lag_cell_width + $resistor_space}]
foreach side $sides {
    place rppd Rcg_a_$side $lag_parameters $side $lag_d(a) $y_lag
}
set riser_d(p) [expr {$lag_d(a) + $lag_cell_width + $resistor_space}]
set riser_d(n) [expr {$riser_d(p) + $track_width + $stub_space}]
set pair_start [expr {$riser_d(n) + $track_width + 1.0}]
set lag_top [expr {$y_lag + $lag_cell_height}]

# pair rows: ABBA ABBA switching units, ABBA coupling units, dummies at the ends
set pair_row_end 0.0
foreach side $sides {
    lassign $tank($side) p n cgp cgn
    set entries [list [list Dpair_in_$side $switch_finger $switch_length $dummy_fingers dummy {}]]
    set count 0
    foreach which {A B B A A B B A} {
        incr count
        if {$which eq "A"} {
            lappend entries [list Msw_${p}_$count $switch_finger $switch_length $switch_nf pair [list tail $p $n]]
        } else {
            lappend entries [list Msw_${n}_$count $switch_finger $switch_length $switch_nf pair [list tail $n $p]]
        }
    }
    foreach which {A B B A} {
        incr count
        if {$which eq "A"} {
            lappend entries [list Mcpl_${p}_$count $couple_finger $couple_length $couple_nf pair [list tail $p $cgp]]
        } else {
            lappend entries [list Mcpl_${n}_$count $couple_finger $couple_length $couple_nf pair [list tail $n $cgn]]
        }
    }
    lappend entries [list Dpair_out_$side $switch_finger $switch_length $dummy_fingers dummy {}]
    lassign [place_row $side $y_pair $pair_start $entries] pair_units_$side end
    set pair_row_end [expr {max($pair_row_end, $end)}]
}

# ------------------------------------------------------------------------------
# Capacitor region: coupling MIMs, tuning MIM to vdd, varactor bias resistors
# ------------------------------------------------------------------------------

set bus(vvar) [list [expr {$lag_top + $strap_space}] [expr {$lag_top + $strap_space + $narrow_strap}]]
set y_cap [expr {[lindex $bus(vvar) 1] + $tab_clearance + 2.0 * $tab_pad + 0.4 + $strap_space}]

set tune_vdd_parameters [mim_parameters $tune_vdd_side]
lassign [place cap_cmim Ctune_vdd $tune_vdd_parameters 0 0 $y_cap] tune_vdd_cell tune_vdd_height

set coupling_parameters [mim_parameters $coupling_cap_side]
set bias_parameters [dict merge [sg13g2::rppd_defaults] [list w $bias_width l $bias_length bar 0 guard 0]]
set cap_d(p) [expr {$tune_vdd_cell / 2.0 + $cap_space}]
foreach side $sides {
    lassign [place cap_cmim Ccpl_p_$side $coupling_parameters $side $cap_d(p) $y_cap] coupling_cell
    set cap_d(n) [expr {$cap_d(p) + $coupling_cell + $cap_space}]
    place cap_cmim Ccpl_n_$side $coupling_parameters $side $cap_d(n) $y_cap
    # the tank drops clear the pair row and the p plate's own via stack, and
    # the bias resistors clear the drops
    set tank_drop(n) [expr {max($pair_row_end + 1.0, $cap_d(p) + ($coupling_cell + $tab_width) / 2.0 \
        + $strap_space) + $tab_width / 2.0}]
    set tank_drop(p) [expr {$tank_drop(n) + $tab_width + $strap_space}]
    set bias_d(p) [expr {max($cap_d(n) + $coupling_cell, $tank_drop(p) + $tab_width / 2.0) + $cap_space}]
    lassign [place rppd Rvar_p_$side $bias_parameters $side $bias_d(p) $y_cap] bias_cell bias_height
    set bias_d(n) [expr {$bias_d(p) + $bias_cell + $resistor_space}]
    place rppd Rvar_n_$side $bias_parameters $side $bias_d(n) $y_cap
}
set cap_top [expr {$y_cap + max($tune_vdd_height, $coupling_cell + 3.0, $bias_height)}]

# ------------------------------------------------------------------------------
# Varactor region: two back-to-back rows per half
# ------------------------------------------------------------------------------

set y [expr {$cap_top + 2.0}]
foreach {role} {p n} {
    set level(lower_$role) [list $y [expr {$y + $narrow_strap}]]
    set y [expr {$y + $narrow_strap + $strap_space}]
}
set y_lower_row [expr {$y + 0.5}]
set varactor_top_lower [expr {$y_lower_row + [unit_height $varactor_finger]}]
set bus(var_sd) [list [expr {$varactor_top_lower + $strap_space}] \
    [expr {$varactor_top_lower + $strap_space + $narrow_strap}]]
set varactor_tie_y [expr {[lindex $bus(var_sd) 1] + $strap_space}]
set y_upper_row [expr {$varactor_tie_y + $tie_height + 1.0}]
set y [expr {$y_upper_row + [unit_height $varactor_finger] + 1.5}]
foreach {role} {p n} {
    set level(upper_$role) [list $y [expr {$y + $narrow_strap}]]
    set y [expr {$y + $narrow_strap + $strap_space}]
}
set varactor_region_top $y

set varactor_row_end 0.0
foreach side $sides {
    lassign $tank($side) p n cgp cgn varp varn
    set lower {}
    set upper {}
    foreach {row kind order} [list lower varactor_down {B A} upper varactor_up {A B}] {
        set entries [list [list Dvar_${row}_in_$side $varactor_finger $varactor_length $dummy_fingers dummy {}]]
        foreach which $order {
            set gate [expr {$which eq "A" ? $varp : $varn}]
            lappend entries [list Mvar_${gate}_$row $varactor_finger $varactor_length $varactor_nf $kind \
                [list var_sd ${gate}_$row]]
        }
        lappend entries [list Dvar_${row}_out_$side $varactor_finger $varactor_length $dummy_fingers dummy {}]
        set y_row [expr {$row eq "lower" ? $y_lower_row : $y_upper_row}]
        lassign [place_row $side $y_row $center_gap $entries] varactor_units_${row}_$side end
        set varactor_row_end [expr {max($varactor_row_end, $end)}]
        set bus(${varp}_$row) $level(${row}_p)
        set bus(${varn}_$row) $level(${row}_n)
    }
}

# ------------------------------------------------------------------------------
# Top region: tuning MIM to vss and tuning resistor
# ------------------------------------------------------------------------------

set y_top [expr {$varactor_region_top + 4.0}]
set tune_vss_parameters [mim_parameters $tune_vss_side]
lassign [place cap_cmim Ctune_vss $tune_vss_parameters 0 0 $y_top] tune_vss_cell
set tune_parameters [dict merge [sg13g2::rppd_defaults] [list w $tune_width l $tune_length bar 0 guard 0]]
set tune_d [expr {$tune_vss_cell / 2.0 + $cap_space}]
# Rtune's lower pad lies level with the pad under the MIM's top-plate tab
set tune_y [expr {$y_top - $tab_clearance - $tab_pad}]
lassign [place rppd Rtune $tune_parameters 1 $tune_d $tune_y] tune_cell tune_height
set top_vss_y [expr {max($y_top + $tune_vss_cell + $tab_clearance + $tab_pad, $tune_y + $tune_height) + $strap_space}]
set bus(vss_top) [list $top_vss_y [expr {$top_vss_y + $narrow_strap}]]

# ------------------------------------------------------------------------------
# Edges: vss spines and tie strips
# ------------------------------------------------------------------------------

# room beyond the widest row for the two varactor gate links
set core_edge [expr {max($tail_row_end, $pair_row_end, $varactor_row_end, $bias_d(n) + $bias_cell) \
    + 2.0 * ($narrow_strap + $strap_space) + 2.0}]
set spine_inner [expr {$core_edge + 1.0}]
set spine_outer [expr {$spine_inner + $spine_width}]
set ties {}
foreach tie_y [list $tail_tie_y $pair_tie_y $varactor_tie_y] {
    lappend ties [tie_strip $tie_y [expr {-$spine_outer}] $spine_outer]
}
lassign $ties tail_tie pair_tie varactor_tie
set spine_bottom [lindex $bus(vss) 0]
set spine_top [lindex $bus(vss_top) 1]
foreach side $sides {
    side_rect $side metal4 $spine_inner $spine_bottom $spine_outer $spine_top
    foreach tie $ties {
        side_stack $side $spine_inner [lindex $tie 0] $spine_outer [lindex $tie 1] 1 4
    }
    foreach net {vss vss_top} {
        lassign $bus($net) b1 b2
        side_rect $side via3 [expr {$spine_inner + 0.06}] [expr {$b1 + 0.06}] \
            [expr {$spine_outer - 0.06}] [expr {$b2 - 0.06}]
        side_reach $net $side $spine_inner $spine_outer
    }
}

# ------------------------------------------------------------------------------
# Unit straps
# ------------------------------------------------------------------------------

foreach side $sides {
    foreach unit [set tail_units_$side] {
        strap_unit $unit $tail_tie
    }
    foreach unit [set pair_units_$side] {
        strap_unit $unit $pair_tie
    }
    foreach unit [concat [set varactor_units_lower_$side] [set varactor_units_upper_$side]] {
        strap_unit $unit $varactor_tie
    }
}

# ------------------------------------------------------------------------------
# Lag resistors and the links across the axis
# ------------------------------------------------------------------------------
# Each lag resistor takes the other core's tank node on a Metal5 track and
# drives a coupling-gate strap of its own half from its lower pad.

lassign [resistor_pads $lag_width $lag_cell_height] pad_x pad_low pad_high
set pad_middle [expr {([lindex $pad_x 0] + [lindex $pad_x 1]) / 2.0}]
set link_y [lindex $level(p) 0]
# track: {from side, from riser, to side, to resistor}
set links {{-1 p 1 b} {1 p -1 a} {-1 n 1 a} {1 n -1 b}}
set track 0
foreach link $links {
    lassign $link from_side from_role to_side to_which
    set t1 [expr {$link_y + $track * 2.0 * $track_width}]
    set t2 [expr {$t1 + $track_width}]
    # riser at the end of the tank strap
    set r1 $riser_d($from_role)
    set r2 [expr {$r1 + $track_width}]
    lassign [lindex $tank($from_side) [expr {$from_role eq "p" ? 0 : 1}]] from_net
    lassign $bus($from_net) b1 b2
    side_rect $from_side metal4 $r1 [expr {min($b1, $t1)}] $r2 [expr {max($b2, $t2)}]
    side_rect $from_side via3 [expr {$r1 + 0.06}] [expr {$b1 + 0.06}] [expr {$r2 - 0.06}] [expr {$b2 - 0.06}]
    side_stack $from_side $r1 $t1 $r2 $t2 4 5
    side_reach $from_net $from_side $r1 $r2
    # resistor input: outer half of its upper pad
    set s1 [expr {$lag_d($to_which) + $pad_middle + 0.2}]
    set s2 [expr {$lag_d($to_which) + [lindex $pad_x 1]}]
    set pad_y1 [expr {$y_lag + [lindex $pad_high 0]}]
    set pad_y2 [expr {$y_lag + [lindex $pad_high 1]}]
    pad_stack $to_side $s1 $s2 $pad_y1 $pad_y2
    side_rect $to_side metal4 $s1 $t1 $s2 $pad_y2
    side_stack $to_side $s1 $t1 $s2 $t2 4 5
    rect metal5 [expr {$from_side * $r2}] $t1 [expr {$to_side * $s2}] $t2
    incr track
}
foreach side $sides {
    lassign $tank($side) p n cgp cgn
    foreach which {a b} net [list $cgp $cgn] {
        set s1 [expr {$lag_d($which) + [lindex $pad_x 0]}]
        set s2 [expr {$lag_d($which) + $pad_middle - 0.2}]
        set pad_y1 [expr {$y_lag + [lindex $pad_low 0]}]
        set pad_y2 [expr {$y_lag + [lindex $pad_low 1]}]
        pad_stack $side $s1 $s2 $pad_y1 $pad_y2
        to_bus $side $s1 $s2 $pad_y2 $net
    }
}

# ------------------------------------------------------------------------------
# Coupling MIMs, bias resistors and the tuning MIM to vdd
# ------------------------------------------------------------------------------

foreach side $sides {
    lassign $tank($side) p n cgp cgn varp varn
    # top plates reach the tank straps beyond the pair row's outer end, where
    # no pair stub climbs, on Metal5 runs at two heights
    foreach role {p n} tank_net [list $p $n] var_net [list ${varp}_lower ${varn}_lower] \
            depth [list [expr {$tab_clearance + $tab_pad + 0.4}] $tab_clearance] drop [list $tank_drop(p) $tank_drop(n)] {
        set centre [expr {$cap_d($role) + $coupling_cell / 2.0}]
        set x [expr {$side * $centre}]
        set half [expr {$tab_width / 2.0}]
        lassign [top_plate_tab $x $y_cap -1 $depth] pad1 pad2
        side_rect $side metal5 [expr {min($centre, $drop) - $half}] $pad1 [expr {max($centre, $drop) + $half}] $pad2
        side_stack $side [expr {$drop - $half}] $pad1 [expr {$drop + $half}] $pad2 4 5
        to_bus $side [expr {$drop - $half}] [expr {$drop + $half}] $pad2 $tank_net
        lassign [bottom_plate_tab $x [expr {$y_cap + $coupling_cell}] 1] pad1 pad2
        to_bus $side [expr {$centre - $half}] [expr {$centre + $half}] $pad1 $var_net
    }
    lassign [resistor_pads $bias_width $bias_height] pad_x pad_low pad_high
    foreach role {p n} var_net [list ${varp}_lower ${varn}_lower] {
        set s1 [expr {$bias_d($role) + [lindex $pad_x 0]}]
        set s2 [expr {$bias_d($role) + [lindex $pad_x 1]}]
        pad_stack $side $s1 $s2 [expr {$y_cap + [lindex $pad_high 0]}] [expr {$y_cap + [lindex $pad_high 1]}]
        to_bus $side $s1 $s2 [expr {$y_cap + [lindex $pad_high 0]}] $var_net
        pad_stack $side $s1 $s2 [expr {$y_cap + [lindex $pad_low 0]}] [expr {$y_cap + [lindex $pad_low 1]}]
        to_bus $side $s1 $s2 [expr {$y_cap + [lindex $pad_low 1]}] vvar
    }
}

# tuning node: both MIM top plates and the tuning resistor reach var_sd on
# risers at the axis
set riser [expr {$tab_width / 2.0}]
lassign [top_plate_tab 0 [expr {$y_cap + $tune_vdd_height}] 1] pad1 pad2
to_bus 1 [expr {-$riser}] $riser $pad1 var_sd
lassign [bottom_plate_tab 0 $y_cap -1] vdd_pad1 vdd_pad2
lassign [top_plate_tab 0 $y_top -1] tune_pad1 tune_pad2
to_bus 1 [expr {-$riser}] $riser $tune_pad2 var_sd
lassign [resistor_pads $tune_width $tune_height] pad_x pad_low pad_high
set s1 [expr {$tune_d + [lindex $pad_x 0]}]
set s2 [expr {$tune_d + [lindex $pad_x 1]}]
pad_stack 1 $s1 $s2 [expr {$tune_y + [lindex $pad_low 0]}] [expr {$tune_y + [lindex $pad_low 1]}]
rect metal3 0 [expr {$tune_y + [lindex $pad_low 0]}] $s2 [expr {$tune_y + [lindex $pad_low 1]}]
rect via3 [expr {-$riser + 0.06}] [expr {$tune_y + [lindex $pad_low 0] + 0.06}] \
    [expr {$riser - 0.06}] [expr {$tune_y + [lindex $pad_low 1] - 0.06}]
pad_stack 1 $s1 $s2 [expr {$tune_y + [lindex $pad_high 0]}] [expr {$tune_y + [lindex $pad_high 1]}]
set vtune_x [expr {($s1 + $s2) / 2.0}]
set vtune_y [expr {$tune_y + ([lindex $pad_high 0] + [lindex $pad_high 1]) / 2.0}]
lassign [bottom_plate_tab 0 [expr {$y_top + $tune_vss_cell}] 1] pad1 pad2
to_bus 1 [expr {-$riser}] $riser $pad1 vss_top

# ------------------------------------------------------------------------------
# Varactor bus ends: upper and lower gate straps joined on Metal5
# ------------------------------------------------------------------------------

foreach side $sides {
    lassign $tank($side) p n cgp cgn varp varn
    set d [expr {max($varactor_row_end, $bias_d(n) + $bias_cell) + 1.0}]
    foreach var_net [list $varp $varn] {
        set d2 [expr {$d + $narrow_strap}]
        lassign $bus(${var_net}_lower) l1 l2
        lassign $bus(${var_net}_upper) u1 u2
        side_stack $side $d $l1 $d2 $l2 3 5
        side_stack $side $d $u1 $d2 $u2 3 5
        side_rect $side metal5 $d $l1 $d2 $u2
        side_reach ${var_net}_lower $side $d $d2
        side_reach ${var_net}_upper $side $d $d2
        set d [expr {$d2 + $strap_space}]
    }
}

# ------------------------------------------------------------------------------
# Buses and ports
# ------------------------------------------------------------------------------

foreach net [array names bus_reach] {
    draw_bus $net metal3
}

set index 0
foreach side $sides {
    lassign $tank($side) p n
    foreach net [list $p $n] {
        lassign $bus($net) y1 y2
        port_label $net metal3 [expr {$side * ($pair_row_end - 2.0)}] [expr {($y1 + $y2) / 2.0}] [incr index]
    }
}
foreach net {vtail vvar} {
    lassign $bus($net) y1 y2
    port_label $net metal3 [lindex [lsort -real $bus_reach($net)] 0] [expr {($y1 + $y2) / 2.0}] [incr index]
}
port_label vtune metal3 $vtune_x $vtune_y [incr index]
lassign $bus(en) y1 y2
port_label en metal3 [lindex [lsort -real $bus_reach(en)] 0] [expr {($y1 + $y2) / 2.0}] [incr index]
port_label vdd metal5 0 [expr {($vdd_pad1 + $vdd_pad2) / 2.0}] [incr index]
lassign $bus(vss) y1 y2
port_label vss metal3 0 [expr {($y1 + $y2) / 2.0}] [incr index]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "qvco_core: [box values] um"
cd $output_dir
writeall force
gds write ../qvco_core.magic.gds
quit -noprompt
