# ==============================================================================
# test_blocks.py   count bound on every run of the block benches
# ==============================================================================

import subprocess
from types import SimpleNamespace

import pytest

from qvco import blocks, search

DECK = "title\n.include header\nV1 a 0 1\n.control\nset num_threads=1\nop\n.endc\n.end\n"


def corner(tmp_path):
    return blocks.BenchCorner({"SIGNOFF_HEADER": "header", "SIGNOFF_NETLIST": "cells", "SIGNOFF_DIR": str(tmp_path),
                               "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"})


def fake_ngspice(monkeypatch, output):
    calls = []

    def run(command, cwd, capture_output, text):
        calls.append(command)
        return SimpleNamespace(returncode=0, stdout=output, stderr="")

    monkeypatch.setattr(subprocess, "run", run)
    return calls


def test_bound_opens_the_control_section(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "No. of Data Rows : 1\n")
    folder = corner(tmp_path).run(DECK, "case")
    lines = (folder / "run.sp").read_text().split("\n")
    start = lines.index(".control")
    assert lines[start + 1:start + 3] == ["optran 1 1 1 0 10u 0", f"stop after {blocks.POINT_LIMIT}"]
    assert lines[start + 3:start + 5] == ["set num_threads=1", "op"]


def test_transient_that_reaches_the_limit_raises(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "1 : condition met: stop after 60000\ntran simulation interrupted\n")
    with pytest.raises(search.RunError, match="60000 points"):
        corner(tmp_path).run(DECK, "case")


def test_deck_without_control_section_is_not_run(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, "")
    with pytest.raises(search.RunError):
        corner(tmp_path).run("title\nV1 a 0 1\n.op\n.end\n", "case")
    assert calls == []
