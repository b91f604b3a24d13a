# ==============================================================================
# curves.py   tuning curves, tuning gain and IMRR across the band
# ==============================================================================
"""Command bench for the datasheet curves of the whole QVCO at one corner.

The tuning curve of several bank codes is written to tuning_curves.csv, and
IMRR with the covering code at points across the band to imrr_band.csv, both
in $SIGNOFF_DIR. The runs are those of qvco.search, so the decks, corner and
netlists are the same as in the tuning and iq benches.
"""

import csv
import math
import sys
from pathlib import Path

import numpy as np

from qvco import measure, search

CURVE_CODES = (8, 12, 16, 20, 24)
CURVE_VTUNE = (0.2, 0.4, 0.55, 0.7, 0.9)
BAND_POINTS = 5
TUNE_LIMIT = 3
IMRR_STOP_NS = 45
IMRR_SETTLE_NS = 30

CURVE_FILE = "tuning_curves.csv"
BAND_FILE = "imrr_band.csv"
CURVE_COLUMNS = ("code", "vtune_v", "f_mhz")
BAND_COLUMNS = ("target_mhz", "code", "vtune_v", "f_mhz", "amp_ratio", "phase_deg", "imrr_db")


class CurveError(Exception):
    """A curve file is missing or cannot be read."""


# ------------------------------------------------------------------------------
# Tuning gain
# ------------------------------------------------------------------------------

def voltage_tag(volts):
    return f"{volts:g}".replace("-", "m").replace(".", "p")


def kvco_name(code, low, high):
    return f"kvco_code{code}_{voltage_tag(low)}_{voltage_tag(high)}_mhz_per_v"


def slopes(points):
    """Tuning gain (MHz/V) between neighbouring points of {vtune: MHz}, as (low, high, gain)."""
    voltages = sorted(points)
    if len(voltages) < 2:
        raise CurveError("a slope needs two tuning voltages")
    return [(low, high, (points[high] - points[low]) / (high - low))
            for low, high in zip(voltages, voltages[1:])]


def band_targets(count=BAND_POINTS):
    return [float(value) for value in np.linspace(search.BAND_LOW_MHZ, search.BAND_HIGH_MHZ, count)]


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_table(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def read_table(path, columns):
    """Rows of a CSV file with exactly the given header, as lists of floats."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = [line for line in csv.reader(handle) if line]
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    if not lines or tuple(field.strip() for field in lines[0]) != tuple(columns):
        raise CurveError(f"{path}: header is not {','.join(columns)}")
    if len(lines) < 2:
        raise CurveError(f"{path}: no data")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise CurveError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise CurveError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}:{number}: values that are not finite")
        rows.append(values)
    return rows


def read_curves(path):
    """Tuning curves as {code: {vtune: MHz}}, each of at least two distinct voltages."""
    curves = {}
    for number, (code, vtune, frequency) in enumerate(read_table(path, CURVE_COLUMNS), start=2):
        if code != int(code):
            raise CurveError(f"{path}:{number}: code {code:g} is not whole")
        points = curves.setdefault(int(code), {})
        if vtune in points:
            raise CurveError(f"{path}:{number}: code {int(code)} at {vtune:g} V twice")
        points[vtune] = frequency
    short = [code for code, points in curves.items() if len(points) < 2]
    if short:
        raise CurveError(f"{path}: code {short[0]} has fewer than two points")
    return curves


def read_band(path):
    """IMRR points across the band as dicts keyed by column, in rising frequency."""
    rows = [dict(zip(BAND_COLUMNS, values)) for values in read_table(path, BAND_COLUMNS)]
    return sorted(rows, key=lambda row: row["f_mhz"])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def tuning_curves(corner):
    curves = {}
    for code in CURVE_CODES:
        curves[code] = {vtune: search.oscillate(corner, code, vtune).f_hz / 1e6 for vtune in CURVE_VTUNE}
    write_table(corner.folder / CURVE_FILE, CURVE_COLUMNS,
                [(code, f"{vtune:g}", f"{frequency:.3f}")
                 for code, points in curves.items() for vtune, frequency in points.items()])
    for code, points in curves.items():
        for vtune, frequency in points.items():
            print(f"f_code{code}_{voltage_tag(vtune)}_mhz = {frequency:.3f}")
        for low, high, gain in slopes(points):
            print(f"{kvco_name(code, low, high)} = {gain:.2f}")
    return curves


def imrr_band(corner, curves):
    code, _, _, points = search.find_code(corner)
    print(f"code = {code}")
    if code in curves:
        points.update(curves[code])
    else:
        middle = 0.5 * (search.VTUNE_LOW + search.VTUNE_HIGH)
        points[middle] = search.oscillate(corner, code, middle).f_hz / 1e6

    capacitance = search.tank_capacitance(corner, code)
    extra = search.EXTRA_CAP_SHARE * capacitance
    side = search.mim_side_um(extra)
    print(f"cdiff_pf = {capacitance * 1e12:.4f}")
    print(f"cextra_ff = {extra * 1e15:.3f}")
    print(f"cextra_side_um = {side:.4f}")

    # Each point starts from the curve without the capacitor. Points with it
    # run about 0.25 % low and could fold the interpolation if they were shared.
    rows, results, errors = [], [], []
    for target in band_targets():
        vtune, result = search.tune_to(corner, code, target, dict(points), limit=TUNE_LIMIT,
                                       stop_ns=IMRR_STOP_NS, settle_ns=IMRR_SETTLE_NS,
                                       extra_lines=[search.mim_line("XCextra", "xdut.ip", "xdut.in", side)])
        frequency = result.f_hz / 1e6
        tag = f"{target:.0f}"
        print(f"vtune_{tag}_v = {vtune:.4f}")
        print(f"f_{tag}_mhz = {frequency:.3f}")
        print(f"imrr_{tag}_db = {result.imrr_db:.3f}")
        rows.append((tag, code, f"{vtune:.4f}", f"{frequency:.3f}", f"{result.ratio:.5f}",
                     f"{result.phase_deg:.3f}", f"{result.imrr_db:.3f}"))
        results.append(result.imrr_db)
        errors.append(abs(frequency - target))
    write_table(corner.folder / BAND_FILE, BAND_COLUMNS, rows)
    print(f"f_error_mhz = {measure.worst(errors, lowest=False):.3f}")
    print(f"imrr_band_db = {measure.worst(results):.3f}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv:
        print("usage: python3 -m qvco.curves", file=sys.stderr)
        return 2
    try:
        corner = search.Corner()
        curves = tuning_curves(corner)
        imrr_band(corner, curves)
    except (search.RunError, measure.MeasureError, CurveError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    print(f"runs = {corner.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
