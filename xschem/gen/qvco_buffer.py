# ==============================================================================
# qvco_buffer.py   generator of the CML output buffer schematic
# ==============================================================================

from schematic import Sheet

sheet = Sheet("qvco_buffer", [
    ("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"),
    ("vcmb", "in"), ("vbuf", "in"), ("vdd", "inout"), ("vss", "inout"),
])

# ------------------------------------------------------------------------------
# Input coupling
# ------------------------------------------------------------------------------

sheet.mim("C1", "inp", "gp", "10u", "10u", note="150 fF, about 0.75 of the tank swing reaches the gate")
sheet.mim("C2", "inn", "gn", "10u", "10u", note="150 fF, about 0.75 of the tank swing reaches the gate")
sheet.resistor("rhigh", "R1", "vcmb", "gp", "0.5u", "11u", note="32 kohm, coupling time constant 6 ns")
sheet.resistor("rhigh", "R2", "vcmb", "gn", "0.5u", "11u", note="32 kohm, coupling time constant 6 ns")

# ------------------------------------------------------------------------------
# Switching pair and loads
# ------------------------------------------------------------------------------

sheet.nmos("M1", "outn", "gp", "tail", "vss", "30u", "0.13u", ng=6, note="1 mA per side, low Vgs keeps the tail saturated at ss")
sheet.nmos("M2", "outp", "gn", "tail", "vss", "30u", "0.13u", ng=6, note="1 mA per side, low Vgs keeps the tail saturated at ss")
sheet.resistor("rppd", "R3", "vdd", "outn", "4u", "4.8u", note="330 ohm, 0.66 V peak differential when fully switched")
sheet.resistor("rppd", "R4", "vdd", "outp", "4u", "4.8u", note="330 ohm, 0.66 V peak differential when fully switched")

# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------

# The 1 um length lowers the tail's output conductance and filters vbuf with
# its gate charge, against supply ripple on the output amplitude. Longer
# still would slow vbuf after the enable edge.
sheet.nmos("M3", "tail", "vbuf", "vss", "vss", "320u", "1u", ng=40,
           note="2 mA, 40 fingers of the 8u/1u unit mirrored at 50 uA in the bias block")

sheet.write(".")
