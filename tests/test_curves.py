# ==============================================================================
# test_curves.py   tuning gain, curve files and plot inputs
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from qvco import curves, plots, ripple

RIPPLE_HZ = 20e6


# ------------------------------------------------------------------------------
# Tuning gain
# ------------------------------------------------------------------------------

def test_slopes_of_a_known_curve():
    # 2300 + 200 v + 100 v^2 MHz, whose slope over [a, b] is 200 + 100 (a + b)
    points = {v: 2300 + 200 * v + 100 * v * v for v in (0.9, 0.2, 0.55, 0.4, 0.7)}
    gains = curves.slopes(points)
    assert [(low, high) for low, high, _ in gains] == [(0.2, 0.4), (0.4, 0.55), (0.55, 0.7), (0.7, 0.9)]
    for low, high, gain in gains:
        assert gain == pytest.approx(200 + 100 * (low + high))


def test_slopes_of_a_falling_curve_are_negative():
    gains = curves.slopes({0.2: 2500.0, 0.9: 2360.0})
    assert gains == [(0.2, 0.9, pytest.approx(-200.0))]


def test_slopes_need_two_points():
    with pytest.raises(curves.CurveError):
        curves.slopes({0.55: 2440.0})


def test_kvco_names():
    assert curves.kvco_name(16, 0.2, 0.4) == "kvco_code16_0p2_0p4_mhz_per_v"
    assert curves.kvco_name(8, 0.55, 0.7) == "kvco_code8_0p55_0p7_mhz_per_v"


def test_band_targets_span_the_band():
    assert curves.band_targets() == [2400.0, 2420.0, 2440.0, 2460.0, 2480.0]


# ------------------------------------------------------------------------------
# Curve files
# ------------------------------------------------------------------------------

def test_curves_round_trip(tmp_path):
    path = tmp_path / curves.CURVE_FILE
    rows = [(code, v, 2400 + 10 * code + 100 * v) for code in (8, 16) for v in (0.2, 0.55, 0.9)]
    curves.write_table(path, curves.CURVE_COLUMNS, rows)
    table = curves.read_curves(path)
    assert sorted(table) == [8, 16]
    assert table[16][0.55] == pytest.approx(2615.0)


def test_band_round_trip_is_sorted(tmp_path):
    path = tmp_path / curves.BAND_FILE
    curves.write_table(path, curves.BAND_COLUMNS, [(2480, 12, 0.8, 2476.0, 1.01, 89.2, 38.0),
                                                   (2400, 12, 0.3, 2404.0, 1.02, 89.0, 39.0)])
    rows = curves.read_band(path)
    assert [row["target_mhz"] for row in rows] == [2400.0, 2480.0]
    assert rows[0]["imrr_db"] == pytest.approx(39.0)


@pytest.mark.parametrize("text", [
    "",
    "code,vtune,f_mhz\n16,0.2,2400\n16,0.9,2500\n",
    "code,vtune_v,f_mhz\n",
    "code,vtune_v,f_mhz\n16,0.2,2400\n16,0.9\n",
    "code,vtune_v,f_mhz\n16,0.2,2400\n16,0.9,x\n",
    "code,vtune_v,f_mhz\n16,0.2,2400\n16,0.9,nan\n",
    "code,vtune_v,f_mhz\n16.5,0.2,2400\n16.5,0.9,2500\n",
    "code,vtune_v,f_mhz\n16,0.2,2400\n16,0.2,2410\n",
    "code,vtune_v,f_mhz\n16,0.2,2400\n16,0.9,2500\n8,0.2,2450\n",
])
def test_garbled_curves_fail(tmp_path, text):
    path = tmp_path / curves.CURVE_FILE
    path.write_text(text)
    with pytest.raises(curves.CurveError):
        curves.read_curves(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_curves(tmp_path / "none.csv")
    with pytest.raises(curves.CurveError):
        curves.read_band(tmp_path / "none.csv")


# ------------------------------------------------------------------------------
# Plot inputs
# ------------------------------------------------------------------------------

def test_missing_run_folder_names_the_command(tmp_path):
    with pytest.raises(plots.PlotError, match="signoff sim signoff/qvco.toml startup --corner tt"):
        plots.run_folder(tmp_path, "startup", "tt")
    folder = tmp_path / "startup" / "spec" / "startup" / "tt"
    folder.mkdir(parents=True)
    assert plots.run_folder(tmp_path, "startup", "tt") == folder
    with pytest.raises(plots.PlotError):
        plots.run_file(folder, "startup.txt")


def test_ripple_runs_in_source_order(tmp_path):
    for name in ("04_ripple_2440_source1000", "03_ripple_2440_source0.001", "05_ripple_2480_source0.001",
                 "02_code12_vt0.383"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "out.txt").write_text("time\n")
    runs = plots.ripple_runs(tmp_path)
    assert [ohm for ohm, _ in runs] == [0.001, 1000.0]
    assert [plots.source_label(ohm) for ohm, _ in runs] == ["0 ohm source", "1 kohm source"]
    assert [ohm for ohm, _ in plots.ripple_runs(tmp_path, 2480)] == [0.001]


def test_ripple_runs_missing_fail(tmp_path):
    (tmp_path / "03_ripple_2440_source0.001").mkdir()
    with pytest.raises(plots.PlotError):
        plots.ripple_runs(tmp_path)


def test_ripple_runs_of_two_runs_fail(tmp_path):
    for name in ("07_ripple_2440_source0.001", "05_ripple_2440_source0.001"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "out.txt").write_text("time\n")
    with pytest.raises(plots.PlotError, match="more than one run"):
        plots.ripple_runs(tmp_path)


# ------------------------------------------------------------------------------
# Spur across the band
# ------------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases" / "plots"


def band_root(tmp_path, ripple_log="ripple_tt.log", models=("0.3200", "0.3840", "0.5110")):
    """A plot folder with the ripple run and the model runs at tt."""
    folder = tmp_path / "ripple" / "spec" / "ripple" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text((CASES / ripple_log).read_text())
    for vtune in models:
        model = tmp_path / "model" / f"tt_code12_vt{vtune}" / "spec" / "model" / f"tt_code_12_vtune_v_{vtune}"
        model.mkdir(parents=True)
        (model / "command.log").write_text((CASES / f"model_tt_{vtune}.log").read_text())
    return tmp_path


def test_band_cases_from_the_ripple_log():
    code, cases = plots.band_cases(plots.read_printed(CASES / "ripple_tt.log"))
    assert code == 12
    assert list(cases) == [2400, 2440, 2480]
    assert cases[2400]["0"] == (0.32, 2395.1, -41.5)
    assert cases[2400]["1k"] == (0.32, 2395.11, -42.0)
    assert cases[2480]["1k"][2] == -47.1


def test_band_points_for_the_model_runs(tmp_path):
    root = band_root(tmp_path)
    assert plots.band_points(root, "tt") == [(12, 0.32), (12, 0.384), (12, 0.511)]
    assert plots.main([str(root), "--points", "yes"]) == 0


def test_model_spur_matched_by_code_and_vtune(tmp_path):
    root = band_root(tmp_path)
    spurs = plots.model_spurs(root, "tt")
    assert plots.model_spur(spurs, 12, 0.384, root, "tt") == -43.21
    assert plots.model_spur(spurs, 12, 0.32, root, "tt") == -40.10
    assert plots.model_spurs(root, "ss_hot") == {}
    with pytest.raises(plots.PlotError, match="code 13"):
        plots.model_spur(spurs, 13, 0.384, root, "tt")


def test_missing_model_run_names_the_command(tmp_path):
    root = band_root(tmp_path, models=("0.3200", "0.5110"))
    with pytest.raises(plots.PlotError, match="model --corner tt --at code=12 --at vtune_v=0.3840"):
        plots.draw_spur_band(root, "tt", tmp_path / "band.png")
    assert not (tmp_path / "band.png").exists()


def test_missing_ripple_run_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="signoff sim signoff/qvco.toml ripple"):
        plots.band_points(tmp_path, "tt")
    assert plots.main([str(tmp_path), "--points", "yes"]) == 1


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("spur_2440_source_0_dbc = -43.600", "spur_2440_source_0_dbc = x"), "not a number"),
    (lambda text: text.replace("code = 12\n", ""), "no code"),
    (lambda text: text.replace("spur_2480_source_1k_dbc = -47.100\n", ""), "lacks a tuning source"),
    (lambda text: text.replace("f_2400_source_0_mhz = 2395.100\n", ""), "f_2400_source_0_mhz"),
    (lambda text: text.replace("vtune_2440_source_1k_v = 0.3840", "vtune_2440_source_1k_v = 0.4000"),
     "two tuning voltages"),
])
def test_garbled_ripple_log_fails(tmp_path, edit, message):
    path = tmp_path / "command.log"
    path.write_text(edit((CASES / "ripple_tt.log").read_text()))
    with pytest.raises(plots.PlotError, match=message):
        plots.band_cases(plots.read_printed(path))


def test_model_log_without_spur_fails(tmp_path):
    root = band_root(tmp_path)
    log = next((root / "model").glob("**/command.log"))
    log.write_text(log.read_text().replace("spur_dbc", "spur_total"))
    with pytest.raises(plots.PlotError, match="spur_dbc"):
        plots.model_spurs(root, "tt")


def test_points_option_must_be_yes_or_no(tmp_path):
    assert plots.main([str(band_root(tmp_path)), "--points", "maybe"]) == 2


@pytest.mark.parametrize("carrier", [2.4371e9, 2.43835e9])
def test_spectrum_reads_the_ripple_figures(carrier):
    dbc = -40.0
    time = np.arange(0, 430e-9, 5e-12)
    deviation = 2 * RIPPLE_HZ * 10 ** (dbc / 20)
    signal = np.cos(2 * math.pi * carrier * time + deviation / RIPPLE_HZ * np.sin(2 * math.pi * RIPPLE_HZ * time))
    offsets, levels = plots.spectrum(time, signal, 30e-9, RIPPLE_HZ)
    lower, upper = ripple.spectrum_sidebands(time, signal, 30e-9, RIPPLE_HZ)
    assert levels.max() == pytest.approx(0.0)
    assert offsets[np.argmax(levels)] == 0.0

    def peak(offset):
        near = np.abs(offsets - offset) <= 1e6
        return levels[near].max()

    assert peak(-RIPPLE_HZ) == pytest.approx(lower, abs=0.1)
    assert peak(RIPPLE_HZ) == pytest.approx(upper, abs=0.1)
    assert upper == pytest.approx(dbc, abs=0.3)
