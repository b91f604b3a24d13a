# ==============================================================================
# test_sensitivity.py   spur sensitivities and the varactor correction
# ==============================================================================

import math
import subprocess

import numpy as np
import pytest

from qvco import blocks, measure, model, model_bench

F0 = 2.44e9
NAMES = list(blocks.SENSITIVITY_NODES)


# ------------------------------------------------------------------------------
# Cycle mean
# ------------------------------------------------------------------------------

def carrier(count=20000, span=10e-9):
    time = np.linspace(0, span, count)
    return time, np.sin(2 * math.pi * F0 * time + 0.3)


def test_cycle_mean_gives_the_offset():
    time, wave = carrier()
    ripple = 0.2 * np.sin(2 * math.pi * F0 * time + 1.1)
    assert blocks.cycle_mean(time, wave, [0.7 + ripple]) == pytest.approx(0.7, abs=2e-4)


def test_cycle_mean_averages_the_signals():
    time, wave = carrier()
    assert blocks.cycle_mean(time, wave, [np.full_like(time, 0.4), np.full_like(time, 0.8)]) == pytest.approx(0.6)


def test_cycle_mean_needs_cycles():
    time = np.linspace(0, 0.5e-9, 100)
    with pytest.raises(measure.MeasureError):
        blocks.cycle_mean(time, np.sin(2 * math.pi * F0 * time), [time])


# ------------------------------------------------------------------------------
# Sensitivities from measured moves
# ------------------------------------------------------------------------------

def cases(truth, moves, am=None):
    """Results and cycle means of a base run and one run per node, for known sensitivities."""
    am = am if am is not None else {name: 0.0 for name in NAMES}
    results = {"base": {"f_hz": F0, "amp_v": 0.7}}
    means = {"base": {name: 0.5 for name in NAMES}}
    for case, move in zip(NAMES, moves):
        shift = dict(zip(NAMES, move))
        results[case] = {"f_hz": F0 + sum(truth[n] * shift[n] for n in NAMES),
                         "amp_v": 0.7 * (1 + sum(am[n] * shift[n] for n in NAMES))}
        means[case] = {n: 0.5 + shift[n] for n in NAMES}
    return results, means


TRUTH = {"gate": -420e6, "channel": 470e6, "vtail": 300e6, "voff": 10e6, "vdd": 5e6}


def test_sensitivities_on_their_own_nodes():
    moves = np.diag([0.01, 0.01, 0.02, 0.02, 0.02])
    found = blocks.solve_sensitivities(*cases(TRUTH, moves))
    for name in NAMES:
        assert found[name]["hz_per_v"] == pytest.approx(TRUTH[name], rel=1e-9)


def test_sensitivities_take_the_drift_of_other_nodes_out():
    # the channel case moves the channel by 9 mV and the gates by 1 mV
    moves = np.diag([0.0098, 0.009, 0.02, 0.02, 0.02])
    moves[1, 0] = 0.001
    moves[4, 2] = 0.003
    found = blocks.solve_sensitivities(*cases(TRUTH, moves))
    assert found["channel"]["hz_per_v"] == pytest.approx(470e6, rel=1e-9)
    assert found["vdd"]["hz_per_v"] == pytest.approx(5e6, rel=1e-6)
    # the nominal step alone would read 4.3 MHz / 10 mV
    assert found["channel"]["move_v"] == pytest.approx(0.009)


def test_amplitude_sensitivities_keep_their_signs():
    am = {"gate": -0.17, "channel": 0.18, "vtail": 3.4, "voff": 0.002, "vdd": 0.19}
    found = blocks.solve_sensitivities(*cases(TRUTH, np.diag([0.01] * 5), am))
    for name in NAMES:
        assert found[name]["am_per_v"] == pytest.approx(am[name], rel=1e-6)


def test_sensitivities_refuse_cases_that_do_not_move():
    moves = np.diag([0.01, 0.01, 0.02, 0.02, 0.0])
    with pytest.raises(model.ModelError):
        blocks.solve_sensitivities(*cases(TRUTH, moves))


def test_sensitivities_refuse_a_missing_case():
    results, means = cases(TRUTH, np.diag([0.01] * 5))
    del results["voff"]
    with pytest.raises(model.ModelError):
        blocks.solve_sensitivities(results, means)
    results, means = cases(TRUTH, np.diag([0.01] * 5))
    del means["vdd"]
    with pytest.raises(model.ModelError):
        blocks.solve_sensitivities(results, means)


def test_sensitivities_from_a_common_move():
    # the channel is moved only together with the gates, as a ripple moves it
    moves = np.diag([0.01, 0.01, 0.02, 0.02, 0.02])
    moves[1, 0] = 0.01
    found = blocks.solve_sensitivities(*cases(TRUTH, moves))
    assert found["channel"]["hz_per_v"] == pytest.approx(TRUTH["channel"], rel=1e-9)
    assert found["gate"]["hz_per_v"] == pytest.approx(TRUTH["gate"], rel=1e-9)


# ------------------------------------------------------------------------------
# Varactor correction
# ------------------------------------------------------------------------------

def admittance(delta, drive):
    """Currents drawn from the gate and channel nodes by the correction, at 20 MHz with one node driven."""
    lines = ["varactor correction", "Vgate xdut.xcore.var_ip 0 dc 0 ac {}".format(1 if drive == "g" else 0),
             "Vchannel xdut.xcore.var_sd 0 dc 0 ac {}".format(1 if drive == "s" else 0)]
    for node in ("in", "qp", "qn"):
        lines.append(f"Vgate_{node} xdut.xcore.var_{node} 0 dc 0 ac 0")
    lines += blocks.varactor_correction(delta)
    lines += [".control", "ac lin 1 20e6 20e6",
              "print imag(-i(vgate))/(2*pi*20e6) imag(-i(vchannel))/(2*pi*20e6)", ".endc", ".end"]
    result = subprocess.run(["ngspice", "-b"], input="\n".join(lines) + "\n", capture_output=True, text=True)
    values = [float(line.split()[-1]) for line in result.stdout.splitlines()
              if line.strip().startswith("imag(")]
    assert len(values) == 2, result.stdout + result.stderr
    return values


def test_correction_adds_the_matrix():
    # gate row and column: C_gg 300 fF, C_gs -200 fF, C_sg -120 fF, C_ss 250 fF
    delta = [[300e-15, -200e-15], [-120e-15, 250e-15]]
    gate, channel = admittance(delta, "g")
    assert gate == pytest.approx(300e-15, rel=1e-3)
    # the channel node carries all four varactors
    assert channel == pytest.approx(4 * -120e-15, rel=1e-3)
    gate, channel = admittance(delta, "s")
    assert gate == pytest.approx(-200e-15, rel=1e-3)
    assert channel == pytest.approx(4 * 250e-15, rel=1e-3)


def test_moves_both_ways_cancel_the_curvature():
    # f = K v + c v^2 on the gate: a one-sided 10 mV step reads K + c 10 mV
    curvature = 3e9
    results = {"base": {"f_hz": F0, "amp_v": 0.7}}
    means = {"base": {name: 0.5 for name in NAMES}}
    moves = {"gate": 0.01, "gate_down": -0.01, "channel": 0.01, "vtail": 0.02, "voff": 0.02, "vdd": 0.02}
    for case, step in moves.items():
        node = case.split("_")[0]
        gain = TRUTH[node] * step + (curvature * step ** 2 if node == "gate" else 0.0)
        results[case] = {"f_hz": F0 + gain, "amp_v": 0.7}
        means[case] = {name: 0.5 + (step if name == node else 0.0) for name in NAMES}
    found = blocks.solve_sensitivities(results, means)
    assert found["gate"]["hz_per_v"] == pytest.approx(TRUTH["gate"], rel=1e-6)
    assert found["gate"]["move_v"] == pytest.approx(0.01)
    del results["gate_down"]
    one_sided = blocks.solve_sensitivities(results, means)
    assert one_sided["gate"]["hz_per_v"] == pytest.approx(TRUTH["gate"] + curvature * 0.01, rel=1e-6)


def test_sensitivities_refuse_too_few_cases():
    results, means = cases(TRUTH, np.diag([0.01] * 5))
    for case in ("voff", "vdd"):
        del results[case]
    with pytest.raises(model.ModelError):
        blocks.solve_sensitivities(results, means)


# ------------------------------------------------------------------------------
# Bank drains
# ------------------------------------------------------------------------------

DRAINS = {"bank0": 0.4, "bank1": 0.6, "bank2": 0.9, "bank3": 0.8, "bank4": 0.7, "voff": 0.3}


def test_bank_transfer_weights_the_open_bits():
    # code 12 leaves bits 0, 1 and 4 open, of 1, 2 and 16 units
    assert model_bench.bank_transfer(12, DRAINS.get) == pytest.approx((0.4 + 2 * 0.6 + 16 * 0.7) / 19)
    # code 19 leaves bits 2 and 3 open
    assert model_bench.bank_transfer(19, DRAINS.get) == pytest.approx((4 * 0.9 + 8 * 0.8) / 12)


def test_bank_transfer_of_a_closed_bank_is_voff():
    assert model_bench.bank_transfer(31, DRAINS.get) == pytest.approx(0.3)


def test_spur_takes_the_bank_drains(monkeypatch):
    table = {"code": 30, "transistor": {"swing_v": 0.6, "f_hz": 2.44e9},
             "sensitivity": {name: {"hz_per_v": 0.0, "am_per_v": 0.0} for name in model_bench.SPUR_NODES},
             "supply": {name: {"short": [value, 0.0], "test": [value, 0.0], "open": [value, 0.0]}
                        for name, value in dict(DRAINS, gate=0.0, channel=0.0, vdd=1.0, vtail=0.0, vbuf=0.0,
                                                      vcmb=0.0).items()}}
    table["sensitivity"]["voff"]["hz_per_v"] = 10e6
    monkeypatch.setattr(model_bench.model, "buffer_from", lambda _: type("B", (), {
        "compression": lambda self, a: 0.0, "modulation": lambda self, name, a: 0.0})())
    # code 30 leaves bit 0 open, whose drain follows 0.4 of the ripple: 10 MHz/V x 0.4 x 10 mV
    _, deviation, _, _, parts = model_bench.spur(table, 1e-3)
    assert abs(parts["voff"]) == pytest.approx(40e3, rel=1e-9)


# ------------------------------------------------------------------------------
# Sensitivity deck
# ------------------------------------------------------------------------------

def test_every_case_forces_its_own_level():
    nodes = blocks.held_nodes()
    control = blocks.sensitivity_control(nodes, 1.2, "vdd")
    levels = {}
    for line in control:
        if line.startswith("let ") and "+" in line:
            variable, expression = line[4:].split(" = ")
            levels[variable] = float(expression.split("+")[1])
    blocks_of = "\n".join(control).split("destroy")
    for (case, moved, step), block in zip(blocks.SENSITIVITY_CASES, blocks_of):
        forced = [line.split("$")[1] for line in block.splitlines()
                  if line.startswith("alter vforce_") and not line.endswith("_rest")]
        assert len(forced) == len(moved)
        # a case that moves its nodes down reads a level below rest, never the other case's
        assert all(levels[variable] == pytest.approx(step) for variable in forced)
    assert levels["gate0_gate"] == pytest.approx(-levels["gate0_gate_down"])


def test_bench_refuses_a_garbled_job_count(capsys):
    for argv in (["--jobs", "0"], ["--jobs", "x"], ["--jobs"], ["noise"]):
        assert blocks.run(lambda corner: pytest.fail("the bench ran"), "model_bench", argv) == 2
    assert "usage" in capsys.readouterr().err


def test_transfer_of_a_node_the_pin_does_not_reach():
    # short and test read alike, open a rounding step away: the node does not follow the pin
    short = 0.9997 - 0.00015j
    assert blocks.model.thevenin_transfer(short, short + 1e-9, short, 1e3, 1e3) == short
    assert blocks.model.thevenin_transfer(short, short + 1e-9, short, 1e3, 1e-3) == short
