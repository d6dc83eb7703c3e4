import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "klayout" / "rules" / "latchup.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import case_files  # noqa: E402
import latchup_layouts as layouts  # noqa: E402

import bad_input  # noqa: E402

ENVIRONMENT = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
CELL_LINE = re.compile(r"latchup: (\S+): worst N\+ point \((-?\d+\.\d{3}), (-?\d+\.\d{3})\) is (\d+\.\d{3}) um "
                       r"from a substrate tie, (\d+) N\+ areas?, (\d+) ties?")
UNREADABLE = "latchup: fail, 1 of 1 layouts cannot be checked"
NUMBER = r"-?\d+\.\d{3}"

# The search finds the worst distance to within 1 nm, and printing rounds it by up to 0.5 nm.
ACCURACY = 0.0015


script, check = case_files.in_process(SCRIPT)


def measure(case, folder):
    code, lines = check(layouts.write(case, folder))
    match = CELL_LINE.fullmatch(lines[0])
    assert match and match.group(1) == case, lines
    x, y, distance = (float(match.group(index)) for index in (2, 3, 4))
    return code, lines, (x, y), distance, int(match.group(5)), int(match.group(6))


# LIMIT
@pytest.mark.parametrize("case, far_x, status", [
    ("far_19p9", 20.9, 0),
    ("far_20p0", 21.0, 0),
    ("far_20p1", 21.1, 1),
])
def test_limit(tmp_path, case, far_x, status):
    code, lines, (x, y), distance, areas, ties = measure(case, tmp_path)
    assert code == status, lines
    assert (distance, x, areas, ties) == (round(far_x - 1, 3), far_x, 1, 1)
    assert 0.2 <= y <= 0.8
    figure = f"{far_x - 1:.3f} um at \\({far_x:.3f}, {NUMBER}\\) in {case}"
    if status == 0:
        assert re.fullmatch(f"latchup: pass, worst {figure}, at most 20 um, 1 layout", lines[-1]), lines
    else:
        assert re.fullmatch(f"latchup: fail, worst {figure} is over 20 um", lines[-1]), lines


# The strip's near end lies 2 um from the tie, and only its far end is out of reach.
def test_long_strip(tmp_path):
    code, lines, (x, y), distance, areas, ties = measure("long_strip", tmp_path)
    assert code == 1, lines
    assert (distance, x) == (25.0, 26.0)
    assert re.fullmatch(f"latchup: fail, worst 25.000 um at \\(26.000, {NUMBER}\\) in long_strip is over 20 um",
                        lines[-1]), lines


# WORST AND NEAREST
@pytest.mark.parametrize("case, far_x", [("two_areas_12_18", -18.0), ("two_areas_18_12", 19.0)])
def test_worst_of_two_areas(tmp_path, case, far_x):
    code, lines, (x, y), distance, areas, ties = measure(case, tmp_path)
    assert code == 0, lines
    assert (distance, x, areas, ties) == (18.0, far_x, 2, 1)


@pytest.mark.parametrize("case, middle_x", [("two_ties", 10.5), ("two_ties_mirrored", -10.5)])
def test_nearest_of_two_ties(tmp_path, case, middle_x):
    code, lines, (x, y), distance, areas, ties = measure(case, tmp_path)
    assert code == 0, lines
    assert abs(distance - 9.5) <= ACCURACY
    assert abs(x - middle_x) <= 0.002
    assert (areas, ties) == (1, 2)


@pytest.mark.parametrize("order", [("far_19p9", "two_areas_12_18"), ("two_areas_12_18", "far_19p9")],
                         ids=["19p9_first", "19p9_last"])
def test_worst_of_two_layouts(tmp_path, order):
    code, lines = check(*(layouts.write(case, tmp_path) for case in order))
    assert code == 0, lines
    expected = f"latchup: pass, worst 19.900 um at \\(20.900, {NUMBER}\\) in far_19p9, at most 20 um, 2 layouts"
    assert re.fullmatch(expected, lines[-1]), lines


# HAND MEASURED
# the worst points, worked out beside each case in latchup_layouts.py
@pytest.mark.parametrize("case, point, figure, ties", [
    ("off_axis", (17.2, 11.3), 19.197, 1),
    ("slanted", (13.5, 12.5), 16.985, 1),
    ("ring_and_square", (23.598, 23.598), 16.402, 2),
])
def test_hand_measured(tmp_path, case, point, figure, ties):
    code, lines, found, distance, areas, tie_count = measure(case, tmp_path)
    assert code == 0, lines
    assert abs(distance - figure) <= 0.005, lines
    assert all(abs(value - expected) <= 0.005 for value, expected in zip(found, point)), lines
    assert (areas, tie_count) == (1, ties)


# The ring case's worst point lies inside the area, away from every vertex.
def test_worst_point_inside(tmp_path):
    code, lines, (x, y), distance, areas, ties = measure("ring_and_square", tmp_path)
    assert 2 < x < 38 and 2 < y < 38 and min(x, y) > 14
    assert abs(distance - (40 - x)) <= ACCURACY


# WHAT IS A TIE
@pytest.mark.parametrize("case", ["no_contact", "no_label", "label_on_metal3"])
def test_tie_needs_contact_and_net(tmp_path, case):
    code, lines, (x, y), distance, areas, ties = measure(case, tmp_path)
    assert code == 0, lines
    assert (distance, x, ties) == (15.0, 16.0, 1)


@pytest.mark.parametrize("case", ["only_no_contact", "only_no_label"])
def test_no_tie(tmp_path, case):
    code, lines = check(layouts.write(case, tmp_path))
    assert code == 1, lines
    assert lines == [f"latchup: {case}: 1 N+ area and no substrate tie", f"latchup: fail, no substrate tie in {case}"]


# WHAT IS MEASURED
@pytest.mark.parametrize("case", ["with_nwell", "with_pwell_block"])
def test_strip_outside_pwell(tmp_path, case):
    code, lines, (x, y), distance, areas, ties = measure(case, tmp_path)
    assert code == 0, lines
    assert (distance, x, areas) == (10.0, 11.0, 1)


def test_subcell(tmp_path):
    code, lines, (x, y), distance, areas, ties = measure("nested", tmp_path)
    assert code == 0, lines
    assert (distance, x) == (12.0, 113.0)
    assert 50.2 <= y <= 50.8


def test_no_nplus_alone(tmp_path):
    code, lines = check(layouts.write("pmos_only", tmp_path))
    assert code == 0, lines
    assert lines == ["latchup: pmos_only: no N+ Activ outside NWell",
                     "latchup: pass, no N+ Activ outside NWell in 1 layout"]


@pytest.mark.parametrize("other, status", [("far_19p9", 0), ("far_20p1", 1)])
def test_no_nplus_beside_other(tmp_path, other, status):
    code, lines = check(layouts.write("pmos_only", tmp_path), layouts.write(other, tmp_path))
    assert code == status, lines
    assert lines[0] == "latchup: pmos_only: no N+ Activ outside NWell"
    assert lines[-1].startswith("latchup: pass, worst 19.900 um" if status == 0 else "latchup: fail, worst 20.100 um")


def test_every_failure_named(tmp_path):
    paths = [layouts.write(case, tmp_path) for case in ("long_strip", "far_19p9", "far_20p1", "only_no_label")]
    code, lines = check(*paths, tmp_path / "missing.gds")
    assert code == 1, lines
    assert re.fullmatch(f"latchup: fail, worst 25.000 um at \\(26.000, {NUMBER}\\) in long_strip is over 20 um, "
                        f"worst 20.100 um at \\(21.100, {NUMBER}\\) in far_20p1 is over 20 um, "
                        "no substrate tie in only_no_label, 1 of 5 layouts cannot be checked", lines[-1]), lines


# BAD INPUT
class TestBadInput(bad_input.UnreadableLayout, bad_input.NoArguments, bad_input.BrokenMeasurement):
    check = staticmethod(check)
    layouts, good, unreadable, name = layouts, "far_19p9", UNREADABLE, "latchup"
    script, measured = script, "check_top"


# KLAYOUT BATCH MODE
# KLayout 0.30 ends a -zz -r run with the status that the script hands to sys.exit.
@pytest.mark.parametrize("case, status", [("far_19p9", 0), ("long_strip", 1)])
def test_klayout_batch(tmp_path, case, status):
    code, lines, output = case_files.klayout_batch(SCRIPT, layouts.write(case, tmp_path), env=ENVIRONMENT)
    assert code == status, output
    assert lines[-1].startswith("latchup: pass, worst 19.900 um" if status == 0 else "latchup: fail, worst 25.000 um")
