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


@pytest.mark.parametrize("shift, phase", [(-math.pi / 2, 0.0), (math.pi / 2, 180.0), (0.0, 90.0)])
def test_fm_phase_against_the_supply(shift, phase):
    # the deviation is deviation cos(wt + shift) and the supply ripple sin(wt)
    time, signal = modulated(deviation=sideband_depth(-40.0), shift=shift)
    modulation = ripple.crossing_modulation(time, signal, SETTLE, RIPPLE)
    assert measure.wrap_degrees(math.degrees(modulation.fm_phase) - phase) == pytest.approx(0.0, abs=2.0)


@pytest.mark.parametrize("depth, phase", [(0.02, 90.0), (-0.02, -90.0)])
def test_am_phase_against_the_supply(depth, phase):
    time, signal = modulated(depth=depth)
    modulation = ripple.crossing_modulation(time, signal, SETTLE, RIPPLE)
    assert math.degrees(modulation.am_phase) == pytest.approx(phase, abs=2.0)


def test_report_tells_pm_from_am():
    time, signal = modulated(deviation=sideband_depth(-50.0), depth=0.02, shift=-math.pi / 2)
    waves = {"time": time, "ip": signal / 2, "in": -signal / 2}
    figures = ripple.report(waves, SETTLE, RIPPLE, 0.01, [("ip", "in")])
    assert figures["f_mhz"] == pytest.approx(CARRIER / 1e6, rel=1e-5)
    assert figures["deviation_khz"] == pytest.approx(sideband_depth(-50.0) / 1e3, rel=0.03)
    assert figures["pm_dbc"] == pytest.approx(-50.0, abs=0.3)
    assert figures["fm_phase_deg"] == pytest.approx(0.0, abs=2.0)
    assert figures["am_pct"] == pytest.approx(2.0, rel=0.05)
    assert figures["am_dbc"] == pytest.approx(-40.0, abs=0.3)
    assert figures["am_phase_deg"] == pytest.approx(90.0, abs=2.0)


def test_report_takes_the_larger_deviation_and_depth_in_both_orders():
    time, frequency = modulated(deviation=sideband_depth(-40.0), depth=0.002, shift=math.pi / 2)
    _, amplitude = modulated(deviation=sideband_depth(-60.0), depth=0.02)
    for first, second in ((frequency, amplitude), (amplitude, frequency)):
        waves = {"time": time, "ip": first / 2, "in": -first / 2, "qp": second / 2, "qn": -second / 2}
        figures = ripple.report(waves, SETTLE, RIPPLE, 0.01, [("ip", "in"), ("qp", "qn")])
        assert figures["pm_dbc"] == pytest.approx(-40.0, abs=0.3)
        assert abs(figures["fm_phase_deg"]) == pytest.approx(180.0, abs=2.0)
        assert figures["am_dbc"] == pytest.approx(-40.0, abs=0.3)
        assert figures["am_phase_deg"] == pytest.approx(90.0, abs=2.0)


def test_report_without_the_spectrum_on_a_short_record():
    time, signal = modulated(deviation=sideband_depth(-45.0))
    short = time <= SETTLE + 3 / RIPPLE + 1e-9
    waves = {"time": time[short], "ip": signal[short] / 2, "in": -signal[short] / 2}
    with pytest.raises(measure.MeasureError):
        ripple.report(waves, SETTLE, RIPPLE, 0.01, [("ip", "in")])
    figures = ripple.report(waves, SETTLE, RIPPLE, 0.01, [("ip", "in")], spectrum=False)
    assert "spur_dbc" not in figures
    assert figures["spur_crossings_dbc"] == pytest.approx(-45.0, abs=0.3)


@pytest.mark.parametrize("peak", [0.5e-3, 2e-3])
def test_ripple_amplitude_of_a_bias_node(peak):
    # a bias node with its DC level, the ripple and a carrier harmonic
    time = np.arange(0, STOP, STEP)
    node = 0.6 + peak * np.sin(2 * math.pi * RIPPLE * time + 0.3) + 5e-3 * np.cos(2 * math.pi * 2 * CARRIER * time)
    assert ripple.ripple_amplitude(time, node, SETTLE, RIPPLE) == pytest.approx(peak, rel=0.02)


def test_ripple_amplitude_needs_whole_periods():
    time = np.arange(0, 150e-9, STEP)
    with pytest.raises(measure.MeasureError):
        ripple.ripple_amplitude(time, np.sin(2 * math.pi * RIPPLE * time), SETTLE, RIPPLE)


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
