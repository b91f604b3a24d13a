# ==============================================================================
# test_blocks.py   count bound on every run of the block benches
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

from qvco import blocks, search

DECK = "title\n.include header\nV1 a 0 1\n.control\nset num_threads=1\nop\n.endc\n.end\n"


def corner(tmp_path):
    return blocks.BenchCorner({"SIGNOFF_HEADER": "header", "SIGNOFF_NETLIST": "cells", "SIGNOFF_DIR": str(tmp_path),
                               "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"})


def fake_popen(monkeypatch, output, action=None):
    """subprocess.Popen as the benches start ngspice, writing output and calling action(cwd)."""
    calls = []

    class Popen:
        def __init__(self, command, cwd, stdout, stderr, text):
            calls.append(command)
            stdout.write(output)
            if action:
                action(Path(cwd))
            self.returncode = 0

        def wait(self):
            return 0

    monkeypatch.setattr(subprocess, "Popen", Popen)
    return calls


def fake_ngspice(monkeypatch, output):
    return fake_popen(monkeypatch, output)


def test_bound_opens_the_control_section(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "No. of Data Rows : 1\n")
    folder = corner(tmp_path).run(DECK, "case")
    lines = (folder / "run.sp").read_text().split("\n")
    start = lines.index(".control")
    assert lines[start + 1:start + 3] == ["optran 1 1 1 0 10u 0", f"stop after {blocks.POINT_LIMIT}"]
    assert lines[start + 3:start + 5] == ["set num_threads=1", "op"]


def test_transient_that_reaches_the_limit_raises(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, f"1 : condition met: stop after {blocks.POINT_LIMIT}\ntran simulation interrupted\n")
    with pytest.raises(search.RunError, match=f"{blocks.POINT_LIMIT} points"):
        corner(tmp_path).run(DECK, "case")


def test_deck_without_control_section_is_not_run(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, "")
    with pytest.raises(search.RunError):
        corner(tmp_path).run("title\nV1 a 0 1\n.op\n.end\n", "case")
    assert calls == []


# ------------------------------------------------------------------------------
# Buffer transfer on the operating point
# ------------------------------------------------------------------------------

OPERATING = {"vdd": 1.08, "vbuf": 0.5349, "vcmb": 0.9481}


def fake_sweeps(monkeypatch, points):
    def sweeps(cwd):
        for name in blocks.BUFFER_CASES:
            rows = "\n".join(f"{k * 0.01 - 1:.2f} {k * 1e-3:.6f}" for k in range(points))
            (cwd / f"buffer_{name}.txt").write_text(f"v-sweep out\n{rows}\n")

    fake_popen(monkeypatch, "", sweeps)


def test_buffer_runs_alone_on_the_operating_point(tmp_path, monkeypatch):
    fake_sweeps(monkeypatch, 201)
    buffer = blocks.buffer_transfer(corner(tmp_path), 8, OPERATING)
    deck = next(tmp_path.glob("*_model_buffer_code8")).joinpath("run.sp").read_text()
    assert "Bbuf_vdd buf_vdd 0 v = 1.08 + v(buf_dvdd)" in deck
    assert "Bbuf_bias buf_bias 0 v = 0.5349 + v(buf_dbias)" in deck
    assert "Bbuf_cm buf_cm 0 v = 0.9481 + v(buf_dcm)" in deck
    assert "xdut" not in deck and "qvco.spice" not in deck
    assert len(buffer["v_in"]) == 201 and buffer["v_in"][0] == -1.0 and buffer["v_in"][-1] == 1.0
    assert buffer["v_out"][200] == pytest.approx(0.2)
    assert set(buffer) == {"v_in", "step_v", "v_out", "v_out_vdd", "v_out_bias", "v_out_cm"}


def test_short_buffer_sweep_raises(tmp_path, monkeypatch):
    fake_sweeps(monkeypatch, 150)
    with pytest.raises(search.RunError):
        blocks.buffer_transfer(corner(tmp_path), 8, OPERATING)


def test_runs_side_by_side_are_bounded_too(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "tran simulation interrupted\n")
    with pytest.raises(search.RunError, match=f"{blocks.POINT_LIMIT} points"):
        corner(tmp_path).run_many([(DECK, "first"), (DECK, "second")])
    for name in ("01_first", "02_second"):
        assert f"stop after {blocks.POINT_LIMIT}" in (tmp_path / name / "run.sp").read_text()
