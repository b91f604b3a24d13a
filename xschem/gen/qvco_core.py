# ==============================================================================
# qvco_core.py   generator of the quadrature VCO core schematic
# ==============================================================================

from schematic import Sheet

PORTS = [
    ("ip", "inout"), ("in", "inout"), ("qp", "inout"), ("qn", "inout"),
    ("vtail", "in"), ("vvar", "in"), ("vtune", "in"), ("en", "in"),
    ("vdd", "inout"), ("vss", "inout"),
]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

L_PAIR        = "0.13u"
W_SWITCH      = "144u"
NG_SWITCH     = 32
W_COUPLE      = "88u"
NG_COUPLE     = 16
TAIL_FINGERS  = 140
W_SWITCH_TAIL = "840u"
NG_SWITCH_TAIL = 56
W_VARACTOR    = "470u"
L_VARACTOR    = "0.5u"
NG_VARACTOR   = 94
SIDE_COUPLE   = "28.2u"
W_GATE_RES    = "1u"
L_GATE_RES    = "76.7u"
W_TUNE_RES    = "2u"
L_TUNE_RES    = "30.5u"
SIDE_TUNE_VDD = "56.5u"
SIDE_TUNE_VSS = "36u"
W_LAG_RES     = "2u"
L_LAG_RES     = "0.69u"

sheet = Sheet("qvco_core", PORTS)

# ------------------------------------------------------------------------------
# Switching and coupling pairs
# ------------------------------------------------------------------------------

switch_note = "gm x Rp = 2.7 at ss, 1.08 V, 105 C, coil Q 7.7"
couple_note = "m = 0.61, 3.6 dB more shared-tail IMRR than 0.45, wrong start still recovers"
for name, drain, gate in [("ip", "ip", "in"), ("in", "in", "ip"), ("qp", "qp", "qn"), ("qn", "qn", "qp")]:
    sheet.nmos(f"Msw_{name}", drain, gate, "tail", "vss", W_SWITCH, L_PAIR, NG_SWITCH, switch_note)
# The gate resistor and the coupling device's gate capacitance delay the
# coupling current. The lag adds negative conductance to the I-leading mode
# and takes it from the Q-leading one, so a start in the wrong sequence dies.
for name, drain, gate in [("ip", "ip", "qp"), ("in", "in", "qn"), ("qp", "qp", "in"), ("qn", "qn", "ip")]:
    sheet.nmos(f"Mcpl_{name}", drain, f"cg_{name}", "tail", "vss", W_COUPLE, L_PAIR, NG_COUPLE, couple_note)
    sheet.resistor("rppd", f"Rcg_{name}", gate, f"cg_{name}", W_LAG_RES, L_LAG_RES,
                   note="125 ohm, coupling phase lag")

# ------------------------------------------------------------------------------
# Shared tail
# ------------------------------------------------------------------------------

sheet.nmos("Mtail", "tail", "vtail", "tail_source", "vss", f"{2 * TAIL_FINGERS}u", "0.5u", TAIL_FINGERS,
           f"{TAIL_FINGERS} fingers of 2 um, each the bias diode at 50 uA")

# The tail is switched at its source, so its gate stays biased while en is
# low and the enable edge draws no charge from the reference diode.
sheet.nmos("Mtail_switch", "tail_source", "en", "vss", "vss", W_SWITCH_TAIL, "0.13u", NG_SWITCH_TAIL,
           "15 um fingers, 3 mV at 7 mA, copied at 6 um by the bias diode's own switch")

# ------------------------------------------------------------------------------
# Varactors
# ------------------------------------------------------------------------------

for node in ["ip", "in", "qp", "qn"]:
    gate = f"var_{node}"
    sheet.mim(f"Ccpl_{node}", node, gate, SIDE_COUPLE, SIDE_COUPLE, "1.2 pF, 0.6 pF in series at mid tuning")
    sheet.nmos(f"Mvar_{node}", "var_sd", gate, "var_sd", "vss", W_VARACTOR, L_VARACTOR, NG_VARACTOR,
               "inversion mode, 0.42 pF large-signal swing")
    sheet.resistor("rppd", f"Rvar_{node}", "vvar", gate, W_GATE_RES, L_GATE_RES,
                   note="20 kohm, 35 ns, well above the 8 ns of a 20 MHz ripple")

# Source and drain of all four varactors share one node, which is a virtual
# ground for both tanks. Both varactor terminals follow a supply ripple
# through capacitive dividers, because both time constants lie well above a
# 20 MHz period, so the tuning source's resistance (0 to 1 kohm) barely moves
# the ripple across the varactors. The body sits at vss, so the channel-side
# divider is set a little below the gate side, by the MIM to vss, until the
# gate ripple also cancels the body effect.
sheet.resistor("rppd", "Rtune", "vtune", "var_sd", W_TUNE_RES, L_TUNE_RES,
               note="4 kohm, 40 to 50 ns, tuning pole above 3 MHz")
sheet.mim("Ctune_vdd", "var_sd", "vdd", SIDE_TUNE_VDD, SIDE_TUNE_VDD, "4.8 pF, four coupling MIMs")
sheet.mim("Ctune_vss", "var_sd", "vss", SIDE_TUNE_VSS, SIDE_TUNE_VSS, "1.95 pF, body-effect cancel, swept at tt")

sheet.write(".")
