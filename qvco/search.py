# ==============================================================================
# search.py   bank code search, tuning range, pushing and IMRR runs
# ==============================================================================
"""Command benches that simulate the whole QVCO several times at one corner.

Each run is a transient of the top level from its operating point with the
enable high, or an .ac with the enable low for the tank capacitance. The
decks include the corner's header and cell netlist that signoff writes, so
every run is at the same corner and on the same netlists as the plain decks.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from qvco import measure

ROOT = Path(__file__).resolve().parent.parent
BAND_LOW_MHZ = 2400.0
BAND_HIGH_MHZ = 2480.0
BAND_MID_MHZ = 2440.0
VTUNE_LOW = 0.2
VTUNE_HIGH = 0.9
EXTRA_CAP_SHARE = 0.005
CODES = 32
STEP_SHARE = 0.0059         # frequency step per code as a share of f, from the bank LSB over the tank
PUSH_STEP_V = 0.05
COIL_NH = 3.0

# typical kit MIM: 1.5 fF/um2 and 0.04 fF/um of perimeter
MIM_AREA_FF = 1.5
MIM_EDGE_FF = 0.04


class RunError(Exception):
    """A simulation failed or gave no usable figure."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

class Corner:
    def __init__(self, environ=os.environ):
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.name = environ.get("SIGNOFF_CORNER", "corner")
        except (KeyError, ValueError) as error:
            raise RunError(f"signoff environment incomplete: {error}") from error
        self.count = 0

    def deck(self, title, code, vtune, control, vdd=None, en_low=0, extra_lines=(), netlist=None):
        lines = [f"{title}",
                 f".include {self.header}",
                 f".include {netlist or self.netlist}",
                 f".include {ROOT / 'spice' / 'qvco.spice'}",
                 f".param vtune_v = {vtune:.6f}",
                 f".param code = {int(code)}",
                 f".param en_low = {int(en_low)}",
                 ".param t_en = 1u" if en_low else ".param t_en = 0"]
        if vdd is not None:
            lines.append(f".param vdd = {vdd:.6f}")
        lines.append(f".include {ROOT / 'benches' / 'harness.spice'}")
        lines += list(extra_lines)
        lines += [".control", "set num_threads=1", control, ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, text, name):
        self.count += 1
        folder = self.folder / f"{self.count:02d}_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "run.sp"
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                capture_output=True, text=True)
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "fatal error" in result.stdout:
            raise RunError(f"ngspice failed in {folder}")
        return folder


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

TRAN = """save ioutp ioutn qoutp qoutn
tran 5p {stop}n
set wr_singlescale
set wr_vecnames
wrdata out.txt ioutp ioutn qoutp qoutn"""


def oscillate(corner, code, vtune, vdd=None, stop_ns=30, settle_ns=None, cycles=None,
              extra_lines=(), netlist=None, label=""):
    """Frequency (MHz) and quadrature of one run from the operating point."""
    name = f"code{code}_vt{vtune:.3f}" + (f"_vdd{vdd:.3f}" if vdd is not None else "") + label
    text = corner.deck(f"search run {name}", code, vtune, TRAN.format(stop=stop_ns), vdd=vdd,
                       extra_lines=extra_lines, netlist=netlist)
    folder = corner.run(text, name)
    waves = measure.read_wrdata(folder / "out.txt")
    time = waves["time"]
    i_signal = measure.differential(waves, "ioutp", "ioutn")
    q_signal = measure.differential(waves, "qoutp", "qoutn")
    start = (settle_ns if settle_ns is not None else stop_ns - 10) * 1e-9
    mask = time >= start
    try:
        result = measure.quadrature(time[mask], i_signal[mask], q_signal[mask],
                                    cycles=cycles or measure.SEQUENCE_CYCLES)
    except measure.MeasureError as error:
        raise RunError(f"{name}: {error}") from error
    print(f"# {name}: {result.f_hz / 1e6:.2f} MHz, I {result.amp_i * 1e3:.0f} mV, "
          f"Q {result.amp_q * 1e3:.0f} mV, phase {result.phase_deg:.2f} deg, IMRR {result.imrr_db:.2f} dB")
    return result


def tank_capacitance(corner, code):
    """Differential capacitance of the I tank at code, from .ac with the enable low.

    The susceptance across ip-in is fitted to w C - 1 / (w L); the fitted L
    must come back as the coil's 3.0 nH, or the fit is refused.
    """
    control = """ac lin 11 2.2e9 2.7e9
let ydiff = 1/(v(xdut.ip)-v(xdut.in))
let yreal = real(ydiff)
let yimag = imag(ydiff)
set wr_singlescale
set wr_vecnames
wrdata ac.txt yreal yimag"""
    text = corner.deck(f"tank capacitance at code {code}", code, 0.55, control, en_low=1,
                       extra_lines=["Itest xdut.in xdut.ip dc 0 ac 1"])
    folder = corner.run(text, f"tank_code{code}")
    return fit_tank(folder / "ac.txt")


def fit_tank(path):
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"{path}: {error}") from error
    if rows.shape[0] < 3 or rows.shape[1] != 3:
        raise RunError(f"{path}: expected frequency, real and imaginary columns")
    omega = 2 * math.pi * rows[:, 0]
    omega0 = omega.mean()
    x = omega / omega0
    matrix = np.column_stack([x, -1 / x])
    (a, b), *_ = np.linalg.lstsq(matrix, rows[:, 2], rcond=None)
    capacitance = a / omega0
    inductance = 1 / (b * omega0) if b > 0 else math.inf
    if not 0.9 * COIL_NH * 1e-9 < inductance < 1.1 * COIL_NH * 1e-9:
        raise RunError(f"{path}: fitted coil {inductance * 1e9:.3f} nH, not {COIL_NH} nH")
    return capacitance


def mim_line(name, plus, minus, side):
    """A square kit MIM of side um between two nets of the top level."""
    return f"{name} {plus} {minus} cap_cmim w={side:.4f}u l={side:.4f}u"


def mim_side_um(capacitance):
    """Side of a square kit MIM of the given capacitance at typical."""
    value = capacitance * 1e15
    return (-4 * MIM_EDGE_FF + math.sqrt((4 * MIM_EDGE_FF) ** 2 + 4 * MIM_AREA_FF * value)) / (2 * MIM_AREA_FF)


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

def margin(low, high):
    """How far a code's range reaches past the band at its worse end (MHz)."""
    return min(BAND_LOW_MHZ - low, high - BAND_HIGH_MHZ)


def predicted_code(code, low, high):
    """Code whose range is centred on the band, from one measured code."""
    centre = math.sqrt(low * high)
    steps = math.log(centre / BAND_MID_MHZ) / STEP_SHARE
    return int(min(CODES - 1, max(0, round(code + steps))))


def find_code(corner, limit=3):
    """Best covering code, its range in MHz and its measured points, in at most limit codes of two runs."""
    tried = {}
    code = 16
    for _ in range(limit):
        points = {VTUNE_LOW: oscillate(corner, code, VTUNE_LOW).f_hz / 1e6,
                  VTUNE_HIGH: oscillate(corner, code, VTUNE_HIGH).f_hz / 1e6}
        tried[code] = points
        low, high = sorted(points.values())
        if margin(low, high) >= 0:
            break
        following = predicted_code(code, low, high)
        if following in tried:
            following = code + (1 if math.sqrt(low * high) > BAND_MID_MHZ else -1)
        if following in tried or not 0 <= following < CODES:
            break
        code = following
    best = max(tried, key=lambda c: margin(*sorted(tried[c].values())))
    low, high = sorted(tried[best].values())
    return best, low, high, tried[best]


def vtune_for(target, points):
    """Tuning voltage for target MHz, piecewise linear through the measured points."""
    voltages = sorted(points)
    frequencies = [points[v] for v in voltages]
    if frequencies[-1] < frequencies[0]:
        voltages, frequencies = voltages[::-1], frequencies[::-1]
    if not all(b > a for a, b in zip(frequencies, frequencies[1:])):
        return 0.5 * (VTUNE_LOW + VTUNE_HIGH)
    return float(np.interp(target, frequencies, voltages))


def tune_to(corner, code, target, points, tolerance=10.0, limit=2, **options):
    """Run at the tuning voltage for target until within tolerance MHz, at most limit runs."""
    for _ in range(limit):
        vtune = vtune_for(target, points)
        result = oscillate(corner, code, vtune, **options)
        points[vtune] = result.f_hz / 1e6
        if abs(points[vtune] - target) <= tolerance:
            break
    return vtune, result


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def tuning(corner):
    code, low, high, points = find_code(corner)
    print(f"code = {code}")
    print(f"fmin_mhz = {low:.3f}")
    print(f"fmax_mhz = {high:.3f}")
    vtune, base = tune_to(corner, code, BAND_MID_MHZ, points)
    # the second supply lies inside 1.08 to 1.32 V
    other = corner.vdd + PUSH_STEP_V if corner.vdd + PUSH_STEP_V <= 1.32 + 1e-9 else corner.vdd - PUSH_STEP_V
    moved = oscillate(corner, code, vtune, vdd=other)
    pushing = (moved.f_hz - base.f_hz) / (other - corner.vdd) / 1e6
    print(f"vtune_mid_v = {vtune:.4f}")
    print(f"f_mid_mhz = {base.f_hz / 1e6:.3f}")
    print(f"pushing_mhz_per_v = {abs(pushing):.3f}")


def iq(corner):
    code, _, _, points = find_code(corner, limit=2)
    print(f"code = {code}")
    # the tuning curve is S-shaped, so a third point keeps the band edges close
    middle = 0.5 * (VTUNE_LOW + VTUNE_HIGH)
    points[middle] = oscillate(corner, code, middle).f_hz / 1e6
    capacitance = tank_capacitance(corner, code)
    extra = EXTRA_CAP_SHARE * capacitance
    side = mim_side_um(extra)
    print(f"cdiff_pf = {capacitance * 1e12:.4f}")
    print(f"cextra_ff = {extra * 1e15:.3f}")
    print(f"cextra_side_um = {side:.4f}")
    results = []
    # the band edges first, so that mid-band is placed between four measured points
    for target in (BAND_LOW_MHZ, BAND_HIGH_MHZ, BAND_MID_MHZ):
        _, result = tune_to(corner, code, target, points, limit=1, stop_ns=45, settle_ns=30,
                            extra_lines=[mim_line("XCextra", "xdut.ip", "xdut.in", side)])
        print(f"imrr_{int(target)}_db = {result.imrr_db:.3f}")
        print(f"f_{int(target)}_mhz = {result.f_hz / 1e6:.3f}")
        results.append(result.imrr_db)
    print(f"imrr_db = {measure.worst(results):.3f}")


def split_tail(text):
    """The cell netlist with the core's tail split into equal I and Q halves.

    The shared core is renamed, so the top level picks up the split copy.
    """
    lines = text.splitlines()
    start = next((n for n, line in enumerate(lines) if line.lower().startswith(".subckt qvco_core ")), None)
    if start is None:
        raise RunError("no qvco_core in the cell netlist")
    end = next(n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends"))
    body = lines[start + 1:end]
    split = []
    found = {"tail": 0, "devices": 0}
    for line in body:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            split.append(line)
            continue
        name = fields[0].lower()
        if name.startswith("xmtail"):
            params = dict(field.split("=", 1) for field in fields[5:] if "=" in field)
            width = float(params["w"].rstrip("u")) / 2
            fingers = int(params["ng"]) // 2
            for half in ("i", "q"):
                split.append(f"XMtail_{half} tail_{half} {fields[2]} {fields[3]} {fields[4]} {fields[5]} "
                             f"w={width:g}u l={params['l']} ng={fingers} m=1")
            found["tail"] += 1
        elif name.startswith(("xmsw_", "xmcpl_")) and fields[3] == "tail":
            fields[3] = "tail_i" if name.endswith(("_ip", "_in")) else "tail_q"
            split.append(" ".join(fields))
            found["devices"] += 1
        elif fields[1:2] == ["tail"]:
            # a wire load on the tail is shared out between the halves
            rest = [f"C={float(field[2:].rstrip('f')) / 2:g}f" if field.startswith("C=") else field
                    for field in fields[2:]]
            for half in ("i", "q"):
                split.append(" ".join([fields[0] + f"_{half}", f"tail_{half}"] + rest))
        else:
            split.append(line)
    if found != {"tail": 1, "devices": 8}:
        raise RunError(f"unexpected core netlist: {found}")
    shared = [lines[start].replace("qvco_core", "qvco_core_shared", 1)] + body + [lines[end]]
    return "\n".join(lines[:start] + shared + [lines[start]] + split + [lines[end]] + lines[end + 1:]) + "\n"


def split(corner):
    """IMRR of the shared tail against the same core with split tails, at code 16 and 0.55 V."""
    netlist = corner.folder / "cells_split.spice"
    netlist.write_text(split_tail(Path(corner.netlist).read_text()))
    capacitance = tank_capacitance(corner, 16)
    half_pct = mim_side_um(EXTRA_CAP_SHARE * capacitance)
    # the letter's test: 5 % of the tank capacitance from one output node to ground
    letter = mim_side_um(0.05 * 2 * capacitance)
    print(f"cdiff_pf = {capacitance * 1e12:.4f}")
    cases = {
        "across_i": ([mim_line("XCtest", "xdut.ip", "xdut.in", half_pct)], True),
        "across_q": ([mim_line("XCtest", "xdut.qp", "xdut.qn", half_pct)], False),
        "letter": ([mim_line("XCtest", "xdut.ip", "0", letter)], True),
    }
    for case, (lines, compare) in cases.items():
        tails = (("shared", None), ("split", netlist)) if compare else (("shared", None),)
        for tail, cells in tails:
            result = oscillate(corner, 16, 0.55, stop_ns=45, settle_ns=30, extra_lines=lines,
                               netlist=cells, label=f"_{case}_{tail}")
            print(f"imrr_{case}_{tail}_db = {result.imrr_db:.3f}")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    benches = {"tuning": tuning, "iq": iq, "split": split}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m qvco.search tuning|iq|split", file=sys.stderr)
        return 2
    try:
        benches[argv[0]](Corner())
    except (RunError, measure.MeasureError) as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
