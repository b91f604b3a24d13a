# ==============================================================================
# tables.py   model tables of the datasheet from bench logs
# ==============================================================================
"""Write the datasheet's tables of the model and agree benches as RST from
the command logs that a sign-off run leaves in SPEC_FOLDER/BENCH/CORNER.

Usage: python3 -m qvco.tables SPEC_FOLDER OUTPUT_RST

Each table stands between the comments '.. NAME begin' and '.. NAME end',
which the datasheet's include directives select.
"""

import argparse
import sys
from pathlib import Path

from qvco import plots

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
BAND_POINTS = (("2400", "2.40"), ("2440", "2.44"), ("2480", "2.48"))
SOURCES = ("0", "1k")
PARTS_CORNER = "tt"


class TableError(Exception):
    """A bench log is missing, cannot be read, or lacks a figure that a table needs."""


# ------------------------------------------------------------------------------
# Bench logs
# ------------------------------------------------------------------------------

def read_runs(folder, bench):
    """Printed figures of one bench at every corner, as {corner: {name: value}}."""
    runs = {}
    for corner in CORNERS:
        try:
            runs[corner] = plots.read_printed(Path(folder) / bench / corner / "command.log")
        except plots.PlotError as error:
            raise TableError(str(error)) from None
    return runs


def need(figures, name, where):
    if name not in figures:
        raise TableError(f"the {where} log has no figure {name}")
    return figures[name]


class Run:
    """One bench's figures at one corner, formatted by name."""

    def __init__(self, figures, where):
        self.figures = figures
        self.where = where

    def __call__(self, form, *names, scale=1.0):
        return form.format(*(need(self.figures, name, self.where) * scale for name in names))

    def point(self, code_name, vtune_name):
        code = need(self.figures, code_name, self.where)
        if code != int(code):
            raise TableError(f"the {self.where} log gives code {code}, not a whole number")
        return f"{int(code)}, {need(self.figures, vtune_name, self.where):.3f} V"


def corner_runs(runs, bench):
    return [Run(runs[corner], f"{bench} {corner}") for corner in CORNERS]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def agree_rows(runs):
    runs = corner_runs(runs, "agree")
    rows = [("code, tuning voltage", [run.point("code", "vtune_v") for run in runs])]
    for label, form, names in (
            ("frequency, transistors / model (MHz)", "{:.1f} / {:.1f}", ("f_transistor_mhz", "f_model_mhz")),
            ("frequency difference, model (%)", "{:+.2f}", ("f_difference_pct",)),
            ("IMRR at the outputs, transistors (dB)", "{:.2f}", ("imrr_transistor_db",)),
            ("IMRR at the outputs, model (dB)", "{:.2f}", ("imrr_model_db",)),
            ("``agree.imrr_delta_db`` (dB)", "{:.2f}", ("imrr_delta_db",)),
            ("IMRR at the tanks, transistors / model (dB)", "{:.2f} / {:.2f}",
             ("imrr_tank_transistor_db", "imrr_tank_model_db")),
            ("amplitude ratio at the tanks, transistors / model", "{:.4f} / {:.4f}",
             ("ratio_tank_transistor", "ratio_tank_model")),
            ("phase error, transistors at the outputs / model (deg)", "{:.2f} / {:.2f}",
             ("phase_error_transistor_deg", "phase_error_model_deg")),
            ("second harmonic on both tank nodes, model (mV)", "{:.1f}", ("common_model_mv",))):
        rows.append((label, [run(form, *names) for run in runs]))
    return rows


def spur_rows(runs):
    runs = corner_runs(runs, "model")
    rows = [("code", [run("{:.0f}", "code") for run in runs])]
    for label, ghz in BAND_POINTS:
        rows += [
            (f"{ghz} GHz point: tuning voltage, transistor frequency",
             [run("{:.3f} V, {:.1f} MHz", f"vtune_{label}_v", f"f_transistor_{label}_mhz") for run in runs]),
            (f"{ghz} GHz point: FM (kHz), output AM (%), 0 ohm",
             [f"{run('{:.0f}', f'deviation_{label}_source_0_khz')}, "
              f"{run('{:.2f}', f'am_output_{label}_source_0_ppm', scale=1e-4)}" for run in runs]),
            (f"{ghz} GHz point: sideband, 0 / 1 kohm (dBc)",
             [run("{:.2f} / {:.2f}", f"spur_{label}_source_0_dbc", f"spur_{label}_source_1k_dbc")
              for run in runs])]
    rows.append(("``model.spur_dbc`` (dBc)", [run("{:.2f}", "spur_dbc") for run in runs]))
    return rows


def leeson_rows(runs):
    runs = corner_runs(runs, "model")
    rows = [("code, tuning voltage", [run.point("code", "vtune_v") for run in runs])]
    for label, form, name in (("model frequency (MHz)", "{:.1f}", "f_mhz"),
                              ("noise factor F", "{:.2f}", "noise_factor"),
                              ("loaded Q", "{:.2f}", "q_loaded"),
                              ("tank swing, transistors (mV)", "{:.0f}", "tank_swing_mv"),
                              ("Leeson term (dBc/Hz)", "{:.2f}", "pn_leeson_dbc_hz")):
        rows.append((label, [run(form, name) for run in runs]))
    return rows


def parts_rows(runs):
    run = Run(runs[PARTS_CORNER], f"model {PARTS_CORNER}")
    rows = [("Leeson term of the core devices (Section 7.1)", [run("{:.2f}", "pn_leeson_dbc_hz")] * 2)]
    for label, part in (("gate resistor of ``ip``", "gate_ip"),
                        ("four gate resistors", "gates"),
                        ("tuning resistor, 4 kohm", "tune_resistor"),
                        ("tuning source", "tune_source"),
                        ("``vvar`` from the bias block", "vvar"),
                        ("every other device of the circuit", "other"),
                        ("bias network together", "bias"),
                        ("total", "total")):
        rows.append((label, [run("{:.2f}", f"pn_{part}_source_{source}_dbc_hz") for source in SOURCES]))
    return rows


def noise_rows(runs):
    runs = corner_runs(runs, "model")
    return [
        ("code, tuning voltage", [run.point("code", "vtune_v") for run in runs]),
        ("sensitivity, four gates / channel (MHz/V)",
         [run("{:.0f} / {:.0f}", "kf_gate_mhz_per_v", "kf_channel_mhz_per_v") for run in runs]),
        ("four gate resistors, 1 kohm source (dBc/Hz)", [run("{:.2f}", "pn_gates_source_1k_dbc_hz") for run in runs]),
        ("tuning resistor, 1 kohm source (dBc/Hz)",
         [run("{:.2f}", "pn_tune_resistor_source_1k_dbc_hz") for run in runs]),
        ("tuning source of 1 kohm (dBc/Hz)", [run("{:.2f}", "pn_tune_source_source_1k_dbc_hz") for run in runs]),
        ("``vvar``, 1 kohm source (dBc/Hz)", [run("{:.2f}", "pn_vvar_source_1k_dbc_hz") for run in runs]),
        ("bias network, 0 / 1 kohm (dBc/Hz)",
         [run("{:.2f} / {:.2f}", "pn_bias_source_0_dbc_hz", "pn_bias_source_1k_dbc_hz") for run in runs]),
        ("Leeson term (dBc/Hz)", [run("{:.2f}", "pn_leeson_dbc_hz") for run in runs]),
        ("total, 0 / 1 kohm (dBc/Hz)",
         [run("{:.2f} / {:.2f}", "pn_total_source_0_dbc_hz", "pn_total_source_1k_dbc_hz") for run in runs]),
        ("``model.pn_1mhz_dbc_hz`` (dBc/Hz)", [run("{:.2f}", "pn_1mhz_dbc_hz") for run in runs])]


# ------------------------------------------------------------------------------
# RST
# ------------------------------------------------------------------------------

def list_table(name, header, rows, widths):
    lines = [f".. {name} begin", "", ".. list-table::", "   :header-rows: 1",
             f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + [[label] + values for label, values in rows]:
        if len(cells) != len(header):
            raise TableError(f"table {name}: a row has {len(cells)} cells, not {len(header)}")
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + ["", f".. {name} end", ""]


def generate(folder, output):
    agree = read_runs(folder, "agree")
    model = read_runs(folder, "model")
    by_corner = ["Figure", *CORNERS]
    lines = [".. Generated by python3 -m qvco.tables from the agree and model logs of a sign-off",
             "   run (build/signoff/qvco/spec); .ci/run writes it again and compares. Do not edit.", ""]
    lines += list_table("agree", by_corner, agree_rows(agree), (40, 15, 15, 15, 15))
    lines += list_table("spur", by_corner, spur_rows(model), (36, 16, 16, 16, 16))
    lines += list_table("leeson", by_corner, leeson_rows(model), (40, 15, 15, 15, 15))
    lines += list_table("noise_parts", ["Term at 1 MHz (dBc/Hz)", "0 ohm source", "1 kohm source"],
                        parts_rows(model), (50, 25, 25))
    lines += list_table("noise_corners", by_corner, noise_rows(model), (40, 15, 15, 15, 15))
    Path(output).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qvco.tables", description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="spec folder of a sign-off run, holding BENCH/CORNER/command.log")
    parser.add_argument("output", help="RST file to write")
    arguments = parser.parse_args(argv)
    try:
        generate(arguments.folder, arguments.output)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
