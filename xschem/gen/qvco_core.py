# ==============================================================================
# qvco_core.py   generator of the quadrature VCO core schematic
# ==============================================================================

from schematic import Sheet

PORTS = [
    ("ip", "inout"), ("in", "inout"), ("qp", "inout"), ("qn", "inout"),
    ("vtail", "in"), ("vvar", "in"), ("vtune", "in"),
    ("vdd", "inout"), ("vss", "inout"),
]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

L_PAIR        = "0.13u"
W_SWITCH      = "160u"
NG_SWITCH     = 32
W_COUPLE      = "72u"
NG_COUPLE     = 16
TAIL_FINGERS  = 140
W_VARACTOR    = "470u"
L_VARACTOR    = "0.5u"
NG_VARACTOR   = 94
SIDE_COUPLE   = "28.2u"
W_GATE_RES    = "1u"
L_GATE_RES    = "7.5u"
W_TUNE_RES    = "2u"
L_TUNE_RES    = "3.6u"
SIDE_TUNE_VDD = "56.5u"
SIDE_TUNE_VSS = "7u"
W_LAG_RES     = "2u"
L_LAG_RES     = "1.65u"

sheet = Sheet("qvco_core", PORTS)

# ------------------------------------------------------------------------------
# Switching and coupling pairs
# ------------------------------------------------------------------------------

switch_note = "gm x Rp = 2.7 at ss, 1.08 V, 105 C, coil Q 7.7"
couple_note = "m = 0.45, keeps switching current up"
for name, drain, gate in [("ip", "ip", "in"), ("in", "in", "ip"), ("qp", "qp", "qn"), ("qn", "qn", "qp")]:
    sheet.nmos(f"Msw_{name}", drain, gate, "tail", "vss", W_SWITCH, L_PAIR, NG_SWITCH, switch_note)
# The gate resistor and the coupling device's gate capacitance delay the
# coupling current. The lag adds negative conductance to the I-leading mode
# and takes it from the Q-leading one, so a start in the wrong sequence dies.
for name, drain, gate in [("ip", "ip", "qp"), ("in", "in", "qn"), ("qp", "qp", "in"), ("qn", "qn", "ip")]:
    sheet.nmos(f"Mcpl_{name}", drain, f"cg_{name}", "tail", "vss", W_COUPLE, L_PAIR, NG_COUPLE, couple_note)
    sheet.resistor("rppd", f"Rcg_{name}", gate, f"cg_{name}", W_LAG_RES, L_LAG_RES,
                   note="250 ohm, coupling phase lag")

# ------------------------------------------------------------------------------
# Shared tail
# ------------------------------------------------------------------------------

sheet.nmos("Mtail", "tail", "vtail", "vss", "vss", f"{2 * TAIL_FINGERS}u", "0.5u", TAIL_FINGERS,
           f"{TAIL_FINGERS} fingers of 2 um, each the bias diode at 50 uA")

# ------------------------------------------------------------------------------
# Varactors
# ------------------------------------------------------------------------------

for node in ["ip", "in", "qp", "qn"]:
    gate = f"var_{node}"
    sheet.mim(f"Ccpl_{node}", node, gate, SIDE_COUPLE, SIDE_COUPLE, "1.2 pF, 0.6 pF in series at mid tuning")
    sheet.nmos(f"Mvar_{node}", "var_sd", gate, "var_sd", "vss", W_VARACTOR, L_VARACTOR, NG_VARACTOR,
               "inversion mode, 0.42 pF large-signal swing")
    sheet.resistor("rppd", f"Rvar_{node}", "vvar", gate, W_GATE_RES, L_GATE_RES,
                   note="2 kohm, 2.4 ns with the coupling MIM")

# Source and drain of all four varactors share one node, which is a virtual
# ground for both tanks. Its MIMs to vdd and vss copy the gate-side divider
# four times over, so supply ripple reaches gate and channel alike.
sheet.resistor("rppd", "Rtune", "vtune", "var_sd", W_TUNE_RES, L_TUNE_RES,
               note="500 ohm, a quarter of the gate resistor")
sheet.mim("Ctune_vdd", "var_sd", "vdd", SIDE_TUNE_VDD, SIDE_TUNE_VDD, "4.8 pF, four coupling MIMs")
sheet.mim("Ctune_vss", "var_sd", "vss", SIDE_TUNE_VSS, SIDE_TUNE_VSS, "with the junctions, the gate-side ratio")

# ------------------------------------------------------------------------------
# Wire loads
# ------------------------------------------------------------------------------

for node in ["ip", "in", "qp", "qn"]:
    sheet.wire_load(f"Cw_{node}", node, "vss", "100f", "tank node share of the wiring")
for node in ["ip", "in", "qp", "qn"]:
    sheet.wire_load(f"Cw_var_{node}", f"var_{node}", "vss", "15f", "gate strap and MIM bottom plate")
sheet.wire_load("Cw_tail", "tail", "vss", "30f", "tail star to eight sources")
sheet.wire_load("Cw_var_sd", "var_sd", "vss", "40f", "tuning node strap")

sheet.write(".")
