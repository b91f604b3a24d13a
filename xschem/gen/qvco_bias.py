# ==============================================================================
# qvco_bias.py   generator of the VCO bias block schematic
# ==============================================================================

from schematic import Sheet

sheet = Sheet("qvco_bias", [
    ("ibias", "in"), ("en", "in"), ("vtail", "out"), ("vvar", "out"), ("voff", "out"),
    ("vcmb", "out"), ("vbuf", "out"), ("vdd", "inout"), ("vss", "inout"),
])

# ------------------------------------------------------------------------------
# Reference input and NMOS sinks
# ------------------------------------------------------------------------------

# The reference current crosses R4 before its diode, so the input pin sits at
# Vgs + 50 uA x R4 above the diode's switch. That node is vvar. It follows the
# NMOS threshold as the varactors do, and the switch drop, which falls as vdd
# rises, moves it by about -6 mV/V.
sheet.resistor("rppd", "R4", "ibias", "vtail", "1u", "12u", note="3.2 kohm, vvar 0.72 V at typical")

# The diode is one finger of the tail, so the tail mirrors the reference
# current with no PMOS stage that could follow vdd. The tail is switched at
# its source in the core, so vtail is the diode node and stays biased.
sheet.nmos("M1", "vtail", "vtail", "diode_source", "vss", "2u", "0.5u", ng=1, note="50 uA, one finger of the tail")

# M27 copies one of the 140 parts of the core's tail switch (840 um, L 0.13 um),
# so the diode sees the tail's drain-source drop. The drop falls as vdd rises
# and vvar sits above it, so the switch is wide enough to keep vvar's supply
# slope within its 25 mV/V share of the pushing budget.
sheet.nmos("M27", "diode_source", "vdd", "vss", "vss", "6u", "0.13u", ng=1, note="replica of the tail switch, 3 mV")

sheet.nmos("M2", "pa", "vtail", "m2_source", "vss", "2u", "0.5u", ng=1, note="50 uA into the PMOS diode")
sheet.nmos("M4", "vcmb", "vtail", "m4_source", "vss", "0.4u", "0.5u", ng=1, note="10 uA, common-mode drop")

# The sinks get the same switch drop at the same current density.
sheet.nmos("M28", "m2_source", "vdd", "vss", "vss", "6u", "0.13u", ng=1, note="switch drop for M2")
sheet.nmos("M30", "m4_source", "vdd", "vss", "vss", "1.2u", "0.13u", ng=1, note="switch drop for M4")

# ------------------------------------------------------------------------------
# Enable inverter
# ------------------------------------------------------------------------------

sheet.pmos("M5", "enb", "en", "vdd", "vdd", "1u", "0.13u", note="minimum inverter")
sheet.nmos("M6", "enb", "en", "vss", "vss", "0.5u", "0.13u", note="minimum inverter")

# ------------------------------------------------------------------------------
# Buffer bias, gated by en
# ------------------------------------------------------------------------------

# A 20 MHz supply ripple on vbuf moves both buffer tails, and so the output
# amplitude. The PMOS pair is long for a high output resistance and large so
# that its gate charge holds pa to vdd. With the 1 um buffer tails this
# halved that ripple.
sheet.pmos("M7", "pa", "pa", "vdd", "vdd", "160u", "4u", ng=8, note="50 uA diode, PMOS unit 160u/4u")
sheet.pmos("M12", "ba", "pa", "vdd", "vdd", "160u", "4u", ng=8, note="50 uA, 1 unit")
sheet.pmos("M13", "vbuf", "enb", "ba", "vdd", "4u", "0.13u", note="series switch")
sheet.nmos("M14", "vbuf", "vcmb", "bt", "vss", "1.5u", "0.13u", note="one pair slice at the buffer current density")
sheet.nmos("M15", "bt", "vbuf", "vss", "vss", "8u", "1u", ng=1,
           note="buffer tail unit, drain at the buffer tail voltage")
sheet.nmos("M16", "vbuf", "enb", "vss", "vss", "2u", "0.13u", note="holds the buffer tails off")

# ------------------------------------------------------------------------------
# Buffer input common mode
# ------------------------------------------------------------------------------

# R1 carries M4's 10 uA. Its drop spreads by a factor of 1.4 over the corners,
# so it is centred at 0.15 V to stay inside the 0.1 to 0.2 V window.
sheet.resistor("rppd", "R1", "vdd", "vcmb", "1u", "54u", note="14 kohm, vcmb 0.15 V below vdd")
sheet.mim("C1", "vcmb", "vss", "26u", "26u", note="1 pF, holds vcmb against gate kickback")

# ------------------------------------------------------------------------------
# Tuning references
# ------------------------------------------------------------------------------

sheet.resistor("rppd", "R3", "ibias", "vvar", "1u", "100u", note="26 kohm filter, carries no DC")
sheet.nmos("M21", "vss", "vvar", "vss", "vss", "640u", "10u", ng=32, note="78 pF MOS filter capacitor, pole near 80 kHz")

# voff is a second filtered copy of the reference input node. A PMOS mirror
# into a resistor had 0.3 V or less across it at 1.08 V and moved voff by 48
# to 234 mV/V; the bank's hold resistors draw no DC, so the copy needs none.
sheet.resistor("rppd", "R6", "ibias", "voff", "1u", "100u", note="26 kohm filter, carries no DC")
sheet.mim("C2", "voff", "vss", "26u", "26u", note="1 pF, holds voff while bank bits switch")

sheet.write(".")
