import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "klayout" / "rules" / "guard_ring.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import case_files  # noqa: E402
import guard_ring_layouts as layouts  # noqa: E402

PASS_ONE = "guard ring: pass, 1 npn13G2 in 1 layout, each inside a closed ntap ring"
FAIL_ONE = "guard ring: fail, 1 of 1 npn13G2 are not inside a closed ntap ring"
UNREADABLE = "guard ring: fail, 1 of 1 layouts cannot be checked"


script, check = case_files.in_process(SCRIPT)


def device_line(lines, name):
    found = [line for line in lines if line.startswith(f"  {name} at ")]
    assert len(found) == 1, lines
    return found[0]


def check_case(case, folder):
    return check(layouts.write(case, folder))


# CLOSED AND OPEN RINGS
def test_closed_ring(tmp_path):
    code, lines = check_case("closed", tmp_path)
    assert code == 0, lines
    assert lines[-1] == PASS_ONE
    assert lines[0].endswith("closed.gds: closed, 1 npn13G2")
    assert device_line(lines, "xq1") == "  xq1 at (0.00, 0.00): pass, closed ntap ring of closed on vdd"


# Each case holds one device xq1, and its line must end in the reason given.
ONE_DEVICE_FAILS = [(f"gap_{side}", f"the ntap ring of gap_{side} round it is open in Activ") for side in layouts.SIDES] + [
    ("metal1_gap", "the ntap ring of metal1_gap round it is open in Metal1"),
    ("overlap_0p25", "its TRANS overlaps Activ under NWell at (1.91, 0.00)"),
    ("overlap_0p7", "its TRANS overlaps Activ under NWell at (2.15, 0.00)"),
    ("ptap", "no ntap ring round it"),
    ("reach_2p1", "the ntap ring of reach_2p1 has no contact within 2.0 um of (0.00, 3.20)"),
    ("two_nets", "the ntap ring of two_nets joins nets vdd and vss"),
    ("no_net", "the ntap ring of no_net is tied to no labelled net"),
]


@pytest.mark.parametrize("case, reason", ONE_DEVICE_FAILS, ids=[case for case, _ in ONE_DEVICE_FAILS])
def test_one_device_fails(tmp_path, case, reason):
    code, lines = check_case(case, tmp_path)
    assert code == 1, lines
    assert lines[-1] == FAIL_ONE
    assert device_line(lines, "xq1").endswith(f"FAIL, {reason}")


@pytest.mark.parametrize("round_name", ["xq1", "xq2"])
@pytest.mark.parametrize("order", ["xq1xq2", "xq2xq1"])
def test_one_ring_two_devices(tmp_path, round_name, order):
    case = f"two_{round_name}_{order}"
    code, lines = check_case(case, tmp_path)
    assert code == 1, lines
    assert lines[-1] == "guard ring: fail, 1 of 2 npn13G2 are not inside a closed ntap ring"
    outside = "xq2" if round_name == "xq1" else "xq1"
    assert device_line(lines, round_name).endswith(f"pass, closed ntap ring of {case} on vdd")
    assert device_line(lines, outside).endswith("FAIL, no ntap ring round it")


# TWO RINGS
# A device inside two rings passes when either is good, and otherwise the inner ring is named.
@pytest.mark.parametrize("order", ["inner_outer", "outer_inner"])
def test_open_ring_inside_closed_one(tmp_path, order):
    code, lines = check_case(f"rings_open_closed_{order}", tmp_path)
    assert code == 0, lines
    assert device_line(lines, "xq1").endswith("pass, closed ntap ring of outer_ring on vdd")


@pytest.mark.parametrize("order", ["inner_outer", "outer_inner"])
def test_two_open_rings(tmp_path, order):
    code, lines = check_case(f"rings_both_open_{order}", tmp_path)
    assert code == 1, lines
    assert device_line(lines, "xq1").endswith("FAIL, the ntap ring of inner_ring round it is open in Activ")


# CONTACTS
# The top side of reach_1p9 and reach_2p1 keeps its contacts only outside a stretch of 3.8 or
# 4.2 um in its middle, which lies 1.9 or 2.1 um along the side from the nearest contact edge.
# reach_2p1 is among the failing cases above.
def test_contacts_within_reach(tmp_path):
    code, lines = check_case("reach_1p9", tmp_path)
    assert code == 0, lines
    assert lines[-1] == PASS_ONE


# HIERARCHY
def test_ring_in_subcell(tmp_path):
    code, lines = check_case("nested_closed", tmp_path)
    assert code == 0, lines
    assert lines[-1] == PASS_ONE
    assert device_line(lines, "xpair/xq1") == "  xpair/xq1 at (20.00, 5.00): pass, closed ntap ring of pair on vdd"


def test_open_ring_in_subcell(tmp_path):
    code, lines = check_case("nested_open", tmp_path)
    assert code == 1, lines
    assert lines[-1] == FAIL_ONE
    assert device_line(lines, "xpair/xq1").endswith("FAIL, the ntap ring of pair round it is open in Activ")


# LAYOUTS WITHOUT AN NPN13G2
def test_no_npn_alone(tmp_path):
    code, lines = check_case("no_npn", tmp_path)
    assert code == 1, lines
    assert lines[0].endswith("no_npn.gds: no_npn holds no npn13G2")
    assert lines[-1] == "guard ring: fail, no npn13G2 in any layout"


def test_no_npn_beside_good_layout(tmp_path):
    code, lines = check(layouts.write("no_npn", tmp_path), layouts.write("closed", tmp_path))
    assert code == 0, lines
    assert lines[0].endswith("no_npn.gds: no_npn holds no npn13G2")
    assert lines[-1] == PASS_ONE


# BAD INPUT
@pytest.mark.parametrize("index", [0, 1], ids=["no_cells", "empty_top"])
def test_empty_layout(tmp_path, index):
    path = layouts.write_empty(tmp_path)[index]
    code, lines = check(path)
    assert code == 1, lines
    assert lines[0] == f"{path}: empty layout"
    assert lines[-1] == UNREADABLE


def test_zero_bytes(tmp_path):
    path = layouts.write_empty(tmp_path)[2]
    code, lines = check(path)
    assert code == 1, lines
    assert lines[0].startswith(f"{path}: cannot be read as GDS: ")
    assert lines[-1] == UNREADABLE


@pytest.mark.parametrize("index", [0, 1], ids=["random", "truncated"])
def test_garbled_layout(tmp_path, index):
    path = layouts.write_garbled(layouts.write("closed", tmp_path), tmp_path)[index]
    code, lines = check(path)
    assert code == 1, lines
    assert lines[0].startswith(f"{path}: cannot be read as GDS: ")
    assert lines[-1] == UNREADABLE


def test_missing_file(tmp_path):
    code, lines = check(tmp_path / "missing.gds")
    assert code == 1, lines
    assert lines[0] == f"{tmp_path / 'missing.gds'}: no such file"
    assert lines[-1] == UNREADABLE


def test_no_arguments():
    code, lines = check()
    assert code == 1, lines
    assert lines[0].startswith("usage: ")
    assert lines[-1] == "guard ring: fail, no layout given"


# KLAYOUT BATCH MODE
# KLayout 0.30 ends a -zz -r run with the status that the script hands to sys.exit.
@pytest.mark.parametrize("case, status", [("closed", 0), ("gap_top", 1)])
def test_klayout_batch(tmp_path, case, status):
    code, lines, output = case_files.klayout_batch(SCRIPT, layouts.write(case, tmp_path))
    assert code == status, output
    assert lines[-1] == (PASS_ONE if status == 0 else FAIL_ONE)
