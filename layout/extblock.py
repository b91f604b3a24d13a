# ==============================================================================
# extblock.py   adds the kit's resistor marker layers to a Magic GDS
# ==============================================================================
# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD
# (7/0), with the body on PolyRes (128/0) between GatPoly heads. The kit's
# resistors carry EXTBlock over the whole resistor, 0.18 um beyond the poly
# (Rppd.d), and its rhigh has nSD over the same area as pSD (Rhi.c), which
# the kit's LVS needs to tell rhigh from rppd. Magic names each resistor's
# cell after its device, so the layers are added inside those cells.
# Usage: python3 layout/extblock.py IN.gds OUT.gds

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
ENCLOSURE_UM = 0.18
MARKERS = {"rppd": [EXTBLOCK], "rhigh": [EXTBLOCK, NSD]}


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    found = {device: 0 for device in MARKERS}
    for cell in layout.each_cell():
        device = cell.name.split("_")[0]
        if device not in MARKERS:
            continue
        poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
        bodies = db.Region(cell.begin_shapes_rec(layout.layer(*POLYRES)))
        resistors = (poly + bodies).merged().interacting(bodies)
        if resistors.is_empty():
            sys.exit(f"{source}: cell {cell.name} has no resistor body")
        area = resistors.sized(grow).merged()
        for marker in MARKERS[device]:
            cell.shapes(layout.layer(*marker)).insert(area)
        found[device] += 1
    if not any(found.values()):
        sys.exit(f"{source}: no rppd or rhigh found")
    layout.write(target)
    print("extblock: " + ", ".join(f"{count} {device} cells" for device, count in found.items())
          + f" in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/extblock.py IN.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])
