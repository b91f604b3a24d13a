# ==============================================================================
# test_search.py   known-answer tests of the code search and tank fit
# ==============================================================================

import math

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
