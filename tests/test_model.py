# ==============================================================================
# test_model.py   describing-function model against known answers
# ==============================================================================

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from qvco import blocks, model, model_bench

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
# Device charge
# ------------------------------------------------------------------------------

AXIS_VG = np.linspace(0.0, 2.0, 21)
AXIS_VD = np.linspace(0.0, 2.0, 21)
AXIS_VS = np.linspace(0.0, 1.4, 15)
C_DEV = 0.05 * C_F
W_TEST = 2 * math.pi * 2.4e9


def grid_voltages():
    return np.meshgrid(AXIS_VS, AXIS_VG, AXIS_VD, indexing="ij")


def strong_tables(coupling_share=0.02):
    """A square-law pair strong enough to oscillate in the test tanks, with a weak coupling pair."""
    vs, vg, vd = grid_voltages()
    current = 1e-2 * np.clip(vg - vs - 0.4, 0, None) ** 2 * np.tanh(4 * np.clip(vd - vs, 0, None))
    return (model.DeviceTable(AXIS_VG, AXIS_VD, AXIS_VS, current),
            model.DeviceTable(AXIS_VG, AXIS_VD, AXIS_VS, coupling_share * current))


def charges(gate=None, drain=None, source=None):
    zero = np.zeros((len(AXIS_VS), len(AXIS_VG), len(AXIS_VD)))
    return model.ChargeTable(AXIS_VG, AXIS_VD, AXIS_VS, zero if gate is None else gate,
                             zero if drain is None else drain, zero if source is None else source)


def core_charge(switch=None, coupling=None, gate_c=0.0, rest_tail_v=1.2):
    return model.CoreCharge(switch or charges(), coupling or charges(), gate_c, 1.2, rest_tail_v)


def strong_core(charge=None, tail_c=0.0):
    switch, coupling = strong_tables()
    tail = model.TailTable(np.linspace(0, 1.4, 141), [0.0], [np.full(141, 10e-3)])
    return model.SharedTailCore(switch, coupling, tail, 0.0, 1.2, charge=charge, tail_c=tail_c)


def conducting_capacitor(per_node):
    """Drain charge per_node * v_d while the tail sits below 0.6 V, none above 0.8 V (en low)."""
    vs, _, vd = grid_voltages()
    present = np.clip((0.8 - vs) / 0.2, 0.0, 1.0)
    return charges(drain=per_node * present * vd)


def shifted_frequency(plain, tank, added):
    """w (C + dC) - 1 / (w L) = B, where B is the coupling's susceptance in the plain solution."""
    w0 = 2 * math.pi * plain.f_hz
    susceptance = w0 * tank.c_f - 1 / (w0 * tank.l_h)
    c = tank.c_f + added
    return (susceptance + math.sqrt(susceptance ** 2 + 4 * c / tank.l_h)) / (2 * c) / (2 * math.pi)


@pytest.fixture(scope="module")
def uncharged():
    tank = model.Tank(L_H, C_F, G_S)
    return tank, model.solve(tank, tank, strong_core())


def test_derivative_of_a_sampled_cosine():
    theta = 2 * np.pi * np.arange(model.SAMPLES) / model.SAMPLES
    slope = model.derivative(0.3 * np.cos(theta), W_TEST)
    assert np.allclose(slope, -0.3 * W_TEST * np.sin(theta), atol=1e-6 * W_TEST)


def test_charge_drawn_only_while_conducting_moves_the_frequency(uncharged):
    tank, plain = uncharged
    # a capacitor from each tank node to ground adds half of itself across the tank
    core = strong_core(core_charge(switch=conducting_capacitor(2 * C_DEV)))
    assert core.rest_c == pytest.approx(0.0, abs=1e-18)
    loaded = model.solve(tank, tank, core)
    assert max(core.tail_node["ip"]) < 0.6
    expected = shifted_frequency(plain, tank, C_DEV)
    assert loaded.f_hz == pytest.approx(expected, rel=1e-5)
    # the coupling is weak, so this is the tank's own resonance with the device
    assert loaded.f_hz == pytest.approx(model.resonance_hz(L_H, C_F + C_DEV), rel=3e-3)
    # a swapped sign or twice the charge lands far outside the tolerance
    for wrong in (-C_DEV, 2 * C_DEV):
        assert abs(shifted_frequency(plain, tank, wrong) / expected - 1) > 1e-2
    assert loaded.amp_i == pytest.approx(plain.amp_i, rel=1e-4)


def test_charge_already_in_the_tank_fit_leaves_the_frequency(uncharged):
    tank, plain = uncharged
    _, _, vd = grid_voltages()
    core = strong_core(core_charge(switch=charges(drain=2 * C_DEV * vd)))
    assert core.rest_c == pytest.approx(C_DEV, rel=1e-9, abs=0)
    assert model.solve(tank, tank, core).f_hz == pytest.approx(plain.f_hz, rel=1e-7)


def rest_case(term):
    vs, vg, vd = grid_voltages()
    c = 10e-15
    if term == "drain":
        return core_charge(switch=charges(drain=c * vd)), c / 2
    if term == "coupling_drain":
        return core_charge(coupling=charges(drain=c * vd)), c / 2
    if term == "gate_drain":
        return core_charge(switch=charges(gate=c * (vg - vd), drain=c * (vd - vg))), 2 * c
    if term == "gate_source":
        return core_charge(switch=charges(gate=c * (vg - vs), source=c * (vs - vg))), c / 2
    if term == "coupling_gate":
        return core_charge(coupling=charges(gate=c * (vg - vs)), gate_c=4e-15), (c + 4e-15) / 2
    raise ValueError(term)


@pytest.mark.parametrize("term", ["drain", "coupling_drain", "gate_drain", "gate_source", "coupling_gate"])
def test_rest_capacitance_of_each_term(term):
    charge, expected = rest_case(term)
    assert charge.rest_capacitance() == pytest.approx(expected, rel=1e-9, abs=0)


def test_rest_loss_of_the_coupling_gate_resistor():
    # ip drives the gate at qn, c + c_w behind R: Y = j w C / (1 + j w R C) on each node
    _, vg, _ = grid_voltages()
    c, wiring, resistance = 60e-15, 20e-15, 125.0
    charge = core_charge(coupling=charges(gate=c * vg), gate_c=wiring)
    charge.gate_r = resistance
    total = c + wiring
    expected = total / (1 + 1j * model.REST_W * resistance * total) / 2
    found = charge.rest_capacitance()
    assert found.real == pytest.approx(expected.real, rel=1e-6, abs=0)
    assert found.imag == pytest.approx(expected.imag, rel=1e-6, abs=0)
    assert found.imag < -0.05 * found.real


def test_gate_behind_its_resistor_at_rest_draws_nothing_more():
    # the core's lag is that of the resistor and the linear gate, so the fit already holds all of it
    _, vg, _ = grid_voltages()
    c, resistance = 80e-15, 125.0
    charge = core_charge(coupling=charges(gate=c * vg))
    charge.gate_r = resistance
    switch, coupling = strong_tables()
    tail = model.TailTable(np.linspace(0, 1.4, 141), [0.0], [np.full(141, 10e-3)])
    core = model.SharedTailCore(switch, coupling, tail, resistance * c, 1.2, charge=charge)
    waves = model.node_waves(0.7, 0.7, math.pi / 2, 1.2)
    total = core.node_currents(waves, model.REST_W)
    drawn = core.currents(waves, model.REST_W)
    for plus, minus in (("ip", "in"), ("qp", "qn")):
        extra = model.fundamental((total[plus] - total[minus] - drawn[plus] + drawn[minus]) / 2)
        assert abs(extra) < 1e-9
    # without the rest loss the resistor's loss would stay
    core.rest_loss_c = 0.0
    total = core.node_currents(waves, model.REST_W)
    extra = model.fundamental((total["ip"] - total["in"] - drawn["ip"] + drawn["in"]) / 2)
    assert abs(extra) > 1e-6


def test_each_tank_node_carries_its_devices_charge():
    # the switch at ip has its gate on in, the coupling device at qn its gate driven by ip
    vs, vg, vd = grid_voltages()
    charge = model.CoreCharge(charges(gate=1e-15 * vg, drain=2e-15 * vd), charges(gate=4e-15 * vg, drain=8e-15 * vd),
                              16e-15, 1.2, 1.0)
    nodes = {"ip": np.array([1.0]), "in": np.array([1.1]), "qp": np.array([1.2]), "qn": np.array([1.3])}
    gates = {"ip": np.array([0.5]), "in": np.array([0.6]), "qp": np.array([0.7]), "qn": np.array([0.8])}
    tail = {node: np.array([0.3]) for node in nodes}
    held = charge.node_charges(nodes, gates, tail)
    # drains of both devices at ip, gate of the switch at in, and the gate at qn that ip drives
    expected = 2e-15 * 1.0 + 8e-15 * 1.0 + 1e-15 * 1.0 + (4e-15 + 16e-15) * 0.8
    assert float(held["ip"][0]) == pytest.approx(expected, rel=1e-9, abs=0)
    # qp drives the coupling gate of ip
    expected_qp = 2e-15 * 1.2 + 8e-15 * 1.2 + 1e-15 * 1.2 + (4e-15 + 16e-15) * 0.5
    assert float(held["qp"][0]) == pytest.approx(expected_qp, rel=1e-9, abs=0)


def test_source_charge_acts_as_tail_capacitance():
    vs, _, _ = grid_voltages()
    waves = model.node_waves(0.8, 0.8, math.pi / 2, 1.2)
    lumped = strong_core(tail_c=1e-12)
    lumped.currents(waves, W_TEST)
    # eight devices of 1/8 pF each from source to ground, nothing in the tanks at rest
    eighth = charges(source=1e-12 / 8 * vs)
    charged = strong_core(core_charge(eighth, eighth))
    charged.currents(waves, W_TEST)
    assert np.allclose(charged.tail_node["ip"], lumped.tail_node["ip"], atol=1e-7)
    plain = strong_core()
    plain.currents(waves, W_TEST)
    assert np.max(np.abs(plain.tail_node["ip"] - lumped.tail_node["ip"])) > 1e-3
    # twice the charge is a different node
    doubled = charges(source=1e-12 / 4 * vs)
    twice = strong_core(core_charge(doubled, doubled))
    twice.currents(waves, W_TEST)
    assert np.max(np.abs(twice.tail_node["ip"] - lumped.tail_node["ip"])) > 3e-4


def parameter_table():
    switch, coupling = strong_tables()
    vs, vg, vd = grid_voltages()
    entry = {"vg": AXIS_VG.tolist(), "vd": AXIS_VD.tolist(), "vs": AXIS_VS.tolist()}
    zero = np.zeros_like(vs).tolist()
    return {
        "switch": dict(entry, current=switch.current.tolist(), gate_charge=zero,
                       drain_charge=(2 * C_DEV * np.clip((0.8 - vs) / 0.2, 0, 1) * vd).tolist(), source_charge=zero),
        "coupling": dict(entry, current=coupling.current.tolist(), gate_charge=zero, drain_charge=zero,
                         source_charge=zero),
        "tail": {"vt": np.linspace(0, 1.4, 141).tolist(), "offsets": [0.0], "current": [[10e-3] * 141]},
        "tau_s": 0.0, "lag_a": 1.0, "v_tank_dc": 1.2, "tail_c_f": 0.0, "gate_c_f": 0.0, "gate_r_ohm": 125.0,
        "rest_tank_v": 1.2, "rest_tail_v": 1.2, "vtune_v": 0.5, "vvar_v": 0.7,
        "varactor": varactor_entry(lambda gate: 0.5e-12 * gate),
        "tank": {"l_h": L_H, "c_f": C_F, "g_s": G_S},
    }


def varactor_entry(charge_of_gate, coupling_c=1.2e-12):
    gate = np.linspace(0.0, 1.9, 77)
    channel = np.linspace(0.0, 1.4, 15)
    return {"vg": gate.tolist(), "vsd": channel.tolist(), "coupling_c_f": coupling_c,
            "gate_charge": np.array([charge_of_gate(gate) for _ in channel]).tolist()}


def test_parameter_table_gives_the_charged_core(uncharged):
    core = model.core_from(parameter_table())
    assert core.charge is not None
    # only the linear varactor is held at rest: 1.2 pF in series with 0.5 pF on each node
    assert core.rest_c == pytest.approx(0.5 * 0.6e-24 / 1.7e-12, rel=1e-9, abs=0)
    tank, plain = uncharged
    # the code search solves with the charge as well
    solution = model_bench.frequency_at(parameter_table(), parameter_table()["tank"])
    assert solution.f_hz == pytest.approx(shifted_frequency(plain, tank, C_DEV), rel=1e-5)


def garbled(kind):
    table = parameter_table()
    if kind == "missing":
        del table["switch"]["gate_charge"]
    elif kind == "shape":
        table["coupling"]["drain_charge"] = table["coupling"]["drain_charge"][:-1]
    elif kind == "text":
        table["switch"]["source_charge"] = "charge"
    elif kind == "not_finite":
        table["coupling"]["gate_charge"][3][4][5] = float("nan")
    elif kind == "ragged":
        table["switch"]["drain_charge"][2][3] = table["switch"]["drain_charge"][2][3][:-2]
    elif kind == "no_rest":
        del table["rest_tail_v"]
    elif kind == "no_gate_wiring":
        table["gate_c_f"] = "4f"
    elif kind == "no_varactor":
        del table["varactor"]
    elif kind == "varactor_falling":
        table["varactor"] = varactor_entry(lambda gate: -0.5e-12 * gate)
    elif kind == "varactor_bias_outside":
        table["vvar_v"] = 2.5
    elif kind == "no_varactor_bias":
        del table["vvar_v"]
    elif kind == "common_garbled":
        table["tank_common"] = {"l_h": 1.5e-9, "c_f": "1.9p", "g_s": 3e-3, "g_slope": 0.0, "w_ref": 3e10}
    return table


@pytest.mark.parametrize("kind", ["missing", "shape", "text", "not_finite", "ragged", "no_rest", "no_gate_wiring",
                                  "no_varactor", "varactor_falling", "varactor_bias_outside", "no_varactor_bias"])
def test_garbled_or_missing_charge_table_fails(kind):
    with pytest.raises(model.ModelError):
        model.core_from(garbled(kind))


def test_garbled_common_mode_tank_fails():
    with pytest.raises(model.ModelError):
        model.common_from(garbled("common_garbled"))
    assert model.common_from(parameter_table()) is None


# ------------------------------------------------------------------------------
# Varactor branch
# ------------------------------------------------------------------------------

def sampled_cosine(amplitude):
    theta = 2 * np.pi * np.arange(model.SAMPLES) / model.SAMPLES
    return amplitude * np.cos(theta)


def branch(charge_of_gate, coupling_c, v_bias=0.7):
    entry = varactor_entry(charge_of_gate, coupling_c)
    return model.VaractorBranch(entry["vg"], entry["vsd"], entry["gate_charge"], coupling_c, v_bias, 0.5)


def test_linear_varactor_is_in_series_with_its_capacitor():
    varactor = branch(lambda gate: 0.8e-12 * gate, 1.2e-12)
    for amplitude in (0.01, 0.3):
        drawn = model.fundamental(varactor.charge(1.2 + sampled_cosine(amplitude)))
        assert drawn.real / amplitude == pytest.approx(0.48e-12, rel=1e-9, abs=0)
    gate = varactor.gate(1.2 + sampled_cosine(0.3))
    assert np.mean(gate) == pytest.approx(0.7, abs=1e-9)
    assert np.ptp(gate) / 2 == pytest.approx(0.3 * 1.2 / 2.0, rel=1e-6)


def test_varactor_with_a_knee_above_its_bias():
    # C1 below 0.8 V and C2 above, gate at 0.7 V behind a capacitor large enough to pass the swing whole
    low, high, knee, amplitude = 0.4e-12, 1.6e-12, 0.1, 0.3
    varactor = branch(lambda gate: low * gate + (high - low) * np.clip(gate - 0.8, 0, None), 1e-6)
    drawn = model.fundamental(varactor.charge(1.2 + sampled_cosine(amplitude))).real / amplitude
    angle = math.acos(knee / amplitude)
    expected = low + (high - low) * (angle - math.sin(angle) * math.cos(angle)) / math.pi
    assert drawn == pytest.approx(expected, rel=2e-3, abs=0)
    assert abs(drawn - low) > 0.1 * low
    # small-signal at the bias, below the knee, is C1 alone
    small = model.fundamental(varactor.charge(1.2 + sampled_cosine(1e-3))).real / 1e-3
    assert small == pytest.approx(low, rel=1e-3, abs=0)


def test_varactor_adds_only_its_large_signal_excess():
    charge = core_charge()
    knee = lambda gate: 0.4e-12 * gate + 1.2e-12 * np.clip(gate - 0.8, 0, None)
    varactor = branch(knee, 1e-6)
    charge.varactor = varactor
    # per node the small-signal varactor at rest, half of it across the tank
    assert charge.rest_capacitance() == pytest.approx(0.2e-12, rel=1e-3, abs=0)
    assert charge.rest_capacitance(common=True) == pytest.approx(0.4e-12, rel=1e-3, abs=0)


# ------------------------------------------------------------------------------
# Common mode at twice the carrier
# ------------------------------------------------------------------------------

class SquaringCore(CubicCore):
    """The van der Pol tanks, each also drawing k v^2 on both of its nodes."""

    def __init__(self, k):
        super().__init__()
        self.k = k

    def currents(self, waves, w):
        drawn = super().currents(waves, w)
        common_i = self.k * (waves.ip - waves.in_) ** 2
        common_q = self.k * (waves.qp - waves.qn) ** 2
        return {"ip": drawn["ip"] + common_i, "in": drawn["in"] + common_i,
                "qp": drawn["qp"] + common_q, "qn": drawn["qn"] + common_q}


def test_node_waves_carry_the_common_mode():
    waves = model.node_waves(0.6, 0.5, math.pi / 2, 1.2, 0.02 - 0.01j, -0.03j)
    assert model.harmonic((waves.ip + waves.in_) / 2, 2) == pytest.approx(0.02 - 0.01j, abs=1e-12)
    assert model.harmonic((waves.qp + waves.qn) / 2, 2) == pytest.approx(-0.03j, abs=1e-12)
    assert model.fundamental(waves.ip - waves.in_) == pytest.approx(0.6, abs=1e-12)


def test_common_mode_balance_of_a_squaring_core():
    tank = model.Tank(L_H, C_F, G_S)
    common = model.Tank(1.5e-9, 1.9e-12, 3.5e-3, 0.0, 2 * math.pi * 4.88e9)
    k = 2e-3
    solution = model.solve(tank, tank, SquaringCore(k), common=common)
    y = common.admittance(4 * math.pi * solution.f_hz)
    # k v^2 with v = A cos(wt - phi) has k A^2 / 2 at twice the carrier, phase -2 phi
    expected_i = -k * solution.amp_i ** 2 / 2 / y
    expected_q = -k * solution.amp_q ** 2 / 2 * cmath.exp(-2j * math.radians(solution.phase_deg)) / y
    assert solution.common_i == pytest.approx(expected_i, rel=1e-6)
    assert solution.common_q == pytest.approx(expected_q, rel=1e-6)
    assert abs(expected_i) > 1e-3
    # the common mode of the tanks leaves the differential solution of this core alone
    plain = model.solve(tank, tank, SquaringCore(k))
    assert solution.f_hz == pytest.approx(plain.f_hz, rel=1e-9)
    assert plain.common_i == 0


@pytest.mark.parametrize("term, expected", [("drain", 10e-15), ("gate_drain", 0.0), ("coupling_gate_drain", 40e-15)])
def test_rest_common_capacitance_of_each_term(term, expected):
    _, vg, vd = grid_voltages()
    c = 10e-15
    if term == "drain":
        charge = core_charge(switch=charges(drain=c * vd))
    elif term == "gate_drain":
        # the switch's gate and drain move together
        charge = core_charge(switch=charges(gate=c * (vg - vd), drain=c * (vd - vg)))
    else:
        # the Q tank moves the other way, so the coupling device at ip and the one whose gate ip drives
        # each see twice the node's swing
        charge = core_charge(coupling=charges(gate=c * (vg - vd), drain=c * (vd - vg)))
    assert charge.rest_capacitance(common=True) == pytest.approx(expected, rel=1e-9, abs=1e-21)


def quadratic_capacitances():
    """Terminal capacitances of known quadratic charges, and the charges themselves."""
    vs, vg, vd = grid_voltages()
    c = 1e-15
    charge = {"gate": c * ((vg - vs) ** 2 + vg * vd), "drain": c * (vd - vg) * (1 + vs),
              "source": c * (vs ** 2 - vs * vg)}
    caps = {"gg": c * (2 * (vg - vs) + vd), "gd": c * vg, "gs": -2 * c * (vg - vs),
            "dg": -c * (1 + vs), "dd": c * (1 + vs), "ds": c * (vd - vg),
            "sg": -c * vs, "sd": 0 * vs, "ss": c * (2 * vs - vg)}
    return charge, caps


def test_charge_tables_integrate_the_capacitances():
    charge, caps = quadratic_capacitances()
    tables, mismatch = blocks.charge_tables(AXIS_VG, AXIS_VD, AXIS_VS, caps)
    assert mismatch < 0.02
    for name, expected in charge.items():
        found = tables[f"{name}_charge"]
        # the integral starts from zero at the lowest vs and vg and the highest vd
        assert found[0, 0, -1] == 0.0
        assert np.allclose(found, expected - expected[0, 0, -1], atol=1e-20)


@pytest.mark.parametrize("pair, factor", [("dg", -1.0), ("gd", 2.0), ("ds", -1.0)])
def test_charge_tables_refuse_capacitances_of_no_charge(pair, factor):
    _, caps = quadratic_capacitances()
    caps[pair] = factor * caps[pair]
    with pytest.raises(blocks.search.RunError):
        blocks.charge_tables(AXIS_VG, AXIS_VD, AXIS_VS, caps)


def test_capacitance_sums_of_the_kit_values():
    fields = "X0 ip in tail vss sg13_lv_nmos w=4.5u l=0.13u m=24".split()
    saved, lines = blocks.capacitance_lines([fields], "sw", "switch")
    device = "@n.x0_sw0.nsg13_lv_nmos"
    assert f"{device}[cgdol]" in saved and f"{device}[cjd]" in saved
    assert f"let c_switch_dg = 0 - {device}[cdg] - {device}[cgdol]" in lines
    assert f"let c_switch_dd = 0 + {device}[cdd] + {device}[cgdol] + {device}[cjd]" in lines
    assert f"let c_switch_ds = 0 - {device}[cds]" in lines
    assert f"let c_switch_gg = 0 + {device}[cgg] + {device}[cgsol] + {device}[cgdol]" in lines


def check_values(swap=None, delay=0.0):
    # switching device at tt, on and off, as .ac and the kit's values gave them
    measured = {"switch_dg": -100.9e-15, "switch_dd": 98.1e-15, "switch_ds": 27.8e-15,
                "coupling_dg": -61.9e-15, "coupling_dd": 60.0e-15, "coupling_ds": 17.2e-15,
                "gate_gg": 304.2e-15, "gate_gd": -113.0e-15, "gate_gs": -188.3e-15}
    # the gate resistance's delay of the drain current, which sums to zero over the row
    composed = dict(measured, switch_dg=-88.1e-15, switch_dd=93.3e-15, switch_ds=19.9e-15,
                    coupling_dg=-53.9e-15, coupling_dd=57.0e-15, coupling_ds=12.2e-15)
    if swap:
        composed[swap] = -composed[swap]
    values = {}
    for point in ("on", "off"):
        values.update({f"ac_{point}_{name}": value for name, value in measured.items()})
        values.update({f"op_{point}_{name}": value for name, value in (composed if point == "on" else measured).items()})
    return values


def test_capacitance_check_against_ac():
    blocks.check_capacitances(check_values())
    for swap in ("switch_ds", "gate_gd", "coupling_dg", "gate_gg"):
        with pytest.raises(blocks.search.RunError):
            blocks.check_capacitances(check_values(swap))
    # a wrong drain entry off, where the gate resistance does not act
    values = check_values()
    values["op_off_switch_dd"] *= 2
    with pytest.raises(blocks.search.RunError):
        blocks.check_capacitances(values)
    values = check_values()
    del values["ac_on_gate_gs"]
    with pytest.raises(blocks.search.RunError):
        blocks.check_capacitances(values)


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
    value, deviation, _, output, _ = model_bench.spur(spur_table(), 1e-3)
    assert abs(deviation) == pytest.approx(500e3, rel=1e-9)
    assert abs(output) == pytest.approx(0.0, abs=1e-12)
    assert value == pytest.approx(20 * math.log10(0.0125), abs=0.01)


def test_spur_cancels_when_gate_and_channel_follow_alike():
    value, deviation, _, _, _ = model_bench.spur(spur_table(100e6, -100e6), 1e-3)
    assert abs(deviation) == pytest.approx(0.0, abs=1e-6)
    # a swapped sign doubles the deviation, 6 dB up
    doubled, _, _, _, _ = model_bench.spur(spur_table(100e6, 100e6), 1e-3)
    assert doubled == pytest.approx(20 * math.log10(0.025), abs=0.01)


def test_spur_without_a_transfer_fails():
    table = spur_table()
    del table["supply"]["vtail"]
    with pytest.raises(model.ModelError):
        model_bench.spur(table, 1e-3)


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
    assert fit["c_f"] == pytest.approx(1.4e-12, rel=1e-6, abs=0)
    assert fit["l_h"] == pytest.approx(3.05e-9, rel=1e-6, abs=0)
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
