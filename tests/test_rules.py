# ==============================================================================
# test_rules.py   known-answer layouts for the LU.b and wide-metal rules
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from qvco import rules

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Layout writers
# ------------------------------------------------------------------------------

def write(path, boxes, regions=()):
    """Write boxes given as (layer name, x1, y1, x2, y2) in um, and (layer name, Region) in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for name, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    for name, region in regions:
        cell.shapes(layout.layer(*rules.LAYERS[name])).insert(region)
    layout.write(str(path))
    return path


def figures(tmp_path, boxes):
    return rules.check(write(tmp_path / "case.gds", boxes))[0]


def tie(x, y):
    """Contacted P+ tap, 1 um square, lower left corner at (x, y)."""
    return [
        ("Activ", x, y, x + 1, y + 1),
        ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
        ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58),
        ("Metal1", x + 0.3, y + 0.3, x + 0.7, y + 0.7),
    ]


def lines(layer, first_width, second_width, space, run, vertical=True):
    """Two parallel lines, the first at the origin, facing over `run`."""
    if vertical:
        return [
            (layer, 0, 0, first_width, run),
            (layer, first_width + space, 0, first_width + space + second_width, run),
        ]
    return [
        (layer, 0, 0, run, first_width),
        (layer, 0, first_width + space, run, first_width + space + second_width),
    ]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("far_edge, violations", [(19.9, 0), (20.5, 1)])
def test_lu_b_at_the_limit(tmp_path, far_edge, violations):
    # tie at x 0..1, N+ from 5 um to the far edge beyond the tie
    boxes = tie(0, 0) + [("Activ", 6, 0, 1 + far_edge, 1)]
    result = figures(tmp_path, boxes)
    assert result["lu_b_violations"] == violations
    assert result["lu_b_worst_um"] == pytest.approx(far_edge, abs=0.002)


@pytest.mark.parametrize("side", ["left", "right", "above", "below"])
def test_lu_b_on_every_side(tmp_path, side):
    near = {"left": (-14, 0, -4, 1), "right": (5, 0, 21.5, 1),
            "above": (0, 5, 1, 21.5), "below": (0, -14, 1, -4)}[side]
    boxes = tie(0, 0) + [("Activ", *near)]
    result = figures(tmp_path, boxes)
    expected = {"left": 14.0, "right": 20.5, "above": 20.5, "below": 14.0}[side]
    assert result["lu_b_worst_um"] == pytest.approx(expected, abs=0.002)
    assert result["lu_b_violations"] == (1 if expected > 20 else 0)


@pytest.mark.parametrize("offset, violations", [(14.0, 0), (15.0, 1)])
def test_lu_b_is_euclidean_on_the_diagonal(tmp_path, offset, violations):
    # far corner at (offset, offset) from the tie corner: 19.80 um and 21.21 um
    boxes = tie(0, 0) + [("Activ", offset, offset, offset + 1, offset + 1)]
    result = figures(tmp_path, boxes)
    assert result["lu_b_violations"] == violations
    assert result["lu_b_worst_um"] == pytest.approx(offset * 2 ** 0.5, abs=0.003)


def ring_figures(tmp_path, outer, holes, boxes):
    """Figures with a contacted P+ ring from 0 to outer (um) with holes cut out of it."""
    ring = db.Region(db.DBox(0, 0, outer, outer).to_itype(0.001))
    for hole in holes:
        ring -= db.Region(db.DBox(*hole).to_itype(0.001))
    contact = [("Cont", 0.42, 0.42, 0.58, 0.58), ("Metal1", 0.3, 0.3, 0.7, 0.7)]
    path = write(tmp_path / "case.gds", contact + boxes, [("Activ", ring), ("pSD", ring)])
    return rules.check(path)[0]


@pytest.mark.parametrize("outer, violations, worst", [(40, 0, 19.0), (60, 1, 29.0)])
def test_lu_b_inside_a_ring_peaks_in_the_middle(tmp_path, outer, violations, worst):
    # N+ 1 um square at the centre, farthest from the ring at its own centre
    centre = outer / 2
    result = ring_figures(tmp_path, outer, [(1, 1, outer - 1, outer - 1)],
                          [("Activ", centre - 0.5, centre - 0.5, centre + 0.5, centre + 0.5)])
    assert result["lu_b_violations"] == violations
    assert result["lu_b_worst_um"] == pytest.approx(worst, abs=0.002)


@pytest.mark.parametrize("corner, violations", [(36, 0), (35, 1)])
def test_lu_b_reaches_round_a_corner_inside_a_ring(tmp_path, corner, violations):
    # L-shaped hole, so the tie has a convex corner at (50, 50) facing the N+
    result = ring_figures(tmp_path, 100, [(1, 1, 99, 50), (1, 50, 50, 99)],
                          [("Activ", corner, corner, corner + 1, corner + 1)])
    assert result["lu_b_violations"] == violations
    assert result["lu_b_worst_um"] == pytest.approx((50 - corner) * 2 ** 0.5, abs=0.003)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_lu_b_worst_is_the_farthest_area(tmp_path, order):
    near = ("Activ", 3, 0, 13, 1)
    far = ("Activ", -18, 0, -10, 1)
    areas = [near, far] if order == "near_first" else [far, near]
    result = figures(tmp_path, tie(0, 0) + areas)
    assert result["lu_b_worst_um"] == pytest.approx(18.0, abs=0.002)
    assert result["lu_b_violations"] == 0


def test_lu_b_counts_each_far_area(tmp_path):
    boxes = tie(0, 0) + [("Activ", 3, 0, 25, 1), ("Activ", -30, 0, -3, 1)]
    result = figures(tmp_path, boxes)
    assert result["lu_b_violations"] == 2
    assert result["lu_b_worst_um"] == pytest.approx(30.0, abs=0.002)


def test_lu_b_ignores_n_plus_in_nwell(tmp_path):
    boxes = tie(0, 0) + [("Activ", 30, 0, 40, 1), ("NWell", 29, -1, 41, 2)]
    result = figures(tmp_path, boxes)
    assert result["lu_b_violations"] == 0


def test_lu_b_ignores_n_plus_under_pwell_block(tmp_path):
    boxes = tie(0, 0) + [("Activ", 30, 0, 40, 1), ("PWell.block", 29, -1, 41, 2)]
    assert figures(tmp_path, boxes)["lu_b_violations"] == 0


def test_lu_b_does_not_take_p_plus_as_n_plus(tmp_path):
    boxes = tie(0, 0) + [("Activ", 30, 0, 40, 1), ("pSD", 29.8, -0.2, 40.2, 1.2)]
    assert figures(tmp_path, boxes)["lu_b_violations"] == 0


@pytest.mark.parametrize("missing", ["Cont", "Metal1"])
def test_lu_b_tie_needs_a_contact_to_metal(tmp_path, missing):
    boxes = [box for box in tie(0, 0) if box[0] != missing] + [("Activ", 3, 0, 5, 1)]
    result = figures(tmp_path, boxes)
    assert result["lu_b_violations"] == 1
    assert result["lu_b_worst_um"] == float("inf")


def test_lu_b_tap_in_nwell_is_no_tie(tmp_path):
    boxes = tie(0, 0) + [("NWell", -1, -1, 2, 2), ("Activ", 5, 0, 7, 1)]
    assert figures(tmp_path, boxes)["lu_b_violations"] == 1


def test_lu_b_without_n_plus_notes_it(tmp_path, capsys):
    path = write(tmp_path / "case.gds", tie(0, 0))
    assert rules.main([str(path)]) == 0
    captured = capsys.readouterr()
    assert "lu_b_violations = 0" in captured.out
    assert "LU.b has nothing to judge" in captured.err


# ------------------------------------------------------------------------------
# Metal1 and Metal2 to Metal5 beside a wide line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("space, run, violations", [
    (0.22, 2.0, 0),
    (0.21, 2.0, 1),
    (0.21, 1.1, 1),
    (0.21, 0.9, 0),
    (0.11, 0.9, 0),
])
def test_metal1_wide_space(tmp_path, space, run, violations):
    result = figures(tmp_path, lines("Metal1", 0.5, 0.5, space, run))
    assert result["m1_wide_space_violations"] == violations
    assert result["mx_wide_space_violations"] == 0


@pytest.mark.parametrize("vertical", [True, False])
@pytest.mark.parametrize("wide_first", [True, False])
def test_metal1_narrow_beside_wide_in_both_orders(tmp_path, vertical, wide_first):
    widths = (0.5, 0.2) if wide_first else (0.2, 0.5)
    result = figures(tmp_path, lines("Metal1", *widths, 0.21, 2.0, vertical))
    assert result["m1_wide_space_violations"] == 1


@pytest.mark.parametrize("width, violations", [(0.32, 1), (0.28, 0)])
def test_metal1_width_threshold(tmp_path, width, violations):
    result = figures(tmp_path, lines("Metal1", width, 0.2, 0.2, 2.0))
    assert result["m1_wide_space_violations"] == violations


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, violations", [(0.24, 0), (0.23, 1)])
def test_upper_metal_wide_space(tmp_path, layer, space, violations):
    result = figures(tmp_path, lines(layer, 0.4, 0.4, space, 2.0))
    assert result["mx_wide_space_violations"] == violations
    assert result["m1_wide_space_violations"] == 0


@pytest.mark.parametrize("width, violations", [(0.41, 1), (0.37, 0)])
def test_upper_metal_width_threshold(tmp_path, width, violations):
    # 0.37 um is wide on Metal1 but not on Metal3
    result = figures(tmp_path, lines("Metal3", width, 0.2, 0.23, 2.0, vertical=False))
    assert result["mx_wide_space_violations"] == violations


@pytest.mark.parametrize("wide_first", [True, False])
def test_upper_metal_narrow_beside_wide_in_both_orders(tmp_path, wide_first):
    widths = (0.4, 0.2) if wide_first else (0.2, 0.4)
    result = figures(tmp_path, lines("Metal3", *widths, 0.23, 2.0, vertical=False))
    assert result["mx_wide_space_violations"] == 1


def test_upper_metal_run_threshold(tmp_path):
    assert figures(tmp_path, lines("Metal3", 0.4, 0.4, 0.23, 0.9))["mx_wide_space_violations"] == 0
    assert figures(tmp_path, lines("Metal3", 0.4, 0.4, 0.23, 1.1))["mx_wide_space_violations"] == 1


def test_wide_line_with_narrow_lines_on_both_sides(tmp_path):
    boxes = [("Metal1", 0, 0, 0.2, 2), ("Metal1", 0.41, 0, 0.91, 2), ("Metal1", 1.12, 0, 1.32, 2)]
    assert figures(tmp_path, boxes)["m1_wide_space_violations"] == 2


# ------------------------------------------------------------------------------
# 10 um lines
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layer", ["Metal1", "Metal4"])
@pytest.mark.parametrize("space, violations", [(0.60, 0), (0.59, 1)])
def test_ten_micron_space(tmp_path, layer, space, violations):
    result = figures(tmp_path, lines(layer, 12, 12, space, 12))
    assert result["m_10um_space_violations"] == violations
    assert result["m1_wide_space_violations"] == 0
    assert result["mx_wide_space_violations"] == 0


@pytest.mark.parametrize("width, violations", [(11, 1), (9, 0)])
def test_ten_micron_width_threshold(tmp_path, width, violations):
    result = figures(tmp_path, lines("Metal2", width, 1, 0.5, 12))
    assert result["m_10um_space_violations"] == violations


@pytest.mark.parametrize("run, violations", [(11, 1), (9, 0)])
def test_ten_micron_run_threshold(tmp_path, run, violations):
    # 30 um long wide line, so only the neighbour sets the run
    boxes = [("Metal2", 0, 0, 12, 30), ("Metal2", 12.5, 10, 13.5, 10 + run)]
    assert figures(tmp_path, boxes)["m_10um_space_violations"] == violations


@pytest.mark.parametrize("wide_first", [True, False])
def test_ten_micron_in_both_orders(tmp_path, wide_first):
    widths = (12, 1) if wide_first else (1, 12)
    result = figures(tmp_path, lines("Metal5", *widths, 0.5, 12, vertical=False))
    assert result["m_10um_space_violations"] == 1


# ------------------------------------------------------------------------------
# TopMetal2
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("space, violations", [(5.0, 0), (4.9, 1), (2.6, 1)])
def test_topmetal2_wide_space(tmp_path, space, violations):
    result = figures(tmp_path, lines("TopMetal2", 6, 6, space, 60))
    assert result["tm2_wide_space_violations"] == violations


@pytest.mark.parametrize("width, run, violations", [
    (5.2, 60, 1),
    (4.8, 60, 0),
    (6, 51, 1),
    (6, 49, 0),
])
def test_topmetal2_thresholds(tmp_path, width, run, violations):
    result = figures(tmp_path, lines("TopMetal2", width, 2, 4.9, run))
    assert result["tm2_wide_space_violations"] == violations


@pytest.mark.parametrize("vertical", [True, False])
@pytest.mark.parametrize("wide_first", [True, False])
def test_topmetal2_in_both_orders(tmp_path, vertical, wide_first):
    widths = (6, 2) if wide_first else (2, 6)
    result = figures(tmp_path, lines("TopMetal2", *widths, 4.9, 60, vertical))
    assert result["tm2_wide_space_violations"] == 1


# ------------------------------------------------------------------------------
# Command line and bad input
# ------------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "qvco.rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_every_figure(tmp_path):
    path = write(tmp_path / "case.gds", tie(0, 0) + [("Activ", 5, 0, 21.5, 1)]
                 + lines("Metal1", 0.5, 0.5, 0.21, 2.0))
    result = run(path)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert len(found) == len(result.stdout.splitlines())
    assert found == {
        "lu_b_violations": "1",
        "lu_b_worst_um": "20.500",
        "m1_wide_space_violations": "1",
        "mx_wide_space_violations": "0",
        "m_10um_space_violations": "0",
        "tm2_wide_space_violations": "0",
    }


def test_strict_command_fails_on_a_violation_only(tmp_path):
    dirty = write(tmp_path / "dirty.gds", tie(0, 0) + lines("Metal1", 0.5, 0.5, 0.21, 2.0))
    clean = write(tmp_path / "clean.gds", tie(0, 0) + lines("Metal1", 0.5, 0.5, 0.22, 2.0))
    assert run(dirty).returncode == 0
    assert run(dirty, "--strict").returncode == 3
    assert run(clean, "--strict").returncode == 0
    assert run(tmp_path / "none.gds", "--strict").returncode == 1


def test_command_checks_the_named_top(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, space in [("CLEAN", 0.22), ("DIRTY", 0.21)]:
        cell = layout.create_cell(name)
        for box in lines("Metal1", 0.5, 0.5, space, 2.0):
            cell.shapes(layout.layer(*rules.LAYERS["Metal1"])).insert(db.DBox(*box[1:]))
    path = tmp_path / "two.gds"
    layout.write(str(path))

    assert "m1_wide_space_violations = 1" in run(path, "--top", "DIRTY").stdout
    assert "m1_wide_space_violations = 0" in run(path, "--top", "CLEAN").stdout
    ambiguous = run(path)
    assert ambiguous.returncode != 0 and ambiguous.stdout == ""
    assert "several top cells" in ambiguous.stderr


def empty_layout(path):
    layout = db.Layout()
    layout.create_cell("TOP")
    layout.write(str(path))
    return path


def other_layer_only(path):
    layout = db.Layout()
    cell = layout.create_cell("TOP")
    cell.shapes(layout.layer(63, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


def no_cells(path):
    db.Layout().write(str(path))
    return path


def garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    return path


def text_file(path):
    path.write_text("not a layout\n")
    return path


@pytest.mark.parametrize("make, message", [
    (empty_layout, "no shapes"),
    (other_layer_only, "no shapes"),
    (no_cells, "no top cell"),
    (garbled, "cannot read"),
    (text_file, "cannot read"),
])
def test_bad_layout_fails(tmp_path, make, message):
    result = run(make(tmp_path / "bad.gds"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_absent_top_cell_fails(tmp_path):
    path = write(tmp_path / "case.gds", lines("Metal1", 0.5, 0.5, 0.22, 2.0))
    result = run(path, "--top", "nocell")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no cell named nocell" in result.stderr


# ------------------------------------------------------------------------------
# Layer numbers against the kit
# ------------------------------------------------------------------------------

def test_layer_numbers_match_the_kit():
    properties = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
                  / "tech" / "sg13g2.lyp").read_text()
    kit = {}
    for block in re.findall(r"<properties>(.*?)</properties>", properties, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            kit[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    for layer, numbers in rules.LAYERS.items():
        kit_name = layer if "." in layer else f"{layer}.drawing"
        assert kit[kit_name] == numbers, layer
