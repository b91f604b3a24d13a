# ==============================================================================
# test_model.py   describing-function model against known answers
# ==============================================================================

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from qvco import blocks, model

CASES = Path(__file__).parent / "cases" / "model"

L_H = 3e-9
C_F = 1.4e-12
G_S = 2.5e-3
G1 = 5e-3
G3 = 8e-3
GC = 2e-3
TAU = 15e-12


class CubicCore:
    """Two van der Pol tanks coupled through a lagged transconductance.

    The drawn differential current of the I tank is -g1 v_I + g3 v_I^3 +
    gc lag(v_Q), and of the Q tank -g1 v_Q + g3 v_Q^3 - gc lag(v_I), the
    signs of the core's switching and coupling pairs.
    """

    v_dc = 1.2

    def __init__(self, gc=GC, tau=TAU):
        self.gc = gc
        self.tau = tau

    def currents(self, waves, w):
        h = 1 / (1 + 1j * w * self.tau)
        v_i = waves.ip - waves.in_
        v_q = waves.qp - waves.qn
        lag_i = model.lagged(waves.ip, self.v_dc, h) - model.lagged(waves.in_, self.v_dc, h)
        lag_q = model.lagged(waves.qp, self.v_dc, h) - model.lagged(waves.qn, self.v_dc, h)
        drawn_i = -G1 * v_i + G3 * v_i ** 3 + self.gc * lag_q
        drawn_q = -G1 * v_q + G3 * v_q ** 3 - self.gc * lag_i
        return {"ip": drawn_i, "in": -drawn_i, "qp": drawn_q, "qn": -drawn_q}


def closed_form_phase_error(w, extra, amplitude, gc=GC, tau=TAU):
    """delta = -K eps with eps = w dC / (2 Gc (cos t + K sin t)), K = 3 g3 A^2 / (4 Gc) + t."""
    theta = math.atan(w * tau)
    coupling = gc * abs(1 / (1 + 1j * w * tau))
    k = 0.75 * G3 * amplitude ** 2 / coupling + theta
    epsilon = w * extra / (2 * coupling * (math.cos(theta) + k * math.sin(theta)))
    return math.degrees(-k * epsilon)


# ------------------------------------------------------------------------------
# Tank and balance
# ------------------------------------------------------------------------------

def test_single_tank_resonates_at_one_over_two_pi_root_lc():
    # 3 nH and 1.4 pF, worked by hand: 2.4558 GHz
    assert model.resonance_hz(L_H, C_F) == pytest.approx(2.4558e9, rel=1e-4)
    tank = model.Tank(L_H, C_F, G_S)
    assert tank.w0 / (2 * math.pi) == pytest.approx(2.4558e9, rel=1e-4)
    assert tank.admittance(tank.w0).imag == pytest.approx(0.0, abs=1e-12)
    assert tank.admittance(tank.w0).real == pytest.approx(G_S)


def test_equal_tanks_lock_in_quadrature():
    tank = model.Tank(L_H, C_F, G_S)
    solution = model.solve(tank, tank, CubicCore())
    assert solution.phase_deg == pytest.approx(90.0, abs=1e-3)
    assert solution.ratio == pytest.approx(1.0, abs=1e-6)
    assert solution.imrr_db > 80
    # the lagged coupling pushes the frequency above the tank's resonance
    assert solution.f_hz > model.resonance_hz(L_H, C_F)


@pytest.mark.parametrize("tank_with_capacitor, sign", [("i", 1.0), ("q", -1.0)])
def test_capacitor_on_one_tank_gives_the_closed_form_phase_error(tank_with_capacitor, sign):
    extra = 0.005 * C_F
    plain = model.Tank(L_H, C_F, G_S)
    loaded = plain.shifted(extra)
    tanks = (loaded, plain) if tank_with_capacitor == "i" else (plain, loaded)
    solution = model.solve(*tanks, CubicCore())
    w = 2 * math.pi * solution.f_hz
    expected = closed_form_phase_error(w, extra, 0.5 * (solution.amp_i + solution.amp_q))
    assert expected < 0
    assert solution.phase_deg - 90.0 == pytest.approx(sign * expected, rel=0.10)


def test_capacitor_on_the_i_tank_lowers_its_amplitude():
    plain = model.Tank(L_H, C_F, G_S)
    solution = model.solve(plain.shifted(0.005 * C_F), plain, CubicCore())
    assert solution.ratio > 1.0
    assert 30 < solution.imrr_db < 60


def test_no_oscillation_is_refused():
    # the tank loses more than the core can give
    tank = model.Tank(L_H, C_F, 20e-3)
    with pytest.raises(model.ModelError):
        model.solve(tank, tank, CubicCore())


# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

def square_law_table():
    vg = np.linspace(0.0, 2.0, 21)
    vd = np.linspace(0.0, 2.0, 21)
    vs = np.linspace(0.0, 1.0, 11)
    s, g, d = np.meshgrid(vs, vg, vd, indexing="ij")
    overdrive = np.clip(g - s - 0.4, 0, None)
    current = 1e-3 * overdrive ** 2 * np.tanh(4 * np.clip(d - s, 0, None))
    return model.DeviceTable(vg, vd, vs, current)


def test_device_table_interpolates_on_and_between_points():
    table = square_law_table()
    assert float(table(1.4, 2.0, 0.0)) == pytest.approx(1e-3 * 1.0 ** 2 * math.tanh(8.0), rel=1e-9)
    # linear between grid points along the gate axis
    assert float(table(1.45, 2.0, 0.0)) == pytest.approx(0.5 * (float(table(1.4, 2.0, 0.0))
                                                              + float(table(1.5, 2.0, 0.0))))
    # a swapped gate and drain reads a different current
    assert float(table(2.0, 0.6, 0.0)) != pytest.approx(float(table(0.6, 2.0, 0.0)))


def test_device_table_with_wrong_shape_is_refused():
    with pytest.raises(model.ModelError):
        model.DeviceTable([0, 1], [0, 1], [0, 1], np.zeros((2, 2, 3)))
    with pytest.raises(model.ModelError):
        model.DeviceTable([1, 0], [0, 1], [0, 1], np.zeros((2, 2, 2)))


def test_shared_tail_divides_the_tail_current():
    table = square_law_table()
    tail = model.TailTable(np.linspace(0, 1, 101), [0.0], [np.full(101, 4e-3)])
    core = model.SharedTailCore(table, table, tail, 0.0, 1.2)
    waves = model.node_waves(0.6, 0.6, math.pi / 2, 1.2)
    drawn = core.currents(waves, 2 * math.pi * 2.4e9)
    total = sum(drawn[node] for node in ("ip", "in", "qp", "qn"))
    assert np.allclose(total, 4e-3, rtol=1e-6)
    split = model.SharedTailCore(table, table, tail, 0.0, 1.2, split=True)
    drawn = split.currents(waves, 2 * math.pi * 2.4e9)
    assert np.allclose(drawn["ip"] + drawn["in"], 2e-3, rtol=1e-6)
    assert np.allclose(drawn["qp"] + drawn["qn"], 2e-3, rtol=1e-6)


def test_tail_capacitance_carries_its_own_current():
    table = square_law_table()
    tail = model.TailTable(np.linspace(0, 1, 101), [0.0], [np.full(101, 4e-3)])
    w = 2 * math.pi * 2.4e9
    core = model.SharedTailCore(table, table, tail, 0.0, 1.2, tail_c=1e-12)
    waves = model.node_waves(0.6, 0.6, math.pi / 4, 1.2)
    drawn = core.currents(waves, w)
    total = sum(drawn[node] for node in ("ip", "in", "qp", "qn"))
    vt = core.tail_node["ip"]
    slope = np.real(np.fft.ifft(1j * w * np.fft.fftfreq(len(vt), 1 / len(vt)) * np.fft.fft(vt)))
    # the devices draw the tail current plus C dv/dt at every phase, and the
    # capacitor's current averages out over the period
    assert np.allclose(total, 4e-3 + 1e-12 * slope, atol=1e-8)
    assert np.max(np.abs(1e-12 * slope)) > 1e-5
    assert total.mean() == pytest.approx(4e-3, rel=1e-6)


# ------------------------------------------------------------------------------
# Buffers
# ------------------------------------------------------------------------------

def test_linear_buffer_passes_the_amplitude_and_its_am():
    v_in = np.linspace(-1, 1, 201)
    buffer = model.Buffer(v_in, 2 * v_in, 0.5, {"bias": 2.2 * v_in}, 0.02)
    assert buffer.amplitude(0.6) == pytest.approx(0.6, rel=1e-6)
    assert buffer.compression(0.6) == pytest.approx(1.0, rel=1e-4)
    # 10 % more gain for 20 mV is 5 /V
    assert buffer.modulation("bias", 0.6) == pytest.approx(5.0, rel=1e-6)
    with pytest.raises(model.ModelError):
        buffer.modulation("vdd", 0.6)


def test_limiting_buffer_compresses_the_amplitude_ratio():
    v_in = np.linspace(-1, 1, 401)
    buffer = model.Buffer(v_in, 0.6 * np.tanh(v_in / 0.1), 0.8)
    assert 0 < buffer.compression(0.7) < 0.2
    solution = model.Solution(2.44e9, 0.70, 0.72, 89.0, None, None)
    # the buffers keep the phase error and shrink the amplitude error
    assert buffer.imrr_db(solution) > solution.imrr_db
    assert buffer.imrr_db(solution) == pytest.approx(measure_imrr(1.0, -1.0), abs=0.3)


def measure_imrr(ratio, phase_error):
    return model.measure.imrr_db(ratio, phase_error)


# ------------------------------------------------------------------------------
# Spur and phase noise
# ------------------------------------------------------------------------------

def spur_table(gate_hz_per_v=100e6, channel_hz_per_v=0.0, am=0.0):
    v_in = np.linspace(-1, 1, 201)
    flat = {"short": [0.5, 0.0], "test": [0.5, 0.0], "open": [0.5, 0.0]}
    quiet = {"short": [0.0, 0.0], "test": [0.0, 0.0], "open": [0.0, 0.0]}
    supply = {name: quiet for name in ("gate", "channel", "vdd", "vtail", "voff", "vbuf", "vcmb")}
    supply["gate"] = flat
    supply["channel"] = flat
    sensitivity = {name: {"hz_per_v": 0.0, "am_per_v": 0.0} for name in ("gate", "channel", "vdd", "vtail", "voff")}
    sensitivity["gate"] = {"hz_per_v": gate_hz_per_v, "am_per_v": am}
    sensitivity["channel"] = {"hz_per_v": channel_hz_per_v, "am_per_v": 0.0}
    return {"supply": supply, "sensitivity": sensitivity, "code": 31,
            "transistor": {"swing_v": 0.6, "f_hz": 2.44e9},
            "buffer": {"v_in": v_in.tolist(), "v_out": (2 * v_in).tolist(), "divider": 0.5, "step_v": 0.02,
                       "v_out_vdd": (2 * v_in).tolist(), "v_out_bias": (2 * v_in).tolist(),
                       "v_out_cm": (2 * v_in).tolist()}}


def test_spur_of_a_known_sensitivity_and_transfer():
    # 100 MHz/V x 0.5 x 10 mV is 500 kHz at 20 MHz, beta 0.025, -38.06 dBc
    value, deviation, _, output, _ = blocks.spur(spur_table(), 1e-3)
    assert abs(deviation) == pytest.approx(500e3, rel=1e-9)
    assert abs(output) == pytest.approx(0.0, abs=1e-12)
    assert value == pytest.approx(20 * math.log10(0.0125), abs=0.01)


def test_spur_cancels_when_gate_and_channel_follow_alike():
    value, deviation, _, _, _ = blocks.spur(spur_table(100e6, -100e6), 1e-3)
    assert abs(deviation) == pytest.approx(0.0, abs=1e-6)
    # a swapped sign doubles the deviation, 6 dB up
    doubled, _, _, _, _ = blocks.spur(spur_table(100e6, 100e6), 1e-3)
    assert doubled == pytest.approx(20 * math.log10(0.025), abs=0.01)


def test_spur_without_a_transfer_fails():
    table = spur_table()
    del table["supply"]["vtail"]
    with pytest.raises(model.ModelError):
        blocks.spur(table, 1e-3)


def test_fm_sideband_of_a_known_deviation():
    # 200 kHz peak at 20 MHz is beta = 0.01, so each sideband is beta / 2
    assert model.sidebands_dbc(2.44e9, 200e3 + 0j, 0j, 20e6) == pytest.approx(-46.02, abs=0.01)
    # AM in phase with FM adds on one side
    both = model.sidebands_dbc(2.44e9, 200e3 + 0j, 0.01 + 0j, 20e6)
    assert both == pytest.approx(20 * math.log10(0.005 + 0.005), abs=0.01)


def test_thevenin_transfer_at_the_measured_points():
    short, open_, test = 0.5 + 0.1j, 0.9 - 0.2j, 0.7 + 0.0j
    assert model.thevenin_transfer(short, open_, test, 1e3, 1e-9) == pytest.approx(short, abs=1e-9)
    assert model.thevenin_transfer(short, open_, test, 1e3, 1e3) == pytest.approx(test)
    assert model.thevenin_transfer(short, open_, test, 1e3, 1e15) == pytest.approx(open_, abs=1e-9)


def test_leeson_at_a_hand_computed_point():
    # F = 2, Q = 10, 1 V peak into 2 mS at 27 C, 1 MHz from 2.44 GHz: -126.08 dBc/Hz
    value = model.leeson_dbc_hz(2.44e9, 1e6, 10.0, 2.0, 1.0, 2e-3, 27.0)
    assert value == pytest.approx(-126.08, abs=0.01)
    # twice the Q is 6 dB lower, twice the noise factor 3 dB higher
    assert model.leeson_dbc_hz(2.44e9, 1e6, 20.0, 2.0, 1.0, 2e-3, 27.0) == pytest.approx(value - 6.02, abs=0.01)
    assert model.leeson_dbc_hz(2.44e9, 1e6, 10.0, 4.0, 1.0, 2e-3, 27.0) == pytest.approx(value + 3.01, abs=0.01)
    with pytest.raises(model.ModelError):
        model.leeson_dbc_hz(2.44e9, 1e6, 10.0, 0.0, 1.0, 2e-3, 27.0)


# ------------------------------------------------------------------------------
# Parameter tables and block outputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled.json", "missing_tank.json", "negative_coil.json",
                                  "text_number.json", "absent.json"])
def test_bad_parameter_table_fails(name):
    with pytest.raises(model.ModelError):
        model.load_parameters(CASES / name)


def test_tank_fit_recovers_a_known_tank(tmp_path):
    frequency = np.linspace(2.0e9, 3.0e9, 21)
    w = 2 * math.pi * frequency
    rows = np.column_stack([frequency, np.full_like(w, 2.5e-3), w * 1.4e-12 - 1 / (w * 3.05e-9)])
    path = tmp_path / "ac.txt"
    np.savetxt(path, rows, header="frequency yreal yimag", comments="")
    fit = blocks.fit_admittance(path)
    assert fit["c_f"] == pytest.approx(1.4e-12, rel=1e-6)
    assert fit["l_h"] == pytest.approx(3.05e-9, rel=1e-6)
    assert fit["g_s"] == pytest.approx(2.5e-3, rel=1e-6)


def test_tank_fit_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency yreal yimag\n2e9 0.0025 nope\n")
    with pytest.raises(blocks.search.RunError):
        blocks.fit_admittance(path)


def test_echoed_values_are_read_and_a_missing_one_fails(tmp_path):
    (tmp_path / "run.log").write_text("noise\nmodel_value vvar 0.7225\nmodel_value voff 7.5e-01\n")
    values = blocks.read_values(tmp_path)
    assert values == {"vvar": 0.7225, "voff": 0.75}
    with pytest.raises(blocks.search.RunError):
        blocks.need(values, "vtail")
    (tmp_path / "run.log").write_text("model_value vvar nan-ish\n")
    with pytest.raises(blocks.search.RunError):
        blocks.read_values(tmp_path)
