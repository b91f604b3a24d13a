# ==============================================================================
# extblock.py   adds EXTBlock over the rppd resistors of a Magic GDS
# ==============================================================================
# Magic writes rppd without EXTBlock (111/0), and its body on PolyRes (128/0)
# between GatPoly heads. The kit's rppd carries EXTBlock over the whole
# resistor, 0.18 um beyond the poly (Rppd.d).
# Usage: python3 layout/extblock.py IN.gds OUT.gds

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    resistors = (poly + bodies).merged().interacting(bodies)
    if resistors.is_empty():
        sys.exit(f"{source}: no rppd found")
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    top.shapes(layout.layer(*EXTBLOCK)).insert(resistors.sized(grow).merged())
    layout.write(target)
    print(f"extblock: {resistors.count()} resistors in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/extblock.py IN.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])
