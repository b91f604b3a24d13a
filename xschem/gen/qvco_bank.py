# ==============================================================================
# qvco_bank.py   generator of the switched MIM bank schematic
# ==============================================================================

from schematic import Sheet

PORTS = [
    ("tp", "inout"), ("tn", "inout"),
    ("b0", "in"), ("b1", "in"), ("b2", "in"), ("b3", "in"), ("b4", "in"),
    ("voff", "in"), ("vdd", "inout"), ("vss", "inout"),
]

# ------------------------------------------------------------------------------
# Unit cell and fixed part
# ------------------------------------------------------------------------------

BITS         = 5
UNIT_MIM     = "5.67u"     # square side of one unit plate
UNIT_SWITCH  = "32u"       # total width of one unit switch
UNIT_FINGERS = 8
FIXED_MIM    = "19.95u"    # square side of the fixed plate per node
BIAS_LENGTH  = "30u"       # rhigh hold resistor, 0.5 um wide

sheet = Sheet("qvco_bank", PORTS)

# fixed part
for tank in ("tp", "tn"):
    sheet.mim(f"CF_{tank}", tank, "vss", FIXED_MIM, FIXED_MIM,
              note="600 fF, centres code 16 at 2.44 GHz with the drawn core")

# ------------------------------------------------------------------------------
# Binary weighted bits
# ------------------------------------------------------------------------------

for bit in range(BITS):
    code, inverted, gate, bias = f"b{bit}", f"bn{bit}", f"g{bit}", f"off{bit}"
    left, right = f"na{bit}", f"nb{bit}"

    # gate drive from the code pin
    sheet.pmos(f"MPI{bit}", inverted, code, "vdd", "vdd", "1u", "0.13u",
               note="input buffer, static")
    sheet.nmos(f"MNI{bit}", inverted, code, "vss", "vss", "0.5u", "0.13u",
               note="input buffer, static")
    sheet.pmos(f"MPG{bit}", gate, inverted, "vdd", "vdd", "2u", "0.13u",
               note="holds the switch gates at vdd")
    sheet.nmos(f"MNG{bit}", gate, inverted, "vss", "vss", "1u", "0.13u",
               note="holds the switch gates at vss")

    # The off level comes from voff, not from vdd, so the junction
    # capacitance of an open bit does not move with the supply.
    sheet.pmos(f"MPB{bit}", bias, gate, "voff", "vdd", "1u", "0.13u",
               note="passes voff to an open bit, no dc load")
    sheet.nmos(f"MNB{bit}", bias, gate, "vss", "vss", "0.5u", "0.13u",
               note="grounds the switch nodes of a closed bit")
    sheet.resistor("rhigh", f"RA{bit}", left, bias, "0.5u", BIAS_LENGTH,
                   note="about 90 kohm, far above the node reactance")
    sheet.resistor("rhigh", f"RB{bit}", right, bias, "0.5u", BIAS_LENGTH,
                   note="about 90 kohm, far above the node reactance")

    # Each bit's units are one kit device with m set to their count, which
    # simulates as the units in parallel and keeps each unit's junction and
    # plate resistance. Kit devices only: the project's own cells take no m.
    units = 2 ** bit
    sheet.mim(f"CA{bit}", "tp", left, UNIT_MIM, UNIT_MIM, note=f"{units} unit plates of 49 fF", m=units)
    sheet.mim(f"CB{bit}", "tn", right, UNIT_MIM, UNIT_MIM, note=f"{units} unit plates of 49 fF", m=units)
    sheet.nmos(f"MS{bit}", left, gate, right, "vss", UNIT_SWITCH, "0.13u", ng=UNIT_FINGERS, m=units,
               note="unit switch, 20 ohm on, on-state Q above 50 at ss")

sheet.write(".")
