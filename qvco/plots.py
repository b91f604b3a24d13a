# ==============================================================================
# plots.py   datasheet plots from the sign-off runs
# ==============================================================================
"""Datasheet plots from the runs that signoff sim leaves in FOLDER/BENCH.

The runs are those of the curves, startup and ripple benches at one corner,
each made with --out FOLDER/BENCH, and the model bench at the ripple bench's
points, each made with --out FOLDER/model/NAME.
"""

import re
import sys
from pathlib import Path

import numpy as np

from qvco import curves, measure, ripple, search

ROOT = Path(__file__).resolve().parent.parent
WIDTH_IN = 8.0
HEIGHT_IN = 5.0
DPI = 100
VIEWS = "extracted core, other blocks schematic"

STARTUP_ENABLE_NS = 10.0     # t_en of benches/startup.sp
STARTUP_EARLY_NS = 40.0
STARTUP_ZOOM_NS = 2.0
RIPPLE_SPAN_MHZ = 60.0
SPECTRUM_PADDING = 8
IMRR_LIMIT_DB = 30.0
SPUR_LIMIT_DBC = -40.0
SPUR_TARGET_DBC = -46.0
SPECTRUM_POINT = 2440        # band point of the ripple spectrum plot
VTUNE_MATCH_V = 1e-4         # the benches print vtune to 0.1 mV

OUTPUTS = {
    "tuning": "plot_tuning.png",
    "imrr_band": "plot_imrr_band.png",
    "startup": "plot_startup.png",
    "ripple": "plot_ripple.png",
    "spur_band": "plot_spur_band.png",
}


class PlotError(Exception):
    """A run folder or file that a plot needs is missing or cannot be read."""


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_folder(root, bench, corner):
    """Folder of one bench's run at one corner, as signoff sim --out ROOT/BENCH leaves it."""
    folder = Path(root) / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}: run signoff sim signoff/qvco.toml {bench} "
                        f"--corner {corner} --out {Path(root) / bench}")
    return folder


def run_file(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def ripple_runs(folder, point=SPECTRUM_POINT):
    """Output files of the ripple runs at one band point, as (source resistance in ohm, path), lowest first."""
    runs = []
    for path in sorted(Path(folder).glob(f"*_ripple_{point}_source*/out.txt")):
        tag = path.parent.name.split("_source", 1)[1]
        try:
            runs.append((float(tag), path))
        except ValueError as error:
            raise PlotError(f"{path.parent}: source resistance {tag!r} not understood") from error
    if not runs:
        raise PlotError(f"{folder} holds no ripple run with an out.txt")
    # numbered folders of an earlier run are not cleared by a new one
    sources = [ohm for ohm, _ in runs]
    if len(set(sources)) != len(sources):
        raise PlotError(f"{folder} holds ripple runs of the same source from more than one run; clear it")
    return sorted(runs)


def source_label(ohm):
    return "0 ohm source" if ohm < 1 else f"{ohm / 1e3:g} kohm source"


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_printed(path):
    """The 'name = number' lines of a command bench's log; any such line that is not a number fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = PRINTED.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}:{number}: {match.group(1)} is not a number") from None
    return figures


def band_cases(figures):
    """Points of a ripple bench's figures, as {point: {source: (vtune, MHz, dBc)}} with code.

    Each point needs both tuning sources, and both sources the same code and
    tuning voltage.
    """
    if "code" not in figures:
        raise PlotError("the ripple run printed no code")
    cases = {}
    for name in figures:
        match = re.fullmatch(r"spur_(\d+)_source_(0|1k)_dbc", name)
        if not match:
            continue
        point, source = int(match.group(1)), match.group(2)
        tag = f"{point}_source_{source}"
        needed = [f"vtune_{tag}_v", f"f_{tag}_mhz"]
        missing = [key for key in needed if key not in figures]
        if missing:
            raise PlotError(f"the ripple run printed no {', '.join(missing)}")
        cases.setdefault(point, {})[source] = (figures[needed[0]], figures[needed[1]], figures[name])
    if not cases:
        raise PlotError("the ripple run printed no sideband of a band point")
    for point, sources in cases.items():
        if set(sources) != {"0", "1k"}:
            raise PlotError(f"band point {point} lacks a tuning source")
        if abs(sources["0"][0] - sources["1k"][0]) > VTUNE_MATCH_V:
            raise PlotError(f"band point {point} ran at two tuning voltages")
    return int(figures["code"]), dict(sorted(cases.items()))


def band_points(root, corner):
    """Code and tuning voltage of each band point of the ripple run at corner."""
    code, cases = band_cases(read_printed(run_file(run_folder(root, "ripple", corner), "command.log")))
    return [(code, sources["0"][0]) for sources in cases.values()]


def model_spurs(root, corner):
    """spur_dbc of each model run at corner under ROOT/model, keyed by (code, vtune)."""
    spurs = {}
    for path in sorted((Path(root) / "model").glob("**/spec/model/*/command.log")):
        where = path.parent.name
        if where != corner and not where.startswith(f"{corner}_"):
            continue
        figures = read_printed(path)
        missing = [key for key in ("code", "vtune_v", "spur_dbc") if key not in figures]
        if missing:
            raise PlotError(f"{path} holds no {', '.join(missing)}")
        spurs[(int(figures["code"]), figures["vtune_v"])] = figures["spur_dbc"]
    return spurs


def model_spur(spurs, code, vtune, root, corner):
    for (model_code, model_vtune), value in spurs.items():
        if model_code == code and abs(model_vtune - vtune) <= VTUNE_MATCH_V:
            return value
    raise PlotError(f"no model run at {corner}, code {code}, {vtune:.4f} V: run signoff sim signoff/qvco.toml "
                    f"model --corner {corner} --at code={code} --at vtune_v={vtune:.4f} "
                    f"--out {Path(root) / 'model' / f'{corner}_code{code}_vt{vtune:.4f}'}")


# ------------------------------------------------------------------------------
# Ripple spectrum
# ------------------------------------------------------------------------------

def spectrum(time, signal, start, ripple_hz, padding=SPECTRUM_PADDING, periods=ripple.MIN_PERIODS):
    """Offset from the carrier (Hz) and power against the carrier (dBc) of signal.

    The window and grid are those of ripple.spectrum_sidebands. The record is
    zero-padded, so that each line is drawn at its peak wherever it falls
    between the bins, and its height matches the main-lobe sum of the bench.
    """
    t0, t1, _ = ripple.whole_periods(time, start, ripple_hz, periods)
    power = ripple.windowed_power(time, signal, t0, t1, padding)
    carrier = int(np.argmax(power))
    offsets = (np.arange(len(power)) - carrier) / (padding * (t1 - t0))
    return offsets, 10 * np.log10(np.maximum(power, 1e-300) / power[carrier])


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def pyplot():
    try:
        import matplotlib
    except ImportError as error:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from error
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def figure(columns=1):
    plt = pyplot()
    fig, axes = plt.subplots(1, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, squeeze=False)
    return plt, fig, list(axes[0])


def save(plt, fig, path, title, command):
    fig.suptitle(title, fontsize=11)
    fig.text(0.01, 0.01, f"{command} ({VIEWS})", fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI, metadata={
        "Title": title,
        "Software": "qvco/plots.py",
        "Description": f"Generated by python3 -m qvco.plots from: {command}",
    })
    plt.close(fig)


def command(bench, corner):
    return f"signoff sim signoff/qvco.toml {bench} --corner {corner}"


def draw_tuning(root, corner, path):
    table = curves.read_curves(run_file(run_folder(root, "curves", corner), curves.CURVE_FILE))
    plt, fig, (left, right) = figure(2)
    left.axhspan(search.BAND_LOW_MHZ, search.BAND_HIGH_MHZ, color="0.9", label="band")
    for code in sorted(table):
        points = table[code]
        voltages = sorted(points)
        line, = left.plot(voltages, [points[v] for v in voltages], "o-", ms=4, label=f"code {code}")
        gains = curves.slopes(points)
        right.plot([0.5 * (low + high) for low, high, _ in gains], [gain for _, _, gain in gains],
                   "o-", ms=4, color=line.get_color(), label=f"code {code}")
    left.set_xlabel("vtune (V)")
    left.set_ylabel("frequency (MHz)")
    left.set_title("Tuning curve", fontsize=10)
    left.legend(fontsize=8)
    left.grid(alpha=0.3)
    right.set_xlabel("vtune, middle of each step (V)")
    right.set_ylabel("KVCO (MHz/V)")
    right.set_title("Tuning gain between neighbouring points", fontsize=10)
    right.set_ylim(bottom=0)
    right.grid(alpha=0.3)
    save(plt, fig, path, f"Tuning curves at {corner}, extracted core", command("curves", corner))


def draw_imrr_band(root, corner, path):
    rows = curves.read_band(run_file(run_folder(root, "curves", corner), curves.BAND_FILE))
    codes = sorted({int(row["code"]) for row in rows})
    plt, fig, (axis,) = figure()
    axis.plot([row["f_mhz"] for row in rows], [row["imrr_db"] for row in rows], "o-",
              label=f"code {', '.join(map(str, codes))}, 0.5 % of the tank C across the I tank")
    for row in rows:
        axis.annotate(f"{row['vtune_v']:.3f} V", (row["f_mhz"], row["imrr_db"]), textcoords="offset points",
                      xytext=(0, 8), ha="center", fontsize=7)
    axis.axhline(IMRR_LIMIT_DB, color="C3", ls="--", label=f"limit {IMRR_LIMIT_DB:g} dB")
    for edge in (search.BAND_LOW_MHZ, search.BAND_HIGH_MHZ):
        axis.axvline(edge, color="0.6", lw=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("IMRR (dB)")
    axis.set_ylim(0, max(max(row["imrr_db"] for row in rows) + 10, IMRR_LIMIT_DB + 10))
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3)
    save(plt, fig, path, f"IMRR across the band at {corner}, extracted core", command("curves", corner))


def draw_startup(root, corner, path):
    waves = measure.read_wrdata(run_file(run_folder(root, "startup", corner), "startup.txt"))
    time = waves["time"]
    i_signal = measure.differential(waves, "ioutp", "ioutn")
    q_signal = measure.differential(waves, "qoutp", "qoutn")
    enable = STARTUP_ENABLE_NS * 1e-9
    ready = measure.ready_time(time, i_signal, q_signal, enable)
    plt, fig, (whole, zoom) = figure(2)
    early = time <= STARTUP_EARLY_NS * 1e-9
    whole.plot(time[early] * 1e9, i_signal[early] * 1e3, lw=0.4, label="I")
    whole.plot(time[early] * 1e9, q_signal[early] * 1e3, lw=0.4, label="Q", alpha=0.6)
    whole.axvline(STARTUP_ENABLE_NS, color="0.3", ls="--", lw=0.8, label="en rises")
    whole.axvline((enable + ready) * 1e9, color="C3", ls="--", lw=0.8,
                  label=f"ready after {ready * 1e9:.1f} ns")
    whole.set_xlabel("time (ns)")
    whole.set_ylabel("differential output (mV)")
    whole.set_title(f"First {STARTUP_EARLY_NS:g} ns", fontsize=10)
    whole.set_xlim(0, STARTUP_EARLY_NS)
    whole.legend(fontsize=8, loc="upper left")
    mask = time >= time[-1] - STARTUP_ZOOM_NS * 1e-9
    zoom.plot(time[mask] * 1e9, i_signal[mask] * 1e3, label="I")
    zoom.plot(time[mask] * 1e9, q_signal[mask] * 1e3, label="Q")
    zoom.set_xlabel("time (ns)")
    zoom.set_ylabel("differential output (mV)")
    zoom.set_title(f"Last {STARTUP_ZOOM_NS:g} ns, I leads Q", fontsize=10)
    peak = max(abs(i_signal[mask]).max(), abs(q_signal[mask]).max()) * 1e3
    zoom.set_ylim(-1.1 * peak, 1.4 * peak)
    zoom.legend(fontsize=8, loc="upper center", ncol=2)
    zoom.grid(alpha=0.3)
    save(plt, fig, path, f"Start-up at {corner}, extracted core, code 16, vtune 0.55 V",
         command("startup", corner))


def draw_ripple(root, corner, path):
    runs = ripple_runs(run_folder(root, "ripple", corner))
    settle = search.RIPPLE_SETTLE_NS * 1e-9
    traces = []
    for ohm, out in runs:
        waves = measure.read_wrdata(out)
        signal = measure.differential(waves, "ioutp", "ioutn")
        offsets, levels = spectrum(waves["time"], signal, settle, search.RIPPLE_HZ)
        lower, upper = ripple.spectrum_sidebands(waves["time"], signal, settle, search.RIPPLE_HZ)
        carrier = ripple.crossing_modulation(waves["time"], signal, settle, search.RIPPLE_HZ).carrier_hz
        traces.append((ohm, offsets, levels, lower, upper, carrier))
    plt, fig, (axis,) = figure()
    for ohm, offsets, levels, lower, upper, _ in traces:
        near = np.abs(offsets) <= RIPPLE_SPAN_MHZ * 1e6
        axis.plot(offsets[near] / 1e6, levels[near], lw=0.8,
                  label=f"{source_label(ohm)}: {lower:.1f} / {upper:.1f} dBc at -/+20 MHz")
    for offset in (-search.RIPPLE_HZ, search.RIPPLE_HZ):
        axis.axvline(offset / 1e6, color="0.6", lw=0.8, ls=":")
    axis.set_xlim(-RIPPLE_SPAN_MHZ, RIPPLE_SPAN_MHZ)
    axis.set_ylim(-100, 5)
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("power against the carrier (dBc)")
    axis.legend(fontsize=8, loc="upper right")
    axis.grid(alpha=0.3)
    carrier_mhz = traces[0][5] / 1e6
    save(plt, fig, path,
         f"I output under {search.RIPPLE_V * 1e3:g} mV of {search.RIPPLE_HZ / 1e6:g} MHz supply ripple "
         f"at {corner}, extracted core, carrier {carrier_mhz:.1f} MHz",
         command("ripple", corner))


def draw_spur_band(root, corner, path):
    code, cases = band_cases(read_printed(run_file(run_folder(root, "ripple", corner), "command.log")))
    spurs = model_spurs(root, corner)
    model_points = [model_spur(spurs, code, sources["0"][0], root, corner) for sources in cases.values()]
    frequencies = [sources["0"][1] for sources in cases.values()]
    plt, fig, (axis,) = figure()
    for source, marker in (("0", "o-"), ("1k", "s-")):
        label = source_label(0 if source == "0" else 1e3)
        axis.plot(frequencies, [sources[source][2] for sources in cases.values()], marker, ms=5,
                  label=f"transistors, {label}")
    axis.plot(frequencies, model_points, "D--", ms=5, label="model, larger of both sources")
    for frequency, sources, modelled in zip(frequencies, cases.values(), model_points):
        axis.annotate(f"{sources['0'][0]:.3f} V", (frequency, max(sources["0"][2], sources["1k"][2], modelled)),
                      textcoords="offset points", xytext=(0, 8), ha="center", fontsize=7)
    axis.axhline(SPUR_LIMIT_DBC, color="C3", ls="--", lw=0.8, label=f"limit {SPUR_LIMIT_DBC:g} dBc")
    axis.axhline(SPUR_TARGET_DBC, color="C2", ls=":", lw=0.8, label=f"design target {SPUR_TARGET_DBC:g} dBc")
    for edge in (search.BAND_LOW_MHZ, search.BAND_HIGH_MHZ):
        axis.axvline(edge, color="0.6", lw=0.8)
    values = [value for sources in cases.values() for _, _, value in sources.values()] + model_points
    axis.set_ylim(min(min(values), SPUR_TARGET_DBC) - 4, max(max(values), SPUR_LIMIT_DBC) + 4)
    axis.set_xlabel("carrier frequency (MHz)")
    axis.set_ylabel("larger sideband at 20 MHz offset (dBc)")
    axis.legend(fontsize=8, loc="upper right")
    axis.grid(alpha=0.3)
    save(plt, fig, path,
         f"Supply spur across the band at {corner}, code {code}, {search.RIPPLE_V * 1e3:g} mV of "
         f"{search.RIPPLE_HZ / 1e6:g} MHz, extracted core",
         f"{command('ripple', corner)}, then model --at code=N --at vtune_v=V")


DRAW = {
    "tuning": draw_tuning,
    "imrr_band": draw_imrr_band,
    "startup": draw_startup,
    "ripple": draw_ripple,
    "spur_band": draw_spur_band,
}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

USAGE = """usage: python3 -m qvco.plots FOLDER [options]
  --corner NAME   corner of the runs (default tt)
  --doc FOLDER    where the PNGs go (default doc)
  --points yes    print the code and tuning voltage of each band point of
                  the ripple run, one point a line, and draw nothing
"""


def main(argv=None):
    parsed = measure.parse_arguments(sys.argv[1:] if argv is None else argv,
                                     {"--corner": "tt", "--doc": str(ROOT / "doc"), "--points": "no"})
    if parsed is None or options_bad(parsed[1]):
        print(USAGE, file=sys.stderr)
        return 2
    root, options = parsed
    if not Path(root).is_dir():
        print(f"plots: no folder {root}", file=sys.stderr)
        return 1
    if options["--points"] == "yes":
        try:
            points = band_points(root, options["--corner"])
        except PlotError as error:
            print(f"plots: {error}", file=sys.stderr)
            return 1
        for code, vtune in points:
            print(f"{code} {vtune:.4f}")
        return 0
    failed = 0
    # each plot on its own, so that one missing run hides no other
    for name, draw in DRAW.items():
        path = Path(options["--doc"]) / OUTPUTS[name]
        try:
            draw(root, options["--corner"], path)
        except (PlotError, curves.CurveError, measure.MeasureError) as error:
            print(f"plots: {OUTPUTS[name]} not drawn: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"wrote {path}")
    return 1 if failed else 0


def options_bad(options):
    return options["--points"] not in ("yes", "no")


if __name__ == "__main__":
    sys.exit(main())
