# ==============================================================================
# qvco_core.py   generator of the quadrature VCO core schematic
# ==============================================================================

import textwrap
from functools import partial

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
# Placement
# ------------------------------------------------------------------------------

# Each core is drawn about its own centre, CORE_X from the middle of the sheet,
# with its p node outside and its n node towards the middle. The I core is on
# the left, the Q core mirrors it on the right. Places are given for the p
# half of a core, in a frame whose x grows towards the middle of the sheet.
CORE_X = 380

Y_PIN   = 40
Y_TAP   = 90
Y_VAR   = 200
Y_NODE  = 340
Y_GATE  = 500
Y_CROSS = Y_GATE - 60
Y_TAIL  = Y_GATE + 70
Y_BIAS  = Y_TAIL + 70
Y_EN    = Y_TAIL + 170
Y_VSS   = Y_TAIL + 230


def mirrored(node):
    """Number of mirror images between the p half of the I core and node."""
    return (node[0] == "q") + (node[1] == "n")


def point(node, x, y):
    if node[1] == "n":
        x = -x
    return (x - CORE_X if node[0] == "i" else CORE_X - x), y


def at(node, x, y, flip=0, rot=0):
    return (*point(node, x, y), rot, (flip + mirrored(node)) % 2)


def side(node, towards):
    """Label side in the sheet for a side given in the frame of the p half."""
    if mirrored(node) % 2 == 0:
        return towards
    return "right" if towards == "left" else "left"


# ------------------------------------------------------------------------------
# Switching and coupling pairs
# ------------------------------------------------------------------------------

notes = [("Msw", "gm x Rp = 2.7 at ss, 1.08 V, 105 C, coil Q 7.7"),
         ("Mcpl", "m = 0.61, 3.6 dB more shared-tail IMRR than 0.45, wrong start still recovers"),
         ("Rcg", "125 ohm, coupling phase lag")]

for name, drain, gate in [("ip", "ip", "in"), ("in", "in", "ip"), ("qp", "qp", "qn"), ("qn", "qn", "qp")]:
    sheet.nmos(f"Msw_{name}", drain, gate, "tail", "vss", W_SWITCH, L_PAIR, NG_SWITCH,
               at=at(name, -60, Y_GATE, flip=1))
# The gate resistor and the coupling device's gate capacitance delay the
# coupling current. The lag adds negative conductance to the I-leading mode
# and takes it from the Q-leading one, so a start in the wrong sequence dies.
for name, drain, gate in [("ip", "ip", "qp"), ("in", "in", "qn"), ("qp", "qp", "in"), ("qn", "qn", "ip")]:
    sheet.nmos(f"Mcpl_{name}", drain, f"cg_{name}", "tail", "vss", W_COUPLE, L_PAIR, NG_COUPLE,
               at=at(name, -220, Y_GATE, flip=1))
    sheet.resistor("rppd", f"Rcg_{name}", gate, f"cg_{name}", W_LAG_RES, L_LAG_RES,
                   at=at(name, -200, Y_GATE - 90))

# ------------------------------------------------------------------------------
# Shared tail
# ------------------------------------------------------------------------------

notes += [("Mtail", f"{TAIL_FINGERS} fingers of 2 um, each the bias diode at 50 uA"),
          ("Mtail_switch", "15 um fingers, 3 mV at 7 mA, copied at 6 um by the bias diode's own switch")]

sheet.nmos("Mtail", "tail", "vtail", "tail_source", "vss", f"{2 * TAIL_FINGERS}u", "0.5u", TAIL_FINGERS,
           at=(-20, Y_BIAS, 0, 0))

# The tail is switched at its source, so its gate stays biased while en is
# low and the enable edge draws no charge from the reference diode.
sheet.nmos("Mtail_switch", "tail_source", "en", "vss", "vss", W_SWITCH_TAIL, "0.13u", NG_SWITCH_TAIL,
           at=(-20, Y_EN, 0, 0))

# ------------------------------------------------------------------------------
# Varactors
# ------------------------------------------------------------------------------

notes += [("Ccpl", "1.2 pF, 0.6 pF in series at mid tuning"),
          ("Mvar", "inversion mode, 0.42 pF large-signal swing"),
          ("Rvar", "20 kohm, 35 ns, well above the 8 ns of a 20 MHz ripple")]

for node in ["ip", "in", "qp", "qn"]:
    gate = f"var_{node}"
    sheet.mim(f"Ccpl_{node}", node, gate, SIDE_COUPLE, SIDE_COUPLE, at=at(node, -190, Y_TAP + 30))
    sheet.nmos(f"Mvar_{node}", "var_sd", gate, "var_sd", "vss", W_VARACTOR, L_VARACTOR, NG_VARACTOR,
               at=at(node, -110, Y_VAR))
    sheet.resistor("rppd", f"Rvar_{node}", "vvar", gate, W_GATE_RES, L_GATE_RES,
                   at=at(node, -190, Y_VAR + 70, rot=2))
    sheet.place_caption(f"Mvar_{node}", 28, -76)

# Source and drain of all four varactors share one node, which is a virtual
# ground for both tanks. Both varactor terminals follow a supply ripple
# through capacitive dividers, because both time constants lie well above a
# 20 MHz period, so the tuning source's resistance (0 to 1 kohm) barely moves
# the ripple across the varactors. The body sits at vss, so the channel-side
# divider is set a little below the gate side, by the MIM to vss, until the
# gate ripple also cancels the body effect.
notes += [("Rtune", "4 kohm, 40 to 50 ns, tuning pole above 3 MHz"),
          ("Ctune_vdd", "4.8 pF, four coupling MIMs"),
          ("Ctune_vss", "1.95 pF, body-effect cancel, swept at tt")]

sheet.resistor("rppd", "Rtune", "vtune", "var_sd", W_TUNE_RES, L_TUNE_RES, at=(-30, Y_TAP + 20, 0, 0))
sheet.mim("Ctune_vdd", "var_sd", "vdd", SIDE_TUNE_VDD, SIDE_TUNE_VDD, at=(30, Y_VAR + 30, 0, 0))
sheet.mim("Ctune_vss", "var_sd", "vss", SIDE_TUNE_VSS, SIDE_TUNE_VSS, at=(30, Y_VAR + 130, 0, 0))

# ------------------------------------------------------------------------------
# Wires of each core
# ------------------------------------------------------------------------------

tail_taps = []
for node in ["ip", "in", "qp", "qn"]:
    here = partial(point, node)

    # drains up to the tank node and its pin
    sheet.wire((f"Mcpl_{node}", "D"), here(-240, Y_NODE), here(-80, Y_NODE))
    sheet.wire((f"Msw_{node}", "D"), here(-80, Y_CROSS), here(-80, Y_NODE))
    sheet.wire(here(-240, Y_NODE), here(-240, Y_TAP), here(-240, Y_PIN))
    sheet.place_pin(node, *here(-240, Y_PIN), side(node, "right"))

    # cross-coupled gates
    sheet.wire(here(-80, Y_CROSS), here(-20, Y_CROSS), here(20, Y_GATE), here(40, Y_GATE))

    # coupling gate through its lag resistor
    sheet.wire((f"Rcg_{node}", "M"), here(-200, Y_GATE - 30), (f"Mcpl_{node}", "G"))
    sheet.label(f"cg_{node}", *here(-200, Y_GATE - 30), side(node, "right"))
    sheet.tag(f"Rcg_{node}", "P", side(node, "left"))

    # sources down to the shared tail
    for device in (f"Mcpl_{node}", f"Msw_{node}"):
        x, y = sheet.pin(device, "S")
        sheet.wire((x, y), (x, Y_TAIL))
        tail_taps.append(x)
        sheet.tag(device, "B", side(node, "left"))

    # varactor, its coupling MIM and its bias resistor
    sheet.wire(here(-240, Y_TAP), (f"Ccpl_{node}", "c0"))
    sheet.wire((f"Ccpl_{node}", "c1"), here(-190, Y_VAR), (f"Mvar_{node}", "G"))
    sheet.wire(here(-190, Y_VAR), here(-190, Y_VAR + 20), (f"Rvar_{node}", "M"))
    sheet.label(f"var_{node}", *here(-190, Y_VAR + 20), side(node, "right"))
    sheet.tag(f"Rvar_{node}", "P", side(node, "left"))
    sheet.wire((f"Mvar_{node}", "D"), here(-40, Y_VAR - 30), here(-40, Y_VAR + 30), (f"Mvar_{node}", "S"))
    sheet.tag(f"Mvar_{node}", "B", side(node, "right"))
    sheet.wire(here(-40, Y_VAR + 30), here(0, Y_VAR + 30))
    if node[1] == "p":
        sheet.wire(here(0, Y_VAR + 30), here(0, Y_VAR + 60))
        sheet.label("var_sd", *here(0, Y_VAR + 60), side(node, "right"))

# ------------------------------------------------------------------------------
# Wires of the tail and the tuning network
# ------------------------------------------------------------------------------

tail_taps = sorted(tail_taps + [0])
for left, right in zip(tail_taps, tail_taps[1:]):
    sheet.wire((left, Y_TAIL), (right, Y_TAIL))
sheet.label("tail", tail_taps[0], Y_TAIL, "left")
sheet.wire(("Mtail", "D"), (0, Y_TAIL))
sheet.wire(("Mtail", "S"), (0, Y_TAIL + 120), ("Mtail_switch", "D"))
sheet.label("tail_source", 0, Y_TAIL + 120, "left")
sheet.wire(("Mtail", "G"), (-120, Y_BIAS))
sheet.wire(("Mtail_switch", "G"), (-120, Y_EN))
sheet.wire(("Mtail_switch", "S"), (0, Y_VSS))
sheet.tag("Mtail", "B", "right")
sheet.tag("Mtail_switch", "B", "right")

sheet.wire((-30, Y_PIN), ("Rtune", "P"))
sheet.wire(("Rtune", "M"), (-30, Y_VAR), ("Ctune_vdd", "c0"))
sheet.wire((-30, Y_VAR), (-30, Y_VAR + 100), ("Ctune_vss", "c0"))
sheet.label("var_sd", -30, Y_VAR + 100, "left")
sheet.tag("Ctune_vdd", "c1", "right")
sheet.tag("Ctune_vss", "c1", "right")

sheet.place_pin("vtail", -120, Y_BIAS, "left")
sheet.place_pin("en", -120, Y_EN, "left")
sheet.place_pin("vss", 0, Y_VSS, "right")
sheet.place_pin("vtune", -30, Y_PIN, "left")
sheet.place_pin("vdd", 0, Y_PIN, "right")
sheet.place_pin("vvar", 60, Y_PIN, "right")

# ------------------------------------------------------------------------------
# Notes
# ------------------------------------------------------------------------------

def note_block(x, y, rows):
    for group, text in rows:
        sheet.text(x, y, group)
        for line in textwrap.wrap(text, 56):
            sheet.text(x + 100, y, line)
            y += 14
        y += 4


note_block(-CORE_X - 330, Y_TAIL + 40, [("Sizes", "W/L in um with ng fingers, MIM sides in um")] + notes[:5])
note_block(CORE_X - 230, Y_TAIL + 40, notes[5:])

sheet.title_at = (-CORE_X - 320, Y_PIN - 100)
sheet.write(".")
