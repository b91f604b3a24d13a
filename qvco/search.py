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

from qvco import measure, ripple as sidebands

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
RIPPLE_V = 0.010
RIPPLE_HZ = 20e6
RIPPLE_PERIODS = 8
RIPPLE_SETTLE_NS = 150      # three of the varactor network's 50 ns time constants
SOURCE_RANGE_OHM = (1e-3, 1e3)   # the tuning source's resistance, 0 to 1 kohm

# printed names of the ripple figures of one case
RIPPLE_FIGURES = {
    "f_mhz":              "f_{}_mhz",
    "spur_dbc":           "spur_{}_dbc",
    "spur_crossings_dbc": "spur_crossings_{}_dbc",
    "deviation_khz":      "deviation_{}_khz",
    "fm_phase_deg":       "fm_phase_{}_deg",
    "am_pct":             "am_{}_pct",
    "am_phase_deg":       "am_phase_{}_deg",
    "am_tank_pct":        "am_tank_{}_pct",
    "vbuf_mv":            "vbuf_ripple_{}_mv",
    "vtail_mv":           "vtail_ripple_{}_mv",
    "pm_dbc":             "pm_sideband_{}_dbc",
    "am_dbc":             "am_sideband_{}_dbc",
}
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
            # a Norton reference for the port table's output resistance (--at ibias_rout=...)
            self.ibias_rout = float(environ.get("SIGNOFF_IBIAS_ROUT", "1e12"))
            self.vtune = float(environ["SIGNOFF_VTUNE_V"]) if "SIGNOFF_VTUNE_V" in environ else None
            # ngspice runs at once in the ripple bench (--at jobs=N), for a run of one corner
            self.jobs = int(float(environ.get("SIGNOFF_JOBS", "1")))
            # ripple periods of a ripple run (--at ripple_periods=N); fewer than the
            # spectrum's eight give the zero-crossing fit alone
            self.ripple_periods = int(float(environ.get("SIGNOFF_RIPPLE_PERIODS", RIPPLE_PERIODS)))
        except (KeyError, ValueError) as error:
            raise RunError(f"signoff environment incomplete: {error}") from error
        if self.jobs < 1:
            raise RunError(f"jobs must be at least 1, not {self.jobs}")
        if self.ripple_periods < sidebands.MIN_PERIODS_CROSSINGS:
            raise RunError(f"ripple_periods must be at least {sidebands.MIN_PERIODS_CROSSINGS}, "
                           f"not {self.ripple_periods}")
        self.count = 0

    def deck(self, title, code, vtune, control, vdd=None, en_low=0, extra_lines=(), netlist=None,
             ripple_v=0.0, source_ohm=1000.0, start_noise=True):
        """Deck text around the whole QVCO; start_noise=False leaves out the start-up noise."""
        lines = [f"{title}",
                 f".include {self.header}",
                 f".include {netlist or self.netlist}",
                 f".include {ROOT / 'spice' / 'qvco.spice'}",
                 f".param vtune_v = {vtune:.6f}",
                 f".param code = {int(code)}",
                 f".param en_low = {int(en_low)}",
                 ".param t_en = 1u" if en_low else ".param t_en = 0",
                 f".param ripple_v = {ripple_v:g}",
                 f".param rtune_source = {source_ohm:g}",
                 f".param ibias_rout = {self.ibias_rout:g}"]
        if vdd is not None:
            lines.append(f".param vdd = {vdd:.6f}")
        lines.append(f".include {ROOT / 'benches' / 'harness.spice'}")
        if start_noise:
            lines.append(f".include {ROOT / 'benches' / 'start_noise.spice'}")
        lines += list(extra_lines)
        lines += [".control", "set num_threads=1", control, ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, text, name):
        return self.run_many([(text, name)])[0]

    def run_many(self, decks):
        """Run (text, name) decks, at most self.jobs at once, and return their folders in order."""
        folders = []
        for text, name in decks:
            self.count += 1
            folder = self.folder / f"{self.count:02d}_{name}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(text)
            folders.append(folder)
        waiting, running, failed = list(folders), [], []
        while waiting or running:
            while waiting and len(running) < self.jobs:
                folder = waiting.pop(0)
                # stdout and stderr go to files of their own, because ngspice's notes on
                # stderr would otherwise break the lines that the benches read
                streams = [open(folder / "run.out", "w"), open(folder / "run.err", "w")]
                process = subprocess.Popen(["ngspice", "-b", str(folder / "run.sp")], cwd=folder,
                                           stdout=streams[0], stderr=streams[1], text=True)
                running.append((process, folder, streams))
            process, folder, streams = running.pop(0)
            process.wait()
            for stream in streams:
                stream.close()
            output = (folder / "run.out").read_text()
            (folder / "run.log").write_text(output + (folder / "run.err").read_text())
            if process.returncode != 0 or "fatal error" in output:
                failed.append(folder)
        if failed:
            raise RunError(f"ngspice failed in {', '.join(map(str, failed))}")
        return folders


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

TRAN = """save ioutp ioutn qoutp qoutn
tran 5p {stop}n
set wr_singlescale
set wr_vecnames
wrdata out.txt ioutp ioutn qoutp qoutn"""


TRAN_TANK = """save ioutp ioutn qoutp qoutn xdut.ip xdut.in xdut.qp xdut.qn
tran 5p {stop}n
set wr_singlescale
set wr_vecnames
wrdata out.txt ioutp ioutn qoutp qoutn xdut.ip xdut.in xdut.qp xdut.qn"""


def oscillate(corner, code, vtune, vdd=None, stop_ns=30, settle_ns=None, cycles=None,
              extra_lines=(), netlist=None, label="", tank=False):
    """Frequency (MHz) and quadrature of one run from the operating point.

    With tank=True the tank nodes are saved too, and their quadrature is
    attached to the result as .tank.
    """
    name = f"code{code}_vt{vtune:.3f}" + (f"_vdd{vdd:.3f}" if vdd is not None else "") + label
    text = corner.deck(f"search run {name}", code, vtune, (TRAN_TANK if tank else TRAN).format(stop=stop_ns),
                       vdd=vdd, extra_lines=extra_lines, netlist=netlist)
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
        if tank:
            result.tank = measure.quadrature(time[mask], measure.differential(waves, "xdut.ip", "xdut.in")[mask],
                                             measure.differential(waves, "xdut.qp", "xdut.qn")[mask],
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
    # the tuning curve is S-shaped, so a third run may be needed to land within 10 MHz
    vtune, base = tune_to(corner, code, BAND_MID_MHZ, points, limit=3)
    # the second supply lies inside 1.08 to 1.32 V
    other = corner.vdd + PUSH_STEP_V if corner.vdd + PUSH_STEP_V <= 1.32 + 1e-9 else corner.vdd - PUSH_STEP_V
    moved = oscillate(corner, code, vtune, vdd=other)
    pushing = (moved.f_hz - base.f_hz) / (other - corner.vdd) / 1e6
    print(f"vtune_mid_v = {vtune:.4f}")
    print(f"f_mid_mhz = {base.f_hz / 1e6:.3f}")
    print(f"f_error_mhz = {abs(base.f_hz / 1e6 - BAND_MID_MHZ):.3f}")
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
    results, errors = [], []
    # the band edges first, so that mid-band is placed between four measured points
    for target in (BAND_LOW_MHZ, BAND_HIGH_MHZ, BAND_MID_MHZ):
        _, result = tune_to(corner, code, target, points, limit=3, stop_ns=45, settle_ns=30,
                            extra_lines=[mim_line("XCextra", "xdut.ip", "xdut.in", side)])
        print(f"imrr_{int(target)}_db = {result.imrr_db:.3f}")
        print(f"f_{int(target)}_mhz = {result.f_hz / 1e6:.3f}")
        results.append(result.imrr_db)
        errors.append(abs(result.f_hz / 1e6 - target))
    print(f"f_error_mhz = {measure.worst(errors, lowest=False):.3f}")
    print(f"imrr_db = {measure.worst(results):.3f}")


TRAN_RIPPLE = """save ioutp ioutn qoutp qoutn xdut.ip xdut.in xdut.qp xdut.qn xdut.vbuf xdut.vtail
tran 5p {stop}n
set wr_singlescale
set wr_vecnames
wrdata out.txt ioutp ioutn qoutp qoutn xdut.ip xdut.in xdut.qp xdut.qn xdut.vbuf xdut.vtail"""


def ripple_deck(corner, code, vtune, source, point):
    """Deck and name of one supply-ripple run at code and vtune with the given tuning source."""
    label = f"{point}_source{source:g}"
    stop = RIPPLE_SETTLE_NS + corner.ripple_periods * 1e9 / RIPPLE_HZ + 1
    text = corner.deck(f"ripple run {label}", code, vtune, TRAN_RIPPLE.format(stop=stop),
                       ripple_v=RIPPLE_V, source_ohm=source)
    return text, f"ripple_{label}"


def ripple_figures(folder, spectrum=True):
    """Figures of one supply-ripple run.

    The tank's amplitude modulation and the ripple on vbuf and vtail are
    given beside the outputs' figures, to tell the buffers' own modulation
    from the tank's.
    """
    waves = measure.read_wrdata(folder / "out.txt")
    settle = RIPPLE_SETTLE_NS * 1e-9
    figures = sidebands.report(waves, settle, RIPPLE_HZ, RIPPLE_V, [("ioutp", "ioutn"), ("qoutp", "qoutn")],
                               spectrum)
    tank = sidebands.report(waves, settle, RIPPLE_HZ, RIPPLE_V, [("xdut.ip", "xdut.in"), ("xdut.qp", "xdut.qn")],
                            spectrum=False)
    figures["am_tank_pct"] = tank["am_pct"]
    for node in ("vbuf", "vtail"):
        figures[f"{node}_mv"] = 1e3 * sidebands.ripple_amplitude(waves["time"], waves[f"xdut.{node}"],
                                                                  settle, RIPPLE_HZ)
    return figures


def ripple(corner):
    """Supply-ripple sidebands at the band points of iq, with a tuning source of 0 and 1 kohm.

    --at vtune_v=V runs at that tuning voltage of the covering code instead.
    """
    code, _, _, points = find_code(corner, limit=2)
    print(f"code = {code}")
    if corner.vtune is None:
        middle = 0.5 * (VTUNE_LOW + VTUNE_HIGH)
        points[middle] = oscillate(corner, code, middle).f_hz / 1e6
        placed = {}
        # the band edges first, so that mid-band is placed between four measured points
        for target in (BAND_LOW_MHZ, BAND_HIGH_MHZ, BAND_MID_MHZ):
            placed[int(target)], _ = tune_to(corner, code, target, points, limit=3)
        placed = {name: placed[name] for name in sorted(placed)}
    else:
        placed = {"at": corner.vtune}

    cases = [(point, vtune, source) for point, vtune in placed.items() for source in SOURCE_RANGE_OHM]
    folders = corner.run_many([ripple_deck(corner, code, vtune, source, point) for point, vtune, source in cases])
    spectrum = corner.ripple_periods >= sidebands.MIN_PERIODS
    if not spectrum:
        print(f"# {corner.ripple_periods} ripple periods: zero-crossing fit only, "
              f"the spectrum needs {sidebands.MIN_PERIODS}")
    spurs, fits, checks = [], [], []
    for (point, vtune, source), folder in zip(cases, folders):
        figures = ripple_figures(folder, spectrum)
        tag = f"{point}_source_{'0' if source < 1 else f'{source / 1e3:g}k'}"
        print(f"vtune_{tag}_v = {vtune:.4f}")
        for name, form in RIPPLE_FIGURES.items():
            if name in figures:
                print(f"{form.format(tag)} = {figures[name]:.3f}")
        fits.append(figures["spur_crossings_dbc"])
        if spectrum:
            spurs.append(figures["spur_dbc"])
            checks.append(abs(figures["spur_dbc"] - figures["spur_crossings_dbc"]))
    print(f"spur_crossings_dbc = {measure.worst(fits, lowest=False):.3f}")
    if spectrum:
        print(f"spur_dbc = {measure.worst(spurs, lowest=False):.3f}")
        print(f"spur_check_db = {measure.worst(checks, lowest=False):.3f}")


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
        if name == "xmtail":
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


# ------------------------------------------------------------------------------
# Coupling sweep
# ------------------------------------------------------------------------------

RPPD_SHEET_OHM = 260.0
RPPD_HEADS_OHM_UM = 71.0    # both heads of an rppd, so that w=2u l=1.65u reads 250 ohm
RPPD_MIN_LENGTH_UM = 0.5
WRONG_START_NS = 80
WRONG_START_SETTLE_NS = 55

# gate resistor (ohm) and coupling ratio, the core as drawn first
SWEEP_CASES = {
    "r125_m061": (125.0, 0.6111),
    "r250_m045": (250.0, 0.45),
    "r105_m061": (105.0, 0.6111),
    "r125_m070": (125.0, 0.70),
}
SWEEP_SPLIT = ("r125_m061",)
SWEEP_WRONG_START = ("r125_m061", "r105_m061", "r125_m070")


def core_span(lines):
    """First and last line of the qvco_core subcircuit."""
    start = next((n for n, line in enumerate(lines) if line.lower().startswith(".subckt qvco_core ")), None)
    if start is None:
        raise RunError("no qvco_core in the cell netlist")
    end = next((n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends")), None)
    if end is None:
        raise RunError("qvco_core has no .ends")
    return start, end


def micron(value):
    """A SPICE length in um, from 1.65u or 1.65e-6."""
    try:
        return float(value[:-1]) if value.lower().endswith("u") else float(value) * 1e6
    except ValueError as error:
        raise RunError(f"length {value!r} not understood") from error


def instance_params(fields):
    return {field.split("=", 1)[0].lower(): field.split("=", 1)[1] for field in fields if "=" in field}


def set_params(fields, **values):
    keys = [field.split("=", 1)[0].lower() if "=" in field else None for field in fields]
    missing = [key for key in values if key not in keys]
    if missing:
        raise RunError(f"{fields[0]} has no {', '.join(missing)}")
    return " ".join(f"{key}={values[key]}" if key in values else field
                    for key, field in zip(keys, fields))


def rppd_length_um(ohm, width_um):
    """Length of a kit rppd of the given width for ohm, at typical sheet resistance."""
    length = (ohm * width_um - RPPD_HEADS_OHM_UM) / RPPD_SHEET_OHM
    if length < RPPD_MIN_LENGTH_UM - 1e-9:
        raise RunError(f"{ohm:g} ohm needs l={length:.3f}u at w={width_um:g}u, "
                       f"below the {RPPD_MIN_LENGTH_UM}u minimum")
    return length


def resize_coupling(text, lag_ohm, ratio):
    """The cell netlist with every coupling-gate resistor at lag_ohm and the coupling ratio at ratio.

    The ratio is set at the same total width of switch and coupling device on
    each tank node, so that the tank load stays as it is. Each device keeps
    its number of fingers, and lengths and widths go to 0.01 um.
    """
    lines = text.splitlines()
    start, end = core_span(lines)
    devices = {}
    for n in range(start + 1, end):
        fields = lines[n].split()
        name = fields[0].lower() if fields else ""
        if name.startswith(("xrcg_", "xmcpl_", "xmsw_")):
            devices[name] = (n, fields)
    nodes = ("ip", "in", "qp", "qn")
    wanted = [f"{kind}_{node}" for kind in ("xrcg", "xmcpl", "xmsw") for node in nodes]
    missing = [name for name in wanted if name not in devices]
    if missing:
        raise RunError(f"qvco_core lacks {', '.join(missing)}")

    # gate resistors
    for node in nodes:
        n, fields = devices[f"xrcg_{node}"]
        width = micron(instance_params(fields).get("w", ""))
        length = rppd_length_um(lag_ohm, width)
        lines[n] = set_params(fields, l=f"{round(length, 2):g}u")

    # coupling ratio
    for node in nodes:
        switch_n, switch = devices[f"xmsw_{node}"]
        couple_n, couple = devices[f"xmcpl_{node}"]
        try:
            total = micron(instance_params(switch)["w"]) + micron(instance_params(couple)["w"])
        except KeyError as error:
            raise RunError(f"pair at {node} has no width") from error
        new_switch = round(total / (1 + ratio), 2)
        new_couple = round(total - new_switch, 2)
        lines[switch_n] = set_params(switch, w=f"{new_switch:g}u")
        lines[couple_n] = set_params(couple, w=f"{new_couple:g}u")
    return "\n".join(lines) + "\n"


def burst_lines(text):
    """The wrong-sequence burst of the wrong_start deck: its parameters and sources."""
    lines = [line.strip() for line in text.splitlines()
             if line.lower().startswith((".param burst", "iburst_"))]
    if sum(line.lower().startswith("iburst_") for line in lines) != 4:
        raise RunError("the wrong_start deck has no four-source burst")
    return lines


def recovers(corner, netlist, burst, case):
    """1 when a start forced into the Q-leading sequence ends with I leading Q, else 0."""
    name = f"wrong_start_{case}"
    text = corner.deck(f"search run {name}", 16, 0.55, TRAN.format(stop=WRONG_START_NS),
                       extra_lines=burst, netlist=netlist)
    folder = corner.run(text, name)
    waves = measure.read_wrdata(folder / "out.txt")
    time = waves["time"]
    mask = time >= WRONG_START_SETTLE_NS * 1e-9
    i_signal = measure.differential(waves, "ioutp", "ioutn")[mask]
    q_signal = measure.differential(waves, "qoutp", "qoutn")[mask]
    try:
        result = measure.quadrature(time[mask], i_signal, q_signal)
    except measure.MeasureError as error:
        raise RunError(f"{name}: {error}") from error
    sequence = measure.sequence(time[mask], i_signal, q_signal)
    print(f"# {name}: {result.f_hz / 1e6:.2f} MHz, phase {result.phase_deg:.2f} deg, i_leads_q {sequence}")
    return int(sequence == 1)


def sweep(corner):
    """IMRR against coupling-gate lag and coupling ratio at code 16 and 0.55 V, and wrong-start recovery."""
    cells = Path(corner.netlist).read_text()
    burst = burst_lines((ROOT / "benches" / "wrong_start.sp").read_text())
    capacitance = tank_capacitance(corner, 16)
    side = mim_side_um(EXTRA_CAP_SHARE * capacitance)
    capacitor = [mim_line("XCtest", "xdut.ip", "xdut.in", side)]
    print(f"cdiff_pf = {capacitance * 1e12:.4f}")

    netlists = {}
    for case, (ohm, ratio) in SWEEP_CASES.items():
        netlists[case] = corner.folder / f"cells_{case}.spice"
        netlists[case].write_text(resize_coupling(cells, ohm, ratio))
        tails = [("shared", netlists[case])]
        if case in SWEEP_SPLIT:
            split_cells = corner.folder / f"cells_{case}_split.spice"
            split_cells.write_text(split_tail(netlists[case].read_text()))
            tails.append(("split", split_cells))
        for tail, netlist in tails:
            result = oscillate(corner, 16, 0.55, stop_ns=45, settle_ns=30, extra_lines=capacitor,
                               netlist=netlist, label=f"_{case}_{tail}")
            print(f"imrr_{case}_{tail}_db = {result.imrr_db:.3f}")
            if tail == "shared":
                print(f"f_{case}_mhz = {result.f_hz / 1e6:.3f}")

    for case in SWEEP_WRONG_START:
        print(f"recovers_{case} = {recovers(corner, netlists[case], burst, case)}")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    benches = {"tuning": tuning, "iq": iq, "split": split, "ripple": ripple, "sweep": sweep}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m qvco.search tuning|iq|split|ripple|sweep", file=sys.stderr)
        return 2
    try:
        benches[argv[0]](Corner())
    except (RunError, measure.MeasureError) as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
