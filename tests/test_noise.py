# ==============================================================================
# test_noise.py   FM noise of the varactor bias network
# ==============================================================================

import math
import shutil
from pathlib import Path

import pytest

from qvco import model, noise, search

CASES = Path(__file__).parent / "cases" / "noise"
SENSITIVITY = {"gate": {"hz_per_v": -413e6}, "channel": {"hz_per_v": 426e6}}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_thermal_density_of_20_kohm_at_27_c():
    assert noise.thermal_density(20e3, 27.0) == pytest.approx(18.2077e-9, abs=0.001e-9)


def test_thermal_density_follows_temperature():
    ratio = noise.thermal_density(4e3, 105.0) / noise.thermal_density(4e3, -40.0)
    assert ratio == pytest.approx(math.sqrt(378.15 / 233.15), rel=1e-9)


def test_gate_resistor_into_its_sensitivity():
    # 18.2 nV/rtHz on 103 MHz/V is 1.875 Hz/rtHz, so 3.514 / (2 1e12)
    assert noise.node_dbc_hz(103e6, 18.2e-9) == pytest.approx(-117.552, abs=0.005)


def test_sign_of_sensitivity_does_not_matter():
    assert noise.node_dbc_hz(-103e6, 18.2e-9) == noise.node_dbc_hz(103e6, 18.2e-9)


def test_one_hz_per_root_hz_at_1_mhz():
    assert noise.fm_dbc_hz(1.0) == pytest.approx(-123.010, abs=0.001)


def test_twice_the_density_is_6_db_more():
    assert noise.fm_dbc_hz(2.0) - noise.fm_dbc_hz(1.0) == pytest.approx(6.021, abs=0.001)


def test_offset_frequency():
    assert noise.fm_dbc_hz(1.0, 1e5) == pytest.approx(-103.010, abs=0.001)
    assert noise.fm_dbc_hz(1.0, 2e6) == pytest.approx(-129.031, abs=0.001)


def test_bad_offset_or_density_raises():
    with pytest.raises(model.ModelError):
        noise.fm_dbc_hz(1.0, 0.0)
    with pytest.raises(model.ModelError):
        noise.fm_dbc_hz(-1.0)
    with pytest.raises(model.ModelError):
        noise.fm_dbc_hz(math.nan)


def test_zero_density_is_no_noise():
    assert noise.fm_dbc_hz(0.0) == -math.inf


def test_power_sum():
    assert noise.power_sum_dbc([-120.0, -120.0]) == pytest.approx(-116.990, abs=0.001)
    assert noise.power_sum_dbc([-110.0, -130.0]) == pytest.approx(noise.power_sum_dbc([-130.0, -110.0]))
    assert noise.power_sum_dbc([-110.0, -math.inf]) == pytest.approx(-110.0)
    with pytest.raises(model.ModelError):
        noise.power_sum_dbc([])


def test_thermal_check_passes_4ktr_and_fails_twice_or_half():
    noise.check_thermal(19775.5, 18.105e-9, 27.0, "gate")
    with pytest.raises(model.ModelError):
        noise.check_thermal(19775.5, 18.105e-9 * math.sqrt(2), 27.0, "gate")
    with pytest.raises(model.ModelError):
        noise.check_thermal(19775.5, 18.105e-9 / math.sqrt(2), 27.0, "gate")


# ------------------------------------------------------------------------------
# Sensitivities and resistors
# ------------------------------------------------------------------------------

def test_each_gate_takes_a_quarter_of_the_four_gate_sensitivity():
    gains = noise.gains(SENSITIVITY)
    for node in noise.TANK_NODES:
        assert gains[f"gate_{node}"] == pytest.approx(-103.25e6)
    assert gains["channel"] == pytest.approx(426e6)


@pytest.mark.parametrize("sensitivity", [
    {"channel": {"hz_per_v": 426e6}},
    {"gate": {"hz_per_v": -413e6}},
    {"gate": {"hz_per_v": "-413e6"}, "channel": {"hz_per_v": 426e6}},
    {"gate": {"hz_per_v": math.nan}, "channel": {"hz_per_v": 426e6}},
    {"gate": {}, "channel": {"hz_per_v": 426e6}},
    None,
])
def test_missing_or_garbled_sensitivity_raises(sensitivity):
    with pytest.raises(model.ModelError):
        noise.gains(sensitivity)


def test_bias_resistors_by_their_nodes():
    resistors = noise.bias_resistors((CASES / "core.spice").read_text())
    names = {name: fields[0] for name, fields in resistors.items()}
    assert names == {"gate_ip": "X206", "gate_in": "X623", "gate_qp": "X420", "gate_qn": "X20",
                     "tune_resistor": "X362"}


def test_missing_tuning_resistor_raises():
    with pytest.raises(search.RunError):
        noise.bias_resistors((CASES / "core_no_tune.spice").read_text())


def test_frequency_output_chains_every_node_with_its_gain():
    resistors = noise.bias_resistors((CASES / "core.spice").read_text())
    lines, output = noise.deck_lines(noise.gains(SENSITIVITY), resistors)
    sources = [line.split() for line in lines if line.startswith("Efm_")]
    assert [fields[3] for fields in sources] == ["xdut.xcore.var_ip", "xdut.xcore.var_in", "xdut.xcore.var_qp",
                                                 "xdut.xcore.var_qn", "xdut.xcore.var_sd"]
    assert [float(fields[5]) for fields in sources] == pytest.approx([-103.25e6] * 4 + [426e6])
    # each source stacks on the one before, so the top node carries the sum
    assert sources[0][2] == "0"
    assert all(fields[2] == before[1] for before, fields in zip(sources, sources[1:]))
    assert output == sources[-1][1]
    assert "X206_check check_gate_ip 0 0 rppd l=76.7u w=1u" in lines
    assert "X362_check check_tune_resistor 0 0 rppd l=30.5u w=2u" in lines


def test_control_runs_both_sources_with_an_ac_input():
    control = noise.control_lines("fm_channel")
    first_noise = next(k for k, line in enumerate(control) if line.startswith("noise "))
    assert control.index("alter @vtune[acmag] = 1") < first_noise
    assert "alter rtune = 0.001" in control and "alter rtune = 1000" in control
    assert "noise v(fm_channel) vtune lin 1 1e+06 1e+06 1" in control


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def test_parts_from_the_device_terms():
    resistors = noise.bias_resistors((CASES / "core.spice").read_text())
    resistances, sections = noise.read_log((CASES / "fm.log").read_text())
    assert resistances == {"gate_ip": 19775.5, "tune_resistor": 3976.35}
    powers = noise.group(sections["fm_1k"], resistors)
    assert powers == pytest.approx({"gate_ip": 9.0, "gate_in": 9.0, "gate_qp": 9.0, "gate_qn": 9.0,
                                    "tune_resistor": 16.0, "tune_source": 4.0, "vvar": 2.0, "other": 1.0})


def test_terms_that_do_not_add_up_raise():
    resistors = noise.bias_resistors((CASES / "core.spice").read_text())
    _, sections = noise.read_log((CASES / "fm_short.log").read_text())
    with pytest.raises(model.ModelError):
        noise.group(sections["fm_1k"], resistors)


def test_garbled_number_raises():
    with pytest.raises(model.ModelError):
        noise.read_log((CASES / "fm_garbled.log").read_text())


def test_missing_section_raises():
    _, sections = noise.read_log((CASES / "fm.log").read_text())
    with pytest.raises(model.ModelError):
        noise.spectrum(sections, "fm_0")


# ------------------------------------------------------------------------------
# Bench on a recorded log
# ------------------------------------------------------------------------------

class RecordedCorner:
    def __init__(self, folder, log):
        self.netlist = str(CASES / "core.spice")
        self.folder = folder
        self.log = log
        self.decks = []

    def deck(self, title, code, vtune, control, extra_lines=()):
        self.decks.append((code, vtune, control, list(extra_lines)))
        return control

    def run(self, text, name):
        folder = self.folder / name
        folder.mkdir()
        shutil.copy(self.log, folder / "run.log")
        return folder


def table(temp_c=27.0):
    return {"code": 14, "vtune_v": 0.438, "temp_c": temp_c, "sensitivity": SENSITIVITY}


def test_bench_total_is_the_worse_source(tmp_path, capsys):
    corner = RecordedCorner(tmp_path, CASES / "run.log")
    total = noise.bias_noise(corner, table(), -120.0)
    # 1 kohm: 7.681 Hz/rtHz is -105.302 dBc/Hz, with -120 dBc/Hz of Leeson
    assert total == pytest.approx(-105.157, abs=0.005)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pn_total_source_0_dbc_hz"]) == pytest.approx(-105.69, abs=0.005)
    assert float(printed["pn_gate_ip_source_1k_dbc_hz"]) == pytest.approx(noise.fm_dbc_hz(3.0), abs=0.005)
    assert float(printed["pn_gates_source_1k_dbc_hz"]) == pytest.approx(noise.fm_dbc_hz(6.0), abs=0.005)
    assert float(printed["pn_tune_source_source_1k_dbc_hz"]) == pytest.approx(noise.fm_dbc_hz(2.0), abs=0.005)
    assert printed["pn_leeson_dbc_hz"] == "-120.00"
    assert corner.decks[0][:2] == (14, 0.438)


def test_bench_refuses_resistor_noise_off_4ktr(tmp_path):
    # the recorded densities are 4kTR at 27 C, not at 105 C
    with pytest.raises(model.ModelError):
        noise.bias_noise(RecordedCorner(tmp_path, CASES / "run.log"), table(105.0), -120.0)


def test_bench_refuses_a_log_without_the_zero_ohm_run(tmp_path):
    with pytest.raises(model.ModelError):
        noise.bias_noise(RecordedCorner(tmp_path, CASES / "fm.log"), table(), -120.0)
