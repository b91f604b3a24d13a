# ==============================================================================
# measure.py   frequency, swing, phase and IMRR from waveforms
# ==============================================================================
"""Measurements of the quadrature outputs from waveforms written by wrdata.

The I and Q signals are differential voltages. Phase is the angle by which
I leads Q, so the wanted sequence reads +90 degrees. IMRR follows equation (1)
of the letter on the IQ accuracy of a quadrature-coupled LC-VCO whose I and Q
cores share the current-source transistor (Section 4.1), with A the amplitude
ratio and delta the phase error from 90 degrees.
"""

import math
import sys
from dataclasses import dataclass

import numpy as np

trapezoid = getattr(np, "trapezoid", None) or np.trapz

SEQUENCE_TOLERANCE_DEG = 5.0
SEQUENCE_CYCLES = 20
READY_SWING_V = 0.300


class MeasureError(Exception):
    """The waveform cannot give the figure asked for."""


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, 'time' first.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is '{names[0]}', not time")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def differential(waves, plus, minus):
    try:
        return waves[plus] - waves[minus]
    except KeyError as error:
        raise MeasureError(f"vector {error} is missing") from error


# ------------------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------------------

def rising_crossings(time, signal, start=0.0):
    """Times of the rising zero crossings of signal after start, interpolated."""
    mask = time >= start
    t, v = time[mask], signal[mask]
    below = v[:-1] < 0
    above = v[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(time, signal, start=0.0):
    """Frequency in Hz from rising zero crossings over whole cycles."""
    edges = rising_crossings(time, signal, start)
    if len(edges) < 3:
        raise MeasureError("fewer than two whole cycles")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def fundamental(time, signal, t0, t1, omega):
    """Complex amplitude of the component at omega over [t0, t1]."""
    count = max(64, int(round((t1 - t0) * omega / (2 * math.pi) * 64)))
    grid = np.linspace(t0, t1, count + 1)
    values = np.interp(grid, time, signal)
    kernel = values * np.exp(-1j * omega * grid)
    return 2.0 * trapezoid(kernel, grid) / (t1 - t0)


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


@dataclass
class Quadrature:
    f_hz: float
    amp_i: float
    amp_q: float
    phase_deg: float        # I leads Q by this angle

    @property
    def ratio(self):
        return self.amp_q / self.amp_i

    @property
    def imrr_db(self):
        return imrr_db(self.ratio, self.phase_deg - 90.0)


def imrr_db(ratio, phase_error_deg):
    """Equation (1): A is the amplitude ratio, delta the phase error."""
    c = 2.0 * ratio * math.cos(math.radians(phase_error_deg))
    upper = 1.0 + c + ratio * ratio
    lower = 1.0 - c + ratio * ratio
    if lower <= 0.0:
        return math.inf
    return 10.0 * math.log10(upper / lower)


def quadrature(time, i_signal, q_signal, cycles=SEQUENCE_CYCLES):
    """Fundamental of I and Q over the last whole cycles of I."""
    edges = rising_crossings(time, i_signal)
    if len(edges) < cycles + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} whole cycles, {cycles} needed")
    t0, t1 = edges[-cycles - 1], edges[-1]
    omega = 2 * math.pi * cycles / (t1 - t0)
    xi = fundamental(time, i_signal, t0, t1, omega)
    xq = fundamental(time, q_signal, t0, t1, omega)
    if abs(xi) == 0.0 or abs(xq) == 0.0:
        raise MeasureError("no fundamental")
    phase = wrap_degrees(math.degrees(np.angle(xi) - np.angle(xq)))
    return Quadrature(omega / (2 * math.pi), abs(xi), abs(xq), phase)


def cycle_table(time, i_signal, q_signal, start=0.0):
    """Per cycle of I: start and end time, I and Q swing, and phase."""
    edges = rising_crossings(time, i_signal, start)
    table = []
    for t0, t1 in zip(edges[:-1], edges[1:]):
        mask = (time >= t0) & (time <= t1)
        if mask.sum() < 4:
            table.append((t0, t1, 0.0, 0.0, math.nan))
            continue
        omega = 2 * math.pi / (t1 - t0)
        xi = fundamental(time, i_signal, t0, t1, omega)
        xq = fundamental(time, q_signal, t0, t1, omega)
        swing_i = (i_signal[mask].max() - i_signal[mask].min()) / 2
        swing_q = (q_signal[mask].max() - q_signal[mask].min()) / 2
        phase = wrap_degrees(math.degrees(np.angle(xi) - np.angle(xq))) if abs(xq) > 0 else math.nan
        table.append((t0, t1, swing_i, swing_q, phase))
    return table


def sequence(time, i_signal, q_signal, cycles=SEQUENCE_CYCLES):
    """1 when I leads Q by 90 +- 5 degrees in each of the last cycles, -1 when Q leads, else 0."""
    table = cycle_table(time, i_signal, q_signal)
    if len(table) < cycles:
        return 0
    phases = np.array([row[4] for row in table[-cycles:]])
    if np.all(np.abs(phases - 90.0) <= SEQUENCE_TOLERANCE_DEG):
        return 1
    if np.all(np.abs(phases + 90.0) <= SEQUENCE_TOLERANCE_DEG):
        return -1
    return 0


def ready_time(time, i_signal, q_signal, t_enable, swing=READY_SWING_V):
    """Seconds from t_enable after which every cycle has both swings and I leading Q."""
    table = cycle_table(time, i_signal, q_signal, t_enable)
    if not table:
        raise MeasureError("no cycle after the enable edge")

    def good(row):
        return (row[2] >= swing and row[3] >= swing
                and abs(row[4] - 90.0) <= SEQUENCE_TOLERANCE_DEG)

    if not good(table[-1]):
        raise MeasureError("the last cycle is not ready")
    first = len(table) - 1
    while first > 0 and good(table[first - 1]):
        first -= 1
    return table[first][0] - t_enable


def swing(time, i_signal, q_signal, start):
    """Smaller of the I and Q peak differential swings after start."""
    mask = time >= start
    if mask.sum() < 4:
        raise MeasureError("no samples in the swing window")
    swing_i = (i_signal[mask].max() - i_signal[mask].min()) / 2
    swing_q = (q_signal[mask].max() - q_signal[mask].min()) / 2
    return min(swing_i, swing_q)


def worst(values, lowest=True):
    """The worst of several figures: the lowest, or the highest."""
    values = list(values)
    if not values:
        raise MeasureError("no figures to choose from")
    return min(values) if lowest else max(values)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

USAGE = """usage: python3 -m qvco.measure FILE [options]
  --i P,N        I output vectors (default ioutp,ioutn)
  --q P,N        Q output vectors (default qoutp,qoutn)
  --settle NS    start of the window for frequency and IMRR (default 0)
  --enable NS    enable edge: also prints swing_mv and ready_ns
  --swing-at NS  time after the enable edge for swing_mv (default 100)
"""


def parse_arguments(argv, defaults):
    """Split FILE --key value ... into the file and the options, or None."""
    argv = list(argv)
    if not argv or argv[0].startswith("-"):
        return None
    path = argv.pop(0)
    options = dict(defaults)
    while argv:
        key = argv.pop(0)
        if key not in options or not argv:
            return None
        options[key] = argv.pop(0)
    return path, options


def main(argv=None):
    parsed = parse_arguments(sys.argv[1:] if argv is None else argv,
                             {"--i": "ioutp,ioutn", "--q": "qoutp,qoutn", "--settle": "0",
                              "--enable": None, "--swing-at": "100"})
    if parsed is None:
        print(USAGE, file=sys.stderr)
        return 2
    path, options = parsed
    try:
        waves = read_wrdata(path)
        time = waves["time"]
        i_signal = differential(waves, *options["--i"].split(","))
        q_signal = differential(waves, *options["--q"].split(","))
        settle = float(options["--settle"]) * 1e-9
        enable = options["--enable"]
        t_enable = float(enable) * 1e-9 if enable is not None else None
        swing_at = float(options["--swing-at"]) * 1e-9
    except (MeasureError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    mask = time >= settle
    printed = 0

    # each figure on its own, so that one that cannot be measured hides no other
    def report(name, compute, form):
        nonlocal printed
        try:
            value = compute()
        except MeasureError as error:
            print(f"measure: {name} not measured: {error}", file=sys.stderr)
            return None
        print(f"{name} = {value:{form}}")
        printed += 1
        return value

    try:
        result = quadrature(time[mask], i_signal[mask], q_signal[mask])
    except MeasureError as error:
        print(f"measure: f_mhz not measured: {error}", file=sys.stderr)
        result = None
    if result is not None:
        report("f_mhz", lambda: result.f_hz / 1e6, ".3f")
        report("amp_i_mv", lambda: result.amp_i * 1e3, ".2f")
        report("amp_q_mv", lambda: result.amp_q * 1e3, ".2f")
        report("phase_deg", lambda: result.phase_deg, ".3f")
        report("imrr_db", lambda: result.imrr_db, ".3f")
    report("i_leads_q", lambda: sequence(time[mask], i_signal[mask], q_signal[mask]), "d")
    if t_enable is not None:
        # two cycles before the swing time, or 1 ns where no cycle was found
        lead = 2 / result.f_hz if result is not None else 1e-9
        report("swing_mv", lambda: swing(time, i_signal, q_signal, t_enable + swing_at - lead) * 1e3, ".2f")
        report("ready_ns", lambda: ready_time(time, i_signal, q_signal, t_enable) * 1e9, ".3f")
    return 0 if printed else 1


if __name__ == "__main__":
    sys.exit(main())
