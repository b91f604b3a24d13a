# ==============================================================================
# schematic.py   writes xschem leaf schematics and symbols
# ==============================================================================
"""A leaf cell is described as a list of kit devices with their nets.

By default each device is placed on a grid and every pin gets a net label, so
the connectivity is by label only and the drawing stays regular. The reason
for each size is written as a text beside its device.

A device given a place (at=(x, y, rot, flip)) gets no labels and no note.
The generator then draws its wires and labels itself, and the kit's texts of
the device give way to a short caption of its name and size.
"""

from pathlib import Path

HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"

# ------------------------------------------------------------------------------
# Kit symbols and their pin offsets
# ------------------------------------------------------------------------------

PINS = {
    "sg13_lv_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13_lv_pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "cap_cmim":     {"c0": (0, -30), "c1": (0, 30)},
    "cap_cpara":    {"c0": (0, -30), "c1": (0, 30)},
    "rppd":         {"P": (0, -30), "M": (0, 30)},
    "rhigh":        {"P": (0, -30), "M": (0, 30)},
}

PITCH_X = 420
PITCH_Y = 260
COLUMNS = 6

CAPTION_SIZE  = 0.25
CAPTION_PITCH = 14


def turn(dx, dy, rot, flip):
    """Offset of a symbol point after xschem's flip and rotation."""
    if flip:
        dx = -dx
    for _ in range(rot):
        dx, dy = -dy, dx
    return dx, dy


def microns(value):
    return value[:-1] if value.endswith("u") else value


class Sheet:
    def __init__(self, cell, ports):
        """ports: list of (name, direction) with direction in, out or inout."""
        self.cell = cell
        self.ports = ports
        self.items = []
        self.slot = 0
        self.places = {}
        self.wires = []
        self.labels = []
        self.texts = []
        self.pin_places = {}
        self.caption_places = {}
        self.title_at = (200, 20)

    def _place(self):
        column, row = self.slot % COLUMNS, self.slot // COLUMNS
        self.slot += 1
        return 200 + column * PITCH_X, 200 + row * PITCH_Y

    def _add(self, symbol, attributes, nets, note, at=None, caption=()):
        if at is None:
            x, y = self._place()
            self.items.append((symbol, x, y, attributes, nets, note, None))
            return
        x, y, rot, flip = at
        self.places[caption[0]] = (symbol, x, y, rot, flip, nets)
        self.items.append((symbol, x, y, attributes + " hide_texts=true", nets, "", (rot, flip, caption)))

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    def nmos(self, name, d, g, s, b, w, l, ng=1, note="", m=1, at=None):
        attributes = f"name={name} l={l} w={w} ng={ng} m={m} model=sg13_lv_nmos spiceprefix=X"
        caption = [name, f"{microns(w)}/{microns(l)}", f"ng={ng}"]
        self._add("sg13_lv_nmos", attributes, {"D": d, "G": g, "S": s, "B": b}, note, at, caption)

    def pmos(self, name, d, g, s, b, w, l, ng=1, note="", at=None):
        attributes = f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X"
        caption = [name, f"{microns(w)}/{microns(l)}", f"ng={ng}"]
        self._add("sg13_lv_pmos", attributes, {"D": d, "G": g, "S": s, "B": b}, note, at, caption)

    def mim(self, name, top, bottom, w, l, note="", m=1, at=None):
        attributes = f"name={name} model=cap_cmim w={w} l={l} m={m} spiceprefix=X"
        caption = [name, f"{microns(w)} x {microns(l)}"]
        self._add("cap_cmim", attributes, {"c0": top, "c1": bottom}, note, at, caption)

    def resistor(self, kind, name, plus, minus, w, l, b=0, body="vss", note="", at=None):
        value = ('value=\\"expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 )'
                 ' + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )\\"') if kind == "rppd" else ""
        attributes = f"name={name} w={w} l={l} model={kind} body={body} spiceprefix=X b={b} m=1 {value}".strip()
        self._add(kind, attributes, {"P": plus, "M": minus}, note, at, [name, f"{microns(w)}/{microns(l)}"])

    # --------------------------------------------------------------------------
    # Drawing of placed devices
    # --------------------------------------------------------------------------

    def pin(self, name, pin):
        """Sheet position of a pin of a placed device."""
        symbol, x, y, rot, flip, _ = self.places[name]
        dx, dy = turn(*PINS[symbol][pin], rot, flip)
        return x + dx, y + dy

    def wire(self, *points):
        """Polyline through points, each (x, y) or (device, pin)."""
        points = [self.pin(*point) if isinstance(point[0], str) else point for point in points]
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wires.append((x1, y1, x2, y2))

    def label(self, net, x, y, side="left"):
        self.labels.append((x, y, net, 1 if side == "right" else 0))

    def tag(self, name, pin, side="left"):
        """Label on a pin of a placed device, carrying that pin's own net."""
        self.label(self.places[name][5][pin], *self.pin(name, pin), side)

    def text(self, x, y, text, size=CAPTION_SIZE, align="left"):
        self.texts.append((x, y, text, size, 1 if align == "right" else 0))

    def place_caption(self, name, dx, dy):
        """Caption rows stacked from dx, dy, in the device's unflipped frame."""
        self.caption_places[name] = (dx, dy)

    def place_pin(self, port, x, y, side="left"):
        """Pin symbol at x, y, with its body on the given side of the point."""
        direction = dict(self.ports)[port]
        # the input pin's body lies left of its point, the others' right
        flip = (side == "left") != (direction == "in")
        self.pin_places[port] = (x, y, int(flip))

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    def schematic(self):
        lines = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
        title_x, title_y = self.title_at
        lines.append(f"T {{{self.cell}  (generated by xschem/gen/{self.cell}.py)}} {title_x} {title_y} 0 0 0.5 0.5 {{}}\n")
        symbols = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
        for index, (port, direction) in enumerate(self.ports):
            x, y, flip = self.pin_places.get(port, (40, 100 + index * 40, 0))
            lines.append(f"C {{{symbols[direction]}}} {x} {y} 0 {flip} {{name=p{index} lab={port}}}\n")
        label = 0
        for symbol, x, y, attributes, nets, note, place in self.items:
            if place is not None:
                rot, flip, caption = place
                lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} {rot} {flip} {{{attributes}}}\n")
                lines.extend(self._caption(symbol, x, y, flip, caption))
                continue
            lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{{attributes}}}\n")
            for pin, net in nets.items():
                dx, dy = PINS[symbol][pin]
                flip = 1 if dx < 0 else 0
                lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}\n")
                label += 1
            if note:
                lines.append(f"T {{{note}}} {x + 40} {y - 60} 0 0 0.22 0.22 {{}}\n")
        for x1, y1, x2, y2 in self.wires:
            lines.append(f"N {x1} {y1} {x2} {y2} {{}}\n")
        for x, y, net, flip in self.labels:
            lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}\n")
            label += 1
        for x, y, text, size, flip in self.texts:
            lines.append(f"T {{{text}}} {x} {y} 0 {flip} {size} {size} {{}}\n")
        return "".join(lines)

    def _caption(self, symbol, x, y, flip, caption):
        """Name and size beside a placed device, on its drain and source side."""
        place = self.caption_places.get(caption[0])
        if place is not None:
            rows = [(place[0], place[1] + CAPTION_PITCH * i, text) for i, text in enumerate(caption)]
        elif symbol.startswith("sg13"):
            # a gap is left for the body label
            rows = [(28, -34, caption[0])] + [(28, 8 + CAPTION_PITCH * i, text) for i, text in enumerate(caption[1:])]
        else:
            rows = [(12, -26 + CAPTION_PITCH * i, text) for i, text in enumerate(caption)]
        side = -1 if flip else 1
        return [f"T {{{text}}} {x + side * dx} {y + dy} 0 {flip} {CAPTION_SIZE} {CAPTION_SIZE} {{}}\n"
                for dx, dy, text in rows]

    def symbol(self):
        inputs = [p for p in self.ports if p[1] == "in"]
        others = [p for p in self.ports if p[1] != "in"]
        height = 20 * max(len(inputs), len(others), 1) + 20
        lines = [HEADER, 'G {}\nK {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}\n']
        lines.append(f"L 4 -100 -10 100 -10 {{}}\nL 4 -100 {height} 100 {height} {{}}\n")
        lines.append(f"L 4 -100 -10 -100 {height} {{}}\nL 4 100 -10 100 {height} {{}}\n")
        lines.append("T {@symname} -60 -30 0 0 0.3 0.3 {}\nT {@name} 60 -30 0 0 0.2 0.2 {}\n")
        # pins in port order, which sets the netlist's port order
        slots = {"left": 0, "right": 0}
        for port, direction in self.ports:
            side = -1 if direction == "in" else 1
            key = "left" if side < 0 else "right"
            x, y = side * 120, 10 + slots[key] * 20
            slots[key] += 1
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}\n")
            lines.append(f"L 7 {x} {y} {side * 100} {y} {{}}\n")
            anchor = -95 if side < 0 else 40
            lines.append(f"T {{{port}}} {anchor} {y - 6} 0 0 0.2 0.2 {{}}\n")
        return "".join(lines)

    def write(self, folder):
        folder = Path(folder)
        (folder / f"{self.cell}.sch").write_text(self.schematic())
        (folder / f"{self.cell}.sym").write_text(self.symbol())
