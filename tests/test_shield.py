import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "klayout" / "rules" / "shield.py"
PIXEL = ROOT / "build" / "gds" / "pixel.gds"
TILE = ROOT / "build" / "gds" / "tile_4x4.gds"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import case_files  # noqa: E402
import shield_layouts as layouts  # noqa: E402

import bad_input  # noqa: E402

MARGIN_LINE = re.compile(r"shield: (\S+) (\S+): margin shields (none|-?\d+\.\d{3} um), "
                         r"cover (-?\d+\.\d{3}) um, underlay (-?\d+\.\d{3}) um")
UNREADABLE = "shield: fail, 1 of 1 layouts cannot be read"
NOMINAL = (0.0, 0.15, 0.04)  # the pixel's own margins, as doc/pixel.md gives its distances
WEST = "(2.350, 0.000) to (2.350, 20.000)"
EAST = "(2.650, 0.000) to (2.650, 20.000)"


script, check = case_files.in_process(SCRIPT)


def margins(lines):
    # {(cell, column): (shields, cover, underlay)}, None for no shield in reach
    found = {}
    for line in lines:
        match = MARGIN_LINE.fullmatch(line)
        if match:
            shields = None if match.group(3) == "none" else float(match.group(3).removesuffix(" um"))
            found[match.group(1), match.group(2)] = (shields, float(match.group(4)), float(match.group(5)))
    return found


def breaks(lines, cell, column="col"):
    prefix = f"shield: {cell} {column}: break, "
    return [line.removeprefix(prefix) for line in lines if line.startswith(prefix)]


def passed(case, figures):
    shields, cover, underlay = figures
    return (f"shield: pass, worst margin shields {shields:.3f} um in {case} col, cover {cover:.3f} um in {case} col, "
            f"underlay {underlay:.3f} um in {case} col, 1 column in 1 layout")


# LIMITS
# Each limit just inside and just past it, by 0.01 um.
LIMITS = [
    ("nominal", (0.0, 0.15, 0.04), None),
    ("shield_west_0p31", (-0.01, 0.15, 0.04),
     f"no vss Metal2 within 0.3 um west of the line from {WEST}, the shield up to 0.310 um away"),
    ("shield_east_0p31", (-0.01, 0.15, 0.04),
     f"no vss Metal2 within 0.3 um east of the line from {EAST}, the shield up to 0.310 um away"),
    ("cover_west_0p90", (0.0, 0.0, 0.04), None),
    ("cover_west_0p89", (0.0, -0.01, 0.04), f"vss Metal3 reaches 0.890 um west of the line from {WEST}, under 0.9 um"),
    ("cover_east_0p89", (0.0, -0.01, 0.04), f"vss Metal3 reaches 0.890 um east of the line from {EAST}, under 0.9 um"),
    ("underlay_0p70", (0.0, 0.15, 0.0), None),
    ("underlay_0p71", (0.0, 0.15, -0.01),
     "Metal1 underlay open for 0.710 um along the line round the column's Via1 at (2.500, 10.000), over 0.7 um"),
]


@pytest.mark.parametrize("case, figures, reason", LIMITS, ids=[case for case, _, _ in LIMITS])
def test_limit(tmp_path, case, figures, reason):
    code, lines = check(layouts.write(case, tmp_path))
    assert margins(lines) == {(case, "col"): figures}, lines
    if reason is None:
        assert code == 0, lines
        assert lines[-1] == passed(case, figures)
    else:
        assert code == 1, lines
        assert breaks(lines, case) == [reason]
        assert lines[-1] == f"shield: fail, breaks in {case} col"


# BREAKS
def test_shield_in_two_pieces(tmp_path):
    code, lines = check(layouts.write("shield_split", tmp_path))
    assert code == 1, lines
    assert margins(lines) == {("shield_split", "col"): (None, 0.15, 0.04)}
    assert breaks(lines, "shield_split") == [
        "no vss Metal2 within 0.3 um west of the line from (2.350, 9.000) to (2.350, 11.000), none within 2 um"]


def test_opening_without_tap(tmp_path):
    code, lines = check(layouts.write("open_underlay", tmp_path))
    assert code == 1, lines
    assert margins(lines) == {("open_underlay", "col"): (0.0, 0.15, -0.4)}
    assert breaks(lines, "open_underlay") == [
        "Metal1 underlay open for 0.400 um along the line at (2.500, 15.000), with no Via1 of the column there"]


# The west shield is drawn 0.3 um from the line without its vias, so it floats.
def test_floating_shield(tmp_path):
    code, lines = check(layouts.write("floating_shield", tmp_path))
    assert code == 1, lines
    assert margins(lines) == {("floating_shield", "col"): (None, 0.15, 0.04)}
    assert breaks(lines, "floating_shield") == [
        f"no vss Metal2 within 0.3 um west of the line from {WEST}, none within 2 um, "
        "and the Metal2 0.300 um away there is not on vss"]


def test_line_on_ground(tmp_path):
    code, lines = check(layouts.write("on_ground", tmp_path))
    assert code == 1, lines
    assert lines == ["shield: on_ground col: break, the line is on the vss net",
                     "shield: fail, breaks in on_ground col"]


# WORST OF TWO COLUMNS
# The worse column has the worst shields and cover, the other the worst underlay.
@pytest.mark.parametrize("worse", [0, 1])
def test_worst_of_two_columns(tmp_path, worse):
    case = f"two_columns_{worse}"
    code, lines = check(layouts.write(case, tmp_path))
    assert code == 0, lines
    other = 1 - worse
    assert margins(lines) == {(case, f"col_{worse}"): (0.02, 0.05, 0.2), (case, f"col_{other}"): (0.05, 0.15, 0.04)}
    assert lines[-1] == (f"shield: pass, worst margin shields 0.020 um in {case} col_{worse}, cover 0.050 um in "
                         f"{case} col_{worse}, underlay 0.040 um in {case} col_{other}, 2 columns in 1 layout")


@pytest.mark.parametrize("order", [("nominal", "shield_west_0p31"), ("shield_west_0p31", "nominal")],
                         ids=["failing_last", "failing_first"])
def test_worst_of_two_layouts(tmp_path, order):
    code, lines = check(*(layouts.write(case, tmp_path) for case in order))
    assert code == 1, lines
    assert set(margins(lines)) == {("nominal", "col"), ("shield_west_0p31", "col")}
    assert lines[-1] == "shield: fail, breaks in shield_west_0p31 col"


# HAND MEASURED
# the margins worked out beside the case in shield_layouts.py
def test_hand_measured(tmp_path):
    code, lines = check(layouts.write("hand_measured", tmp_path))
    assert code == 0, lines
    assert margins(lines) == {("hand_measured", "col"): layouts.HAND_MARGINS}
    assert lines[-1] == passed("hand_measured", layouts.HAND_MARGINS)


# A line along x is measured as one along y.
def test_line_along_x(tmp_path):
    code, lines = check(layouts.write("turned", tmp_path))
    assert code == 0, lines
    assert margins(lines) == {("turned", "col"): NOMINAL}


# LAYOUTS THAT CANNOT BE JUDGED
CANNOT = [
    ("no_label", "no_label: cannot be checked, no col* label in the top cell"),
    ("stray_label", "stray_label: cannot be checked, label col at (1.000, 0.150) lies on no Metal2"),
    ("label_on_metal3", "label_on_metal3: cannot be checked, label col at (2.500, 0.150) is on Metal3, not on Metal2"),
    ("no_ground", "no_ground: cannot be checked, no net labelled vss"),
    ("slanted",
     "slanted col: cannot be checked, the line has an edge off the axes from (2.350, 19.700) to (2.650, 20.000)"),
]


@pytest.mark.parametrize("case, reason", CANNOT, ids=[case for case, _ in CANNOT])
def test_cannot_judge(tmp_path, case, reason):
    code, lines = check(layouts.write(case, tmp_path))
    assert code == 1, lines
    assert lines == [f"shield: {reason}", f"shield: fail, {case} cannot be checked"]


def test_cannot_judge_beside_good_layout(tmp_path):
    code, lines = check(layouts.write("nominal", tmp_path), layouts.write("no_label", tmp_path))
    assert code == 1, lines
    assert lines[-1] == "shield: fail, no_label cannot be checked"


# BAD INPUT
def test_missing_file_beside_good_layout(tmp_path):
    code, lines = check(layouts.write("nominal", tmp_path), tmp_path / "missing.gds")
    assert code == 1, lines
    assert lines[-1] == "shield: fail, 1 of 2 layouts cannot be read"


class TestBadInput(bad_input.UnreadableLayout, bad_input.NoArguments, bad_input.BrokenMeasurement):
    check = staticmethod(check)
    layouts, good, unreadable, name = layouts, "nominal", UNREADABLE, "shield"
    script, measured = script, "check_top"


# BUILT LAYOUTS
# make builds both; a missing file fails here.
def test_built_pixel():
    assert PIXEL.is_file(), f"{PIXEL} is not built"
    code, lines = check(PIXEL)
    assert code == 0, lines
    assert margins(lines) == {("pixel", "col"): NOMINAL}


def test_built_tile():
    assert TILE.is_file(), f"{TILE} is not built"
    code, lines = check(TILE)
    assert code == 0, lines
    assert margins(lines) == {("tile_4x4", f"col_{index}"): NOMINAL for index in range(4)}


# The built pixel placed 4 x 4 without mirroring, with col_0 to col_3 on its lines at the bottom
# edge: each pixel's own col label inside stays out of the columns' names.
def test_pixel_array(tmp_path):
    assert PIXEL.is_file(), f"{PIXEL} is not built"
    layout = db.Layout()
    layout.read(str(PIXEL))
    pixel = layout.cell("pixel")
    top = layout.create_cell("array")
    pitch = round(110 / layout.dbu)
    top.insert(db.CellInstArray(pixel.cell_index(), db.Trans(), db.Vector(pitch, 0), db.Vector(0, pitch), 4, 4))
    for index in range(4):
        point = db.Point(round(2.5 / layout.dbu) + index * pitch, round(0.15 / layout.dbu))
        top.shapes(layout.layer(10, 25)).insert(db.Text(f"col_{index}", db.Trans(point)))
    path = tmp_path / "array.gds"
    layout.write(str(path))
    code, lines = check(path)
    assert code == 0, lines
    assert margins(lines) == {("array", f"col_{index}"): NOMINAL for index in range(4)}


# COMMAND LINE
# KLayout 0.30 ends a -zz -r run with the status that the script hands to sys.exit.
@pytest.mark.parametrize("case, status", [("nominal", 0), ("shield_split", 1)])
def test_klayout_batch(tmp_path, case, status):
    code, lines, output = case_files.klayout_batch(SCRIPT, layouts.write(case, tmp_path))
    assert code == status, output
    assert lines[-1] == (passed(case, NOMINAL) if status == 0 else f"shield: fail, breaks in {case} col")


@pytest.mark.parametrize("case, status", [("nominal", 0), ("shield_split", 1)])
def test_python(tmp_path, case, status):
    path = layouts.write(case, tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=300)
    assert result.returncode == status, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith("shield: pass" if status == 0 else "shield: fail")
