# ==============================================================================
# test_search.py   known-answer tests of the code search and tank fit
# ==============================================================================

import math
import os

import numpy as np
import pytest

from qvco import measure, search


# ------------------------------------------------------------------------------
# Tank capacitance fit
# ------------------------------------------------------------------------------

def write_tank(path, capacitance, inductance, conductance=2e-3):
    frequency = np.linspace(2.2e9, 2.7e9, 11)
    omega = 2 * math.pi * frequency
    susceptance = omega * capacitance - 1 / (omega * inductance)
    with open(path, "w") as handle:
        handle.write("frequency yreal yimag\n")
        for row in zip(frequency, conductance + 0 * omega, susceptance):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_fit_gives_the_tank_back(tmp_path):
    path = write_tank(tmp_path / "ac.txt", 1.5e-12, 3.0e-9)
    assert search.fit_tank(path) == pytest.approx(1.5e-12, rel=1e-6)


def test_fit_tells_half_and_double(tmp_path):
    for capacitance in (0.75e-12, 3.0e-12):
        path = write_tank(tmp_path / "ac.txt", capacitance, 3.0e-9)
        assert search.fit_tank(path) == pytest.approx(capacitance, rel=1e-6)


def test_fit_refuses_a_wrong_coil(tmp_path):
    path = write_tank(tmp_path / "ac.txt", 1.5e-12, 6.0e-9)
    with pytest.raises(search.RunError):
        search.fit_tank(path)


def test_fit_refuses_a_swapped_sign(tmp_path):
    frequency = np.linspace(2.2e9, 2.7e9, 11)
    omega = 2 * math.pi * frequency
    path = tmp_path / "ac.txt"
    rows = np.column_stack([frequency, 0 * omega, -(omega * 1.5e-12 - 1 / (omega * 3e-9))])
    np.savetxt(path, rows, header="frequency yreal yimag", comments="")
    with pytest.raises(search.RunError):
        search.fit_tank(path)


def test_fit_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(search.RunError):
        search.fit_tank(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency yreal yimag\n2.2e9 1e-3 x\n2.3e9 1e-3 2e-3\n2.4e9 1e-3 3e-3\n")
    with pytest.raises(search.RunError):
        search.fit_tank(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("frequency yreal yimag\n")
    with pytest.raises(search.RunError):
        search.fit_tank(empty)


def test_mim_side_gives_its_capacitance():
    for capacitance in (7.5e-15, 100e-15):
        side = search.mim_side_um(capacitance)
        value = search.MIM_AREA_FF * side ** 2 + search.MIM_EDGE_FF * 4 * side
        assert value == pytest.approx(capacitance * 1e15, rel=1e-9)
    assert search.mim_side_um(7.5e-15) == pytest.approx(2.1837, abs=1e-3)


# ------------------------------------------------------------------------------
# Code search on a made-up VCO
# ------------------------------------------------------------------------------

class Result:
    def __init__(self, f_hz):
        self.f_hz = f_hz


def made_up_vco(offset_mhz=0.0, falling=False):
    """Frequency falls 0.59 % a code and rises 130 MHz over the tuning range."""
    def oscillate(corner, code, vtune, **options):
        share = (vtune - 0.2) / 0.7
        if falling:
            share = 1 - share
        f_mhz = (2390 + offset_mhz + 130 * share) * math.exp(-search.STEP_SHARE * (code - 16))
        corner.append((code, vtune))
        return Result(f_mhz * 1e6)
    return oscillate


@pytest.mark.parametrize("offset", [0.0, 120.0, -150.0, 200.0])
def test_find_code_covers_the_band(monkeypatch, offset):
    monkeypatch.setattr(search, "oscillate", made_up_vco(offset))
    runs = []
    code, low, high, _ = search.find_code(runs)
    assert low <= search.BAND_LOW_MHZ and high >= search.BAND_HIGH_MHZ
    assert len(runs) <= 6


def test_find_code_out_of_range_gives_the_nearest(monkeypatch):
    monkeypatch.setattr(search, "oscillate", made_up_vco(400.0))
    code, low, high, _ = search.find_code([])
    assert code == search.CODES - 1
    assert search.margin(low, high) < 0


def test_find_code_moves_the_right_way(monkeypatch):
    monkeypatch.setattr(search, "oscillate", made_up_vco(200.0))
    code, _, _, _ = search.find_code([])
    assert code > 16
    monkeypatch.setattr(search, "oscillate", made_up_vco(-200.0))
    code, _, _, _ = search.find_code([])
    assert code < 16


def test_find_code_with_falling_tuning(monkeypatch):
    monkeypatch.setattr(search, "oscillate", made_up_vco(40.0, falling=True))
    code, low, high, _ = search.find_code([])
    assert low <= search.BAND_LOW_MHZ and high >= search.BAND_HIGH_MHZ


def test_margin_is_the_worse_end():
    assert search.margin(2390.0, 2500.0) == pytest.approx(10.0)
    assert search.margin(2380.0, 2490.0) == pytest.approx(10.0)
    assert search.margin(2410.0, 2500.0) == pytest.approx(-10.0)


def test_vtune_for_a_target():
    points = {0.2: 2380.0, 0.9: 2520.0}
    assert search.vtune_for(2440.0, points) == pytest.approx(0.5)
    assert search.vtune_for(2400.0, points) == pytest.approx(0.3)
    assert search.vtune_for(2600.0, points) == pytest.approx(0.9)
    points[0.5] = 2400.0
    assert search.vtune_for(2440.0, points) == pytest.approx(0.5 + 0.4 / 3)


def test_vtune_for_falling_tuning():
    points = {0.2: 2520.0, 0.9: 2380.0}
    assert search.vtune_for(2400.0, points) == pytest.approx(0.8)
    assert search.vtune_for(2500.0, points) == pytest.approx(0.3)


def test_tune_to_refines(monkeypatch):
    monkeypatch.setattr(search, "oscillate", made_up_vco(0.0))
    points = {0.2: 2390.0, 0.9: 2520.0}
    runs = []
    vtune, result = search.tune_to(runs, 16, 2440.0, points)
    assert result.f_hz / 1e6 == pytest.approx(2440.0, abs=10.0)


def test_corner_needs_the_signoff_environment():
    with pytest.raises(search.RunError):
        search.Corner({})


# ------------------------------------------------------------------------------
# Split-tail copy of the core
# ------------------------------------------------------------------------------

CORE = """* cells
.subckt qvco_core ip in qp qn vtail vvar vtune vdd vss
XMsw_ip ip in tail vss sg13_lv_nmos w=160u l=0.13u ng=32 m=1
XMsw_in in ip tail vss sg13_lv_nmos w=160u l=0.13u ng=32 m=1
XMsw_qp qp qn tail vss sg13_lv_nmos w=160u l=0.13u ng=32 m=1
XMsw_qn qn qp tail vss sg13_lv_nmos w=160u l=0.13u ng=32 m=1
XMcpl_ip ip qp tail vss sg13_lv_nmos w=72u l=0.13u ng=16 m=1
XMcpl_in in qn tail vss sg13_lv_nmos w=72u l=0.13u ng=16 m=1
XMcpl_qp qp in tail vss sg13_lv_nmos w=72u l=0.13u ng=16 m=1
XMcpl_qn qn ip tail vss sg13_lv_nmos w=72u l=0.13u ng=16 m=1
XMtail tail vtail vss vss sg13_lv_nmos w=280u l=0.5u ng=28 m=1
XCw_tail tail vss cparasitic C=30f
.ends qvco_core
.subckt qvco_bank tp tn
.ends qvco_bank
"""


def core_of(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    end = next(n for n in range(start, len(lines)) if lines[n].startswith(".ends"))
    return lines[start + 1:end]


def test_split_tail_halves_the_tail():
    text = search.split_tail(CORE)
    split = core_of(text, "qvco_core")
    shared = core_of(text, "qvco_core_shared")
    assert shared == core_of(CORE, "qvco_core")
    tails = [line for line in split if line.startswith("XMtail")]
    assert tails == ["XMtail_i tail_i vtail vss vss sg13_lv_nmos w=140u l=0.5u ng=14 m=1",
                     "XMtail_q tail_q vtail vss vss sg13_lv_nmos w=140u l=0.5u ng=14 m=1"]
    sources = {line.split()[0]: line.split()[3] for line in split if line.startswith(("XMsw", "XMcpl"))}
    assert sources == {"XMsw_ip": "tail_i", "XMsw_in": "tail_i", "XMcpl_ip": "tail_i", "XMcpl_in": "tail_i",
                       "XMsw_qp": "tail_q", "XMsw_qn": "tail_q", "XMcpl_qp": "tail_q", "XMcpl_qn": "tail_q"}
    assert "XCw_tail_i tail_i vss cparasitic C=15f" in split
    assert ".subckt qvco_bank tp tn" in text


def test_split_tail_refuses_an_unknown_core():
    with pytest.raises(search.RunError):
        search.split_tail(CORE.replace("qvco_core", "other_core"))
    with pytest.raises(search.RunError):
        search.split_tail(CORE.replace("XMtail tail", "XMbig tail"))


# ------------------------------------------------------------------------------
# Coupling sweep netlists
# ------------------------------------------------------------------------------

COUPLED = """* cells
.subckt qvco_bias ibias vtail vss
XRbias ibias vtail vss rppd w=2u l=1.65u m=1 b=0
XMcpl_ip ibias ibias vss vss sg13_lv_nmos w=72u l=0.13u ng=16 m=1
.ends
.subckt qvco_core ip in qp qn vtail vvar vtune en vdd vss
XMsw_ip ip in tail vss sg13_lv_nmos w=160u l=0.13u ng=32 m=1
XMsw_in in ip tail vss sg13_lv_nmos w=160u l=0.13u ng=32 m=1
XMsw_qp qp qn tail vss sg13_lv_nmos w=160u l=0.13u ng=32 m=1
XMsw_qn qn qp tail vss sg13_lv_nmos w=160u l=0.13u ng=32 m=1
XMcpl_ip ip cg_ip tail vss sg13_lv_nmos w=72u l=0.13u ng=16 m=1
XRcg_ip qp cg_ip vss rppd w=2u l=1.65u m=1 b=0
XMcpl_in in cg_in tail vss sg13_lv_nmos w=72u l=0.13u ng=16 m=1
XRcg_in qn cg_in vss rppd w=2u l=1.65u m=1 b=0
XMcpl_qp qp cg_qp tail vss sg13_lv_nmos w=72u l=0.13u ng=16 m=1
XRcg_qp in cg_qp vss rppd w=2u l=1.65u m=1 b=0
XMcpl_qn qn cg_qn tail vss sg13_lv_nmos w=72u l=0.13u ng=16 m=1
XRcg_qn ip cg_qn vss rppd w=2u l=1.65u m=1 b=0
XMtail tail vtail tail_source vss sg13_lv_nmos w=280u l=0.5u ng=140 m=1
XRvar_ip vvar var_ip vss rppd w=1u l=76.7u m=1 b=0
.ends
"""

NODES = ("ip", "in", "qp", "qn")


def changed(before, after):
    """Lines of after that differ from before, keyed by instance name."""
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    lines = [b for a, b in zip(old, new) if a != b]
    names = {line.split()[0]: line for line in lines}
    assert len(names) == len(lines)
    return names


def test_resize_at_the_present_sizing_changes_nothing():
    assert search.resize_coupling(COUPLED, 250.0, 0.45) == COUPLED


def test_resize_back_from_another_sizing():
    other = search.resize_coupling(COUPLED, 125.0, 0.6111)
    assert "XMsw_in in ip tail vss sg13_lv_nmos w=144u l=0.13u ng=32 m=1" in other.splitlines()
    assert "XMcpl_in in cg_in tail vss sg13_lv_nmos w=88u l=0.13u ng=16 m=1" in other.splitlines()
    assert search.resize_coupling(other, 250.0, 0.45) == COUPLED


def test_resize_sets_every_gate_resistor():
    lines = changed(COUPLED, search.resize_coupling(COUPLED, 125.0, 0.45))
    assert lines == {
        "XRcg_ip": "XRcg_ip qp cg_ip vss rppd w=2u l=0.69u m=1 b=0",
        "XRcg_in": "XRcg_in qn cg_in vss rppd w=2u l=0.69u m=1 b=0",
        "XRcg_qp": "XRcg_qp in cg_qp vss rppd w=2u l=0.69u m=1 b=0",
        "XRcg_qn": "XRcg_qn ip cg_qn vss rppd w=2u l=0.69u m=1 b=0",
    }


def test_resize_sets_the_ratio_at_the_same_pair_width():
    lines = changed(COUPLED, search.resize_coupling(COUPLED, 250.0, 0.60))
    expected = {}
    for node, gate in zip(NODES, ("in", "ip", "qn", "qp")):
        expected[f"XMsw_{node}"] = f"XMsw_{node} {node} {gate} tail vss sg13_lv_nmos w=145u l=0.13u ng=32 m=1"
        expected[f"XMcpl_{node}"] = f"XMcpl_{node} {node} cg_{node} tail vss sg13_lv_nmos w=87u l=0.13u ng=16 m=1"
    assert lines == expected


def test_resize_to_a_low_ratio():
    lines = changed(COUPLED, search.resize_coupling(COUPLED, 250.0, 0.30))
    switch = dict(field.split("=") for field in lines["XMsw_qn"].split()[6:])
    couple = dict(field.split("=") for field in lines["XMcpl_qn"].split()[6:])
    switch_w, couple_w = float(switch["w"][:-1]), float(couple["w"][:-1])
    assert couple_w / switch_w == pytest.approx(0.30, abs=1e-4)
    assert switch_w + couple_w == pytest.approx(232.0, abs=1e-3)
    assert (switch["w"], couple["w"]) == ("178.46u", "53.54u")
    assert (switch["ng"], couple["ng"]) == ("32", "16")


def test_resize_of_both():
    lines = changed(COUPLED, search.resize_coupling(COUPLED, 105.0, 0.60))
    assert len(lines) == 12
    assert lines["XRcg_qp"] == "XRcg_qp in cg_qp vss rppd w=2u l=0.53u m=1 b=0"
    assert lines["XMcpl_in"] == "XMcpl_in in cg_in tail vss sg13_lv_nmos w=87u l=0.13u ng=16 m=1"


def test_rppd_length_follows_width_and_value():
    assert search.rppd_length_um(250.0, 2.0) == pytest.approx(1.65, abs=1e-3)
    assert search.rppd_length_um(125.0, 2.0) == pytest.approx(0.6885, abs=1e-3)
    assert search.rppd_length_um(250.0, 4.0) == pytest.approx(3.5731, abs=1e-3)


def test_resize_refuses_a_resistor_below_the_minimum_length():
    with pytest.raises(search.RunError):
        search.resize_coupling(COUPLED, 90.0, 0.45)
    with pytest.raises(search.RunError):
        search.rppd_length_um(100.0, 2.0)
    assert search.rppd_length_um(100.5, 2.0) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("name", ["XRcg_qn", "XMcpl_ip", "XMsw_qp"])
def test_resize_refuses_a_missing_device(name):
    text = "\n".join(line for line in COUPLED.splitlines() if not line.startswith(name + " "))
    with pytest.raises(search.RunError):
        search.resize_coupling(text, 125.0, 0.45)


def test_resize_refuses_no_core_or_no_length():
    with pytest.raises(search.RunError):
        search.resize_coupling(COUPLED.replace("qvco_core", "other_core"), 125.0, 0.45)
    with pytest.raises(search.RunError):
        search.resize_coupling(COUPLED.replace("w=2u l=1.65u m=1 b=0\nXMcpl_qn", "w=2u m=1 b=0\nXMcpl_qn"),
                               125.0, 0.45)


def test_resized_core_still_splits():
    text = search.split_tail(search.resize_coupling(COUPLED, 125.0, 0.60))
    split = core_of(text, "qvco_core")
    assert "XMcpl_qp qp cg_qp tail_q vss sg13_lv_nmos w=87u l=0.13u ng=16 m=1" in split
    assert "XRcg_qp in cg_qp vss rppd w=2u l=0.69u m=1 b=0" in split


def test_burst_lines_of_the_wrong_start_deck():
    deck = """wrong start
.param vtune_v = 0.55
.param burst = 3m
.param burst_f = 2.30e9
Iburst_ip  0  xdut.ip  SIN(0 {burst}  {burst_f} 0 0 0)
Iburst_in  0  xdut.in  SIN(0 {-burst} {burst_f} 0 0 0)
Iburst_qp  0  xdut.qp  SIN(0 {burst}  {burst_f} 0 0 90)
Iburst_qn  0  xdut.qn  SIN(0 {-burst} {burst_f} 0 0 90)
.end
"""
    lines = search.burst_lines(deck)
    assert lines[:2] == [".param burst = 3m", ".param burst_f = 2.30e9"]
    assert len(lines) == 6
    with pytest.raises(search.RunError):
        search.burst_lines(deck.replace("Iburst_qn", "* Iburst_qn"))


# ------------------------------------------------------------------------------
# Runs at once
# ------------------------------------------------------------------------------

ENVIRONMENT = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2"}

# Stands in for ngspice: counts the runs under way, and fails a deck that asks for it.
FAKE_NGSPICE = """#!/bin/sh
touch "$BUSY/$$"
ls "$BUSY" | wc -l >> "$BUSY/../counts"
sleep 0.3
rm "$BUSY/$$"
grep -q fail "$2" && exit 1
printf 'model_value a ' ; echo 'Note: gmin stepping' >&2 ; echo 1
echo done
"""


def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    (tmp_path / "busy").mkdir()
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("BUSY", str(tmp_path / "busy"))
    return tmp_path / "counts"


@pytest.mark.parametrize("jobs", [1, 2])
def test_runs_at_once_stay_within_jobs(tmp_path, monkeypatch, jobs):
    counts = fake_ngspice(tmp_path, monkeypatch)
    corner = search.Corner({**ENVIRONMENT, "SIGNOFF_DIR": str(tmp_path / "runs"), "SIGNOFF_JOBS": str(jobs)})
    folders = corner.run_many([(f"deck {n}\n", f"run{n}") for n in range(4)])
    assert [folder.name for folder in folders] == ["01_run0", "02_run1", "03_run2", "04_run3"]
    # the notes on stderr come after the whole of stdout, never inside its lines
    assert all((folder / "run.log").read_text() == "model_value a 1\ndone\nNote: gmin stepping\n"
               for folder in folders)
    assert max(int(line) for line in counts.read_text().split()) == jobs


def test_a_failed_run_among_several_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    corner = search.Corner({**ENVIRONMENT, "SIGNOFF_DIR": str(tmp_path / "runs"), "SIGNOFF_JOBS": "2"})
    with pytest.raises(search.RunError, match="02_second"):
        corner.run_many([("deck\n", "first"), ("fail\n", "second"), ("deck\n", "third")])


@pytest.mark.parametrize("jobs", ["0", "two"])
def test_garbled_jobs_fail(tmp_path, jobs):
    with pytest.raises(search.RunError):
        search.Corner({**ENVIRONMENT, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_JOBS": jobs})


@pytest.mark.parametrize("periods, accepted", [("2", False), ("3", True), ("8", True)])
def test_ripple_periods_of_the_fit(tmp_path, periods, accepted):
    environment = {**ENVIRONMENT, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RIPPLE_PERIODS": periods}
    if accepted:
        assert search.Corner(environment).ripple_periods == int(periods)
    else:
        with pytest.raises(search.RunError):
            search.Corner(environment)
