# ==============================================================================
# test_measure.py   known-answer tests of the waveform measurements
# ==============================================================================

import math

import numpy as np
import pytest

from qvco import measure

F0 = 2.44e9
STEP = 2e-12


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def tones(ratio=1.0, phase_deg=90.0, amplitude=0.4, f=F0, stop=30e-9):
    time = np.arange(0.0, stop, STEP)
    i_signal = amplitude * np.cos(2 * math.pi * f * time)
    q_signal = ratio * amplitude * np.cos(2 * math.pi * f * time - math.radians(phase_deg))
    return time, i_signal, q_signal


# ------------------------------------------------------------------------------
# Frequency and amplitude
# ------------------------------------------------------------------------------

def test_frequency_of_known_tone():
    time, i_signal, _ = tones()
    assert measure.frequency(time, i_signal) == pytest.approx(F0, rel=1e-4)


def test_frequency_tells_half_and_double():
    time, _, _ = tones()
    for f in (F0 / 2, 2 * F0):
        signal = np.sin(2 * math.pi * f * time)
        assert measure.frequency(time, signal) == pytest.approx(f, rel=1e-4)


def test_rising_crossings_are_rising():
    time = np.arange(0.0, 5e-9, 1e-12)
    signal = np.sin(2 * math.pi * 1e9 * time - 0.3)
    edges = measure.rising_crossings(time, signal)
    expected = (0.3 / (2 * math.pi) + np.arange(len(edges))) * 1e-9
    assert edges == pytest.approx(expected, abs=2e-13)


def test_amplitude_and_ratio():
    time, i_signal, q_signal = tones(ratio=0.5, amplitude=0.3)
    result = measure.quadrature(time, i_signal, q_signal)
    assert result.amp_i == pytest.approx(0.3, rel=1e-3)
    assert result.amp_q == pytest.approx(0.15, rel=1e-3)
    assert result.ratio == pytest.approx(0.5, rel=1e-3)


# ------------------------------------------------------------------------------
# Phase, sequence and IMRR
# ------------------------------------------------------------------------------

def test_i_leading_q_reads_plus_ninety():
    time, i_signal, q_signal = tones()
    result = measure.quadrature(time, i_signal, q_signal)
    assert result.phase_deg == pytest.approx(90.0, abs=0.05)
    assert measure.sequence(time, i_signal, q_signal) == 1


def test_swapped_i_and_q_reads_minus_ninety():
    time, i_signal, q_signal = tones()
    result = measure.quadrature(time, q_signal, i_signal)
    assert result.phase_deg == pytest.approx(-90.0, abs=0.05)
    assert measure.sequence(time, q_signal, i_signal) == -1
    assert result.imrr_db < -40


def test_swapped_sign_of_q_reverses_sequence():
    time, i_signal, q_signal = tones()
    assert measure.sequence(time, i_signal, -q_signal) == -1


def test_in_phase_cores_read_zero():
    time, i_signal, q_signal = tones(phase_deg=0.0)
    assert measure.sequence(time, i_signal, q_signal) == 0


def test_imrr_known_values():
    # A = 0.95 and delta = 2 degrees: (1 + 1.898843 + 0.9025) / (1 - 1.898843 + 0.9025) = 3.801343 / 0.003657
    assert measure.imrr_db(0.95, 2.0) == pytest.approx(30.168, abs=0.01)
    # small-error form 10 log10(4 / (eps^2 + delta^2)) with eps = 0.02, delta = 0 gives 40.0 dB
    assert measure.imrr_db(0.98, 0.0) == pytest.approx(39.91, abs=0.02)


def test_imrr_from_waveforms():
    time, i_signal, q_signal = tones(ratio=0.95, phase_deg=92.0)
    result = measure.quadrature(time, i_signal, q_signal)
    assert result.phase_deg == pytest.approx(92.0, abs=0.05)
    assert result.imrr_db == pytest.approx(30.168, abs=0.1)


def test_phase_error_sign_does_not_hide():
    for phase in (88.0, 92.0):
        time, i_signal, q_signal = tones(phase_deg=phase)
        assert measure.quadrature(time, i_signal, q_signal).imrr_db == pytest.approx(35.17, abs=0.1)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def growing(t_enable=10e-9, t_grow=40e-9, stop=160e-9, q_leads=False):
    time = np.arange(0.0, stop, STEP)
    envelope = 0.5 * np.clip((time - t_enable) / (t_grow - t_enable), 0.0, 1.0)
    phase = -math.pi / 2 if not q_leads else math.pi / 2
    i_signal = envelope * np.cos(2 * math.pi * F0 * time) + 1e-6
    q_signal = envelope * np.cos(2 * math.pi * F0 * time + phase) + 1e-6
    return time, i_signal, q_signal


def test_ready_time_of_a_ramp():
    time, i_signal, q_signal = growing()
    ready = measure.ready_time(time, i_signal, q_signal, 10e-9)
    # the envelope passes 0.3 V at 10 + 0.6 * 30 = 28 ns, 18 ns after the edge
    assert ready == pytest.approx(18e-9, abs=0.5e-9)


def test_ready_time_refuses_wrong_sequence():
    time, i_signal, q_signal = growing(q_leads=True)
    with pytest.raises(measure.MeasureError):
        measure.ready_time(time, i_signal, q_signal, 10e-9)


def test_swing_is_the_smaller_of_i_and_q():
    time, i_signal, q_signal = tones(ratio=0.8, amplitude=0.5)
    assert measure.swing(time, i_signal, q_signal, 5e-9) == pytest.approx(0.4, rel=2e-3)
    assert measure.swing(time, q_signal, i_signal, 5e-9) == pytest.approx(0.4, rel=2e-3)


def test_worst_in_both_orders():
    assert measure.worst([31.0, 25.0]) == 25.0
    assert measure.worst([25.0, 31.0]) == 25.0
    assert measure.worst([31.0, 25.0], lowest=False) == 31.0
    assert measure.worst([25.0, 31.0], lowest=False) == 31.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_command_line_on_a_file(tmp_path, capsys):
    time, i_signal, q_signal = tones(ratio=0.95, phase_deg=92.0, amplitude=0.2)
    path = write(tmp_path / "out.txt", {"time": time, "ioutp": i_signal, "ioutn": 0 * time,
                                        "qoutp": 0 * time, "qoutn": -q_signal})
    assert measure.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f_mhz"]) == pytest.approx(2440.0, abs=0.5)
    assert float(printed["imrr_db"]) == pytest.approx(30.168, abs=0.1)


def test_missing_file_fails(tmp_path):
    assert measure.main([str(tmp_path / "none.txt")]) == 1


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    assert measure.main([str(path)]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time ioutp ioutn qoutp qoutn\n0 1 2 3 4\n1e-12 1 2 x 4\n2e-12 1 2 3 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)
    assert measure.main([str(path)]) == 1


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time ioutp ioutn qoutp qoutn\n0 1 2 3 4\n1e-12 1 2 3\n2e-12 1 2 3 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_garbled_option_fails(tmp_path):
    time, i_signal, q_signal = tones()
    path = write(tmp_path / "out.txt", {"time": time, "ioutp": i_signal, "ioutn": 0 * time,
                                        "qoutp": q_signal, "qoutn": 0 * time})
    assert measure.main([str(path), "--enable", "x"]) == 1
    assert measure.main([str(path), "--settle"]) == 2


def test_missing_vector_fails(tmp_path):
    time, i_signal, _ = tones()
    path = write(tmp_path / "out.txt", {"time": time, "ioutp": i_signal, "ioutn": 0 * time})
    assert measure.main([str(path)]) == 1


def test_no_oscillation_gives_no_frequency(tmp_path, capsys):
    time = np.arange(0.0, 30e-9, STEP)
    flat = 1e-3 * np.ones_like(time)
    path = write(tmp_path / "flat.txt", {"time": time, "ioutp": flat, "ioutn": flat,
                                         "qoutp": flat, "qoutn": flat})
    measure.main([str(path)])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert "f_mhz" not in printed and "imrr_db" not in printed
    assert "f_mhz not measured" in captured.err
    assert printed["i_leads_q"] == "0"


def test_start_that_never_gets_ready_prints_the_rest(tmp_path, capsys):
    time, i_signal, q_signal = growing(q_leads=True)
    path = write(tmp_path / "wrong.txt", {"time": time, "ioutp": i_signal, "ioutn": 0 * time,
                                          "qoutp": q_signal, "qoutn": 0 * time})
    assert measure.main([str(path), "--settle", "100", "--enable", "10"]) == 0
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert printed["i_leads_q"] == "-1"
    assert "ready_ns" not in printed
    assert "ready_ns not measured" in captured.err
    assert float(printed["swing_mv"]) == pytest.approx(500.0, rel=0.01)


def test_arguments_split_into_file_and_options():
    defaults = {"--settle": "0", "--enable": None}
    assert measure.parse_arguments(["a.txt", "--enable", "10"], defaults) == \
        ("a.txt", {"--settle": "0", "--enable": "10"})
    assert defaults["--enable"] is None
    assert measure.parse_arguments([], defaults) is None
    assert measure.parse_arguments(["--enable", "10"], defaults) is None
    assert measure.parse_arguments(["a.txt", "--enable"], defaults) is None
    assert measure.parse_arguments(["a.txt", "--swing", "1"], defaults) is None
