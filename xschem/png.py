# ==============================================================================
# png.py   picture of a leaf schematic for the documentation
# ==============================================================================
# Run from the project root: python3 xschem/png.py xschem/qvco_core.sch doc/qvco_core_schematic.png

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

WIDTH  = 1000
HEIGHT = 700
MARGIN = 0.02

NUMBER = r"-?[0-9.]+(?:e-?[0-9]+)?"


def need(tool, hint=""):
    if shutil.which(tool) is None:
        sys.exit(f"png.py: {tool} not found{hint}")


def content(svg):
    """Box around what is drawn, as xmin, ymin, xmax, ymax."""
    xs, ys = [], []
    for path in re.findall(r'<path [^>]*d="([^"]*)"', svg):
        for command, arguments in re.findall(r"([A-Za-z])([^A-Za-z]*)", path):
            numbers = [float(n) for n in re.findall(NUMBER, arguments)]
            if command == "A":
                numbers = numbers[5:7]
            xs += numbers[0::2]
            ys += numbers[1::2]
    for x, y, r in re.findall(rf'<circle [^>]*cx="({NUMBER})" cy="({NUMBER})" r="({NUMBER})"', svg):
        xs += [float(x) - float(r), float(x) + float(r)]
        ys += [float(y) - float(r), float(y) + float(r)]
    for size, x, y, text in re.findall(
            rf'<text [^>]*font-size="({NUMBER})" transform="translate\(({NUMBER}), ({NUMBER})\)" >([^<]*)</text>', svg):
        size, x, y = float(size), float(x), float(y)
        xs += [x, x + 0.6 * size * len(text)]
        ys += [y - size, y + 0.3 * size]
    return min(xs), min(ys), max(xs), max(ys)


def crop(svg):
    """Fits the view to the drawing at the picture's aspect ratio.

    xschem zooms to a box that still holds the kit's hidden device texts,
    which leaves the drawing small in the picture, so the box is taken from
    the SVG itself.
    """
    x1, y1, x2, y2 = content(svg)
    margin = MARGIN * max(x2 - x1, y2 - y1)
    x1, y1, x2, y2 = x1 - margin, y1 - margin, x2 + margin, y2 + margin
    width, height = x2 - x1, y2 - y1
    if width * HEIGHT > height * WIDTH:
        height = width * HEIGHT / WIDTH
    else:
        width = height * WIDTH / HEIGHT
    x1, y1 = (x1 + x2 - width) / 2, (y1 + y2 - height) / 2
    svg = re.sub(r'<rect class="l0"[^>]*/>\n', "", svg, count=1)
    return re.sub(r'width="[0-9]+" height="[0-9]+"',
                  f'width="{WIDTH}" height="{HEIGHT}" viewBox="{x1:.2f} {y1:.2f} {width:.2f} {height:.2f}"',
                  svg, count=1)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 xschem/png.py SCHEMATIC PNG")
    schematic, picture = Path(sys.argv[1]), Path(sys.argv[2])
    need("xschem")
    need("rsvg-convert", ", it comes with Debian's librsvg2-bin")
    if "PDK_ROOT" not in os.environ:
        sys.exit("png.py: PDK_ROOT is not set")
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    # xschem writes SVG without a display, while its PNG export needs an X server
    with tempfile.TemporaryDirectory() as folder:
        svg = Path(folder) / "schematic.svg"
        subprocess.run(["xschem", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set dark_colorscheme 0",
                        "--svg", "--plotfile", str(svg), str(schematic)],
                       stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, check=True)
        if not svg.exists():
            sys.exit(f"png.py: xschem wrote no SVG for {schematic}")
        svg.write_text(crop(svg.read_text()))
        picture.parent.mkdir(parents=True, exist_ok=True)
        subprocess.run(["rsvg-convert", "-w", str(WIDTH), "-h", str(HEIGHT), "-b", "white",
                        "-o", str(picture), str(svg)], check=True)


if __name__ == "__main__":
    main()
