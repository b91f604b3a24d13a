# ==============================================================================
# test_tables.py   datasheet tables from bench logs
# ==============================================================================

import pytest

from qvco import tables

AGREE = ["vtune_v", "f_transistor_mhz", "f_model_mhz", "f_difference_pct", "imrr_transistor_db", "imrr_model_db",
         "imrr_delta_db", "imrr_tank_transistor_db", "imrr_tank_model_db", "ratio_tank_transistor",
         "ratio_tank_model", "phase_error_transistor_deg", "phase_error_model_deg", "common_model_mv"]
MODEL = ["vtune_v", "spur_dbc", "f_mhz", "noise_factor", "q_loaded", "tank_swing_mv", "pn_leeson_dbc_hz",
         "kf_gate_mhz_per_v", "kf_channel_mhz_per_v", "pn_1mhz_dbc_hz"]
MODEL += [f"{name}_{point}_{tail}" for point, _ in tables.BAND_POINTS
          for name, tail in (("vtune", "v"), ("f_transistor", "mhz"))]
MODEL += [f"{name}_{point}_source_{source}_{tail}" for point, _ in tables.BAND_POINTS for source in tables.SOURCES
          for name, tail in (("deviation", "khz"), ("am_output", "ppm"), ("spur", "dbc"))]
MODEL += [f"pn_{part}_source_{source}_dbc_hz" for source in tables.SOURCES
          for part in ("gate_ip", "gates", "tune_resistor", "tune_source", "vvar", "other", "bias", "total")]


def write_logs(folder, bench, names, values, code=12):
    for corner in tables.CORNERS:
        run = folder / bench / corner
        run.mkdir(parents=True)
        lines = ["# search run code16_vt0.200: 2380.00 MHz", f"code = {code}"]
        lines += [f"{name} = {values(name, corner)}" for name in names]
        (run / "command.log").write_text("\n".join(lines) + "\n")


def plain(name, corner):
    return 1.0 + tables.CORNERS.index(corner)


def row(text, label):
    """Cells of the row with the given label in an RST list-table."""
    lines = text.splitlines()
    start = lines.index(f"   * - {label}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


@pytest.fixture
def logs(tmp_path):
    write_logs(tmp_path, "agree", AGREE, plain)
    write_logs(tmp_path, "model", MODEL, plain, code=13)
    return tmp_path


def test_tables_known_values(logs, tmp_path):
    folder = tmp_path / "spec"
    write_logs(folder, "agree", AGREE, lambda name, corner: {"f_difference_pct": -0.12, "vtune_v": 0.3913}.get(
        name, 2.0))
    write_logs(folder, "model", MODEL, lambda name, corner: {"am_output_2400_source_0_ppm": 5383.5,
                                                              "deviation_2400_source_0_khz": 133.19,
                                                              "spur_2400_source_0_dbc": -44.421,
                                                              "spur_2400_source_1k_dbc": -44.533}.get(name, 3.0),
               code=13)
    output = tmp_path / "tables.rst"
    tables.generate(folder, output)
    text = output.read_text()
    assert row(text, "code, tuning voltage")[:4] == ["12, 0.391 V"] * 4
    assert row(text, "frequency difference, model (%)") == ["-0.12"] * 4
    assert row(text, "2.40 GHz point: FM (kHz), output AM (%), 0 ohm") == ["133, 0.54"] * 4
    assert row(text, "2.40 GHz point: sideband, 0 / 1 kohm (dBc)") == ["-44.42 / -44.53"] * 4


def test_tables_columns_follow_corners(logs, tmp_path):
    output = tmp_path / "tables.rst"
    tables.generate(logs, output)
    text = output.read_text()
    assert row(text, "``agree.imrr_delta_db`` (dB)") == ["1.00", "2.00", "3.00", "4.00"]
    assert row(text, "``model.spur_dbc`` (dBc)") == ["1.00", "2.00", "3.00", "4.00"]
    assert row(text, "Figure") == list(tables.CORNERS)


def test_tables_sign_is_kept(tmp_path):
    write_logs(tmp_path, "agree", AGREE, lambda name, corner: 0.61 if corner == "tt" else -0.40)
    write_logs(tmp_path, "model", MODEL, plain)
    output = tmp_path / "tables.rst"
    tables.generate(tmp_path, output)
    assert row(output.read_text(), "frequency difference, model (%)") == ["+0.61", "-0.40", "-0.40", "-0.40"]


def test_tables_parts_are_the_tt_run(logs, tmp_path):
    output = tmp_path / "tables.rst"
    tables.generate(logs, output)
    assert row(output.read_text(), "total") == ["1.00", "1.00"]


def test_tables_missing_log_fails(logs, tmp_path):
    (logs / "model" / "ss_hot" / "command.log").unlink()
    with pytest.raises(tables.TableError, match="ss_hot"):
        tables.generate(logs, tmp_path / "tables.rst")
    assert tables.main([str(logs), str(tmp_path / "tables.rst")]) == 1


def test_tables_missing_figure_fails(logs, tmp_path):
    path = logs / "agree" / "ff_cold" / "command.log"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("imrr_delta_db")))
    with pytest.raises(tables.TableError, match="agree ff_cold log has no figure imrr_delta_db"):
        tables.generate(logs, tmp_path / "tables.rst")


def test_tables_garbled_figure_fails(logs, tmp_path):
    path = logs / "model" / "tt" / "command.log"
    path.write_text(path.read_text().replace("spur_dbc = 1.0", "spur_dbc = nan-ish"))
    with pytest.raises(tables.TableError, match="spur_dbc is not a number"):
        tables.generate(logs, tmp_path / "tables.rst")


def test_tables_fractional_code_fails(logs, tmp_path):
    path = logs / "agree" / "tt" / "command.log"
    path.write_text(path.read_text().replace("code = 12", "code = 12.5"))
    with pytest.raises(tables.TableError, match="code 12.5"):
        tables.generate(logs, tmp_path / "tables.rst")
