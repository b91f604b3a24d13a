# ==============================================================================
# test_ripple.py   ripple sideband measurement on known signals
# ==============================================================================

import math

import numpy as np
import pytest

from qvco import measure, ripple

CARRIER = 2.437e9
RIPPLE = 20e6
STEP = 5e-12
STOP = 430e-9
SETTLE = 30e-9


def modulated(deviation=0.0, depth=0.0, shift=0.0, carrier=CARRIER):
    """A tone with frequency deviation (Hz) and amplitude depth at the ripple frequency.

    shift is the phase of the frequency modulation against the amplitude
    modulation, in radians.
    """
    time = np.arange(0, STOP, STEP)
    omega = 2 * math.pi * RIPPLE
    phase = 2 * math.pi * carrier * time + deviation / RIPPLE * np.sin(omega * time + shift)
    amplitude = 0.4 * (1 + depth * np.cos(omega * time))
    return time, amplitude * np.cos(phase)


def sideband_depth(dbc):
    """Frequency deviation whose first FM sideband lies dbc below the carrier."""
    return 2 * RIPPLE * 10 ** (dbc / 20)


# ------------------------------------------------------------------------------
# Frequency modulation alone
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dbc", [-40.0, -50.0])
def test_fm_sideband_from_the_spectrum(dbc):
    time, signal = modulated(deviation=sideband_depth(dbc))
    lower, upper = ripple.spectrum_sidebands(time, signal, SETTLE, RIPPLE)
    assert lower == pytest.approx(dbc, abs=0.3)
    assert upper == pytest.approx(dbc, abs=0.3)


@pytest.mark.parametrize("dbc", [-40.0, -50.0])
def test_fm_sideband_from_the_crossings(dbc):
    time, signal = modulated(deviation=sideband_depth(dbc))
    modulation = ripple.crossing_modulation(time, signal, SETTLE, RIPPLE)
    assert modulation.carrier_hz == pytest.approx(CARRIER, rel=1e-5)
    assert modulation.deviation_hz == pytest.approx(sideband_depth(dbc), rel=0.03)
    assert modulation.depth < 1e-3
    assert max(modulation.sidebands_dbc(RIPPLE)) == pytest.approx(dbc, abs=0.3)


def test_carrier_between_bins_keeps_the_ratio():
    time, signal = modulated(deviation=sideband_depth(-40.0), carrier=CARRIER + 1.3e6)
    assert max(ripple.spectrum_sidebands(time, signal, SETTLE, RIPPLE)) == pytest.approx(-40.0, abs=0.3)


def test_no_ripple_reads_far_below_the_limit():
    # eight periods under a Blackman window leave the carrier's leakage near -65 dBc
    time, signal = modulated()
    assert max(ripple.spectrum_sidebands(time, signal, SETTLE, RIPPLE)) < -60.0
    modulation = ripple.crossing_modulation(time, signal, SETTLE, RIPPLE)
    assert max(modulation.sidebands_dbc(RIPPLE)) < -70.0


# ------------------------------------------------------------------------------
# Amplitude modulation and its sign against the frequency modulation
# ------------------------------------------------------------------------------

def test_am_alone():
    time, signal = modulated(depth=0.02)
    lower, upper = ripple.spectrum_sidebands(time, signal, SETTLE, RIPPLE)
    assert lower == pytest.approx(-40.0, abs=0.3)
    assert upper == pytest.approx(-40.0, abs=0.3)
    modulation = ripple.crossing_modulation(time, signal, SETTLE, RIPPLE)
    assert modulation.depth == pytest.approx(0.02, rel=0.05)
    assert modulation.deviation_hz < 0.02 * sideband_depth(-40.0)


@pytest.mark.parametrize("shift", [0.0, math.pi / 2, -math.pi / 2, math.pi])
def test_am_and_fm_together_agree_on_each_sideband(shift):
    # equal PM and AM sidebands at -40 dBc: one side adds, the other cancels
    time, signal = modulated(deviation=sideband_depth(-40.0), depth=0.02, shift=shift)
    spectral = ripple.spectrum_sidebands(time, signal, SETTLE, RIPPLE)
    crossing = ripple.crossing_modulation(time, signal, SETTLE, RIPPLE).sidebands_dbc(RIPPLE)
    assert max(spectral) == pytest.approx(max(crossing), abs=1.0)
    if shift in (math.pi / 2, -math.pi / 2):
        # in quadrature both sidebands carry both parts, 3 dB above either
        assert spectral[0] == pytest.approx(-37.0, abs=0.4)
        assert spectral[1] == pytest.approx(-37.0, abs=0.4)
    else:
        big = 0 if shift == math.pi else 1
        assert spectral[big] == pytest.approx(-34.0, abs=0.4)
        assert spectral[1 - big] < -50.0
        assert crossing[big] == pytest.approx(-34.0, abs=0.4)
        assert crossing[1 - big] < -50.0


def test_worst_of_i_and_q_in_both_orders():
    time, weak = modulated(deviation=sideband_depth(-50.0))
    _, strong = modulated(deviation=sideband_depth(-40.0))
    for first, second in ((weak, strong), (strong, weak)):
        waves = {"time": time, "ip": first / 2, "in": -first / 2, "qp": second / 2, "qn": -second / 2}
        figures = ripple.report(waves, SETTLE, RIPPLE, 0.01, [("ip", "in"), ("qp", "qn")])
        assert figures["spur_dbc"] == pytest.approx(-40.0, abs=0.3)
        assert figures["spur_crossings_dbc"] == pytest.approx(-40.0, abs=0.3)
        assert figures["kpush_20mhz_mhz_per_v"] == pytest.approx(sideband_depth(-40.0) / 0.01 / 1e6, rel=0.03)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_too_few_periods_fail():
    time, signal = modulated(deviation=sideband_depth(-40.0))
    short = time < 200e-9
    with pytest.raises(measure.MeasureError):
        ripple.spectrum_sidebands(time[short], signal[short], SETTLE, RIPPLE)


def test_missing_file_fails(tmp_path, capsys):
    assert ripple.main([str(tmp_path / "none.txt")]) == 1
    assert "spur_dbc" not in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "out.txt"
    path.write_text("time ioutp ioutn qoutp qoutn\n0 1 2 3\n1e-12 x 0 0 0\n")
    assert ripple.main([str(path)]) == 1
    assert "spur_dbc" not in capsys.readouterr().out


def write_outputs(path, dbc):
    """I and Q buffer outputs of one FM signal, in the columns that read_wrdata takes."""
    time, signal = modulated(deviation=sideband_depth(dbc))
    rows = np.column_stack([time, signal / 2, -signal / 2, signal / 2, -signal / 2])
    np.savetxt(path, rows, header="time ioutp ioutn qoutp qoutn", comments="")
    return path


def test_command_line_on_a_written_file(tmp_path, capsys):
    path = write_outputs(tmp_path / "out.txt", -45.0)
    assert ripple.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["spur_dbc"]) == pytest.approx(-45.0, abs=0.3)
    assert float(printed["spur_crossings_dbc"]) == pytest.approx(-45.0, abs=0.3)


def test_garbled_options_fail(tmp_path, capsys):
    path = write_outputs(tmp_path / "out.txt", -45.0)
    assert ripple.main([str(path), "--settle"]) == 2
    assert ripple.main([str(path), "--enable", "10"]) == 2
    assert ripple.main(["--settle", "30", str(path)]) == 2
    assert ripple.main([str(path), "--ripple-mhz", "x"]) == 1
    assert "spur_dbc" not in capsys.readouterr().out
