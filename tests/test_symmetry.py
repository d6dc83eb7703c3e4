import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "klayout" / "rules" / "symmetry.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import case_files  # noqa: E402
import symmetry_layouts as layouts  # noqa: E402

PASS = "symmetry: pass, 1 block"
UNCHECKED = "symmetry: fail, 1 of 1 blocks cannot be checked"


symmetry, check = case_files.in_process(SCRIPT)


def check_case(case, folder):
    layout, declaration, changed = layouts.write(case, folder)
    code, lines = check(layout, declaration)
    return code, lines, changed


def where(box):
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}; {box.right / 1000:.3f}, {box.top / 1000:.3f})"


def lonely_line(colamp_box, image_box):
    return f"    {where(colamp_box)} has no image at {where(image_box)}"


def declaration_text():
    return layouts.DECLARED.read_text()


# THE DRAWN BLOCK
def test_drawn_colamp_passes(tmp_path):
    code, lines, _ = check_case("drawn", tmp_path)
    assert code == 0, lines
    assert lines[-1] == PASS
    assert re.fullmatch(r"symmetry: colamp: \d+ shapes and 3 instances with their images, "
                        r"3 departures held, 2 equal routes alike", lines[-2]), lines
    assert "  equal collector_legs: a and b alike, Metal2 16.750 um, Metal3 13.010 um, Via2 2 cuts" in lines
    assert "  equal base_wires: a and b alike, Metal3 14.950 um" in lines


def test_built_declaration_names_the_departures():
    words = [line.split()[:3] for line in declaration_text().splitlines() if not line.startswith("#")]
    assert ["cell", "colamp"] in words
    assert {tuple(word[:2]) for word in words if word[0] == "departure"} == {
        ("departure", "load_outline"), ("departure", "out"), ("departure", "ibias")}
    assert {tuple(word) for word in words if word[0] == "equal"} == {
        ("equal", "collector_legs", "a"), ("equal", "collector_legs", "b"),
        ("equal", "base_wires", "a"), ("equal", "base_wires", "b")}


# SHAPES THAT DRC AND LVS LET THROUGH
# The three single shapes whose deletion from the top cell passed signoff's drc and lvs.
@pytest.mark.parametrize("case, layer", [
    ("ptap_strap_cut", "Via1"),
    ("emitter_feed_cut", "Via2"),
    ("ptap_pad_cut", "Metal1"),
])
def test_deleted_shape_fails(tmp_path, case, layer):
    code, lines, deleted = check_case(case, tmp_path)
    image = layouts.Colamp().mirror(deleted)
    assert code == 1, lines
    assert f"  {layer}: 1 part without an image" in lines
    assert lonely_line(image, deleted) in lines
    assert lines[-1] == f"symmetry: fail, colamp: 1 part on {layer} without an image"


# ONE GRID STEP
@pytest.mark.parametrize("case", ["strap_moved_x", "strap_moved_y"])
def test_strap_moved_one_step_fails(tmp_path, case):
    code, lines, _ = check_case(case, tmp_path)
    assert code == 1, lines
    assert re.fullmatch(r"symmetry: fail, colamp: \d parts on Metal4 without an image", lines[-1]), lines
    sizes = [re.match(r"    \((\S+), (\S+); (\S+), (\S+)\)", line) for line in lines if line.startswith("    (")]
    assert sizes and all(match for match in sizes), lines
    thinnest = min(min(float(match[3]) - float(match[1]), float(match[4]) - float(match[2])) for match in sizes)
    assert thinnest == pytest.approx(0.005, abs=1e-6)


def test_instance_moved_one_step_fails(tmp_path):
    code, lines, _ = check_case("tail_moved", tmp_path)
    assert code == 1, lines
    assert any(line.startswith("  instance xtail of mirror_nmos at (") for line in lines), lines
    assert lines[-1] == "symmetry: fail, colamp: instance xtail without an image"


# DECLARED DEPARTURES
def test_declared_instance_moved_fails(tmp_path):
    code, lines, _ = check_case("load_moved", tmp_path)
    assert code == 1, lines
    assert "  departure load_outline: no instance xload of mirror_pmos at (16.660, 11.390)" in lines
    assert lines[-1] == "symmetry: fail, colamp: departure load_outline not drawn"


def test_declared_departure_removed_fails(tmp_path):
    code, lines, removed = check_case("ibias_removed", tmp_path)
    assert code == 1, lines
    assert f"  departure ibias: Metal3 {where(removed)} is not drawn" in lines
    assert lines[-1] == "symmetry: fail, colamp: departure ibias not drawn"


def test_declared_departure_with_image_fails(tmp_path):
    code, lines, _ = check_case("ibias_mirrored", tmp_path)
    assert code == 1, lines
    assert "  departure ibias: every shape has an image" in lines
    assert lines[-1].endswith("colamp: departure ibias has an image")


def test_declared_instance_with_image_fails(tmp_path):
    layout = layouts.write("drawn", tmp_path)[0]
    text = re.sub(r"instance xload mirror_pmos \S+ \S+", "instance xtail mirror_nmos 12.240 -17.600",
                  declaration_text())
    code, lines = check(layout, layouts.write_declaration("tail_declared", text, tmp_path))
    assert code == 1, lines
    assert "  departure load_outline: instance xtail of mirror_nmos has an image" in lines
    assert "xload of mirror_pmos" in " ".join(lines)
    assert lines[-1].startswith("symmetry: fail, ")


# EQUAL ROUTES
@pytest.mark.parametrize("side, counts", [("a", "3 cuts on a and 2 on b"), ("b", "2 cuts on a and 3 on b")])
def test_extra_via_on_one_leg_fails(tmp_path, side, counts):
    code, lines, _ = check_case(f"extra_via_{side}", tmp_path)
    assert code == 1, lines
    assert f"  equal collector_legs: Via2 has {counts}, more on {side}" in lines
    assert lines[-1] == ("symmetry: fail, colamp: 1 part on Via2 without an image; "
                         "colamp: equal collector_legs unequal")


@pytest.mark.parametrize("case, difference", [
    ("longer_a", "length 16.755 um on a and 16.750 um on b, longer on a"),
    ("longer_b", "length 16.750 um on a and 16.755 um on b, longer on b"),
    ("wider_a", "area 5.0300 um2 on a and 5.0250 um2 on b, larger on a"),
    ("wider_b", "area 5.0250 um2 on a and 5.0300 um2 on b, larger on b"),
])
def test_leg_one_step_unequal_fails(tmp_path, case, difference):
    code, lines, _ = check_case(case, tmp_path)
    assert code == 1, lines
    assert f"  equal collector_legs: Metal2 {difference}" in lines
    assert lines[-1] == "symmetry: fail, colamp: equal collector_legs unequal"


# BAD LAYOUTS
@pytest.mark.parametrize("index, error", [(0, "empty layout"), (1, "empty layout"), (2, "cannot be read as GDS: ")],
                         ids=["no_cells", "empty_top", "zero_bytes"])
def test_empty_layout(tmp_path, index, error):
    path = case_files.write_empty(tmp_path)[index]
    code, lines = check(path, layouts.DECLARED)
    assert code == 1, lines
    assert lines[0].startswith(f"{path}: {error}"), lines
    assert lines[-1] == UNCHECKED


@pytest.mark.parametrize("index", [0, 1], ids=["random", "truncated"])
def test_garbled_layout(tmp_path, index):
    path = case_files.write_garbled(layouts.write("drawn", tmp_path)[0], tmp_path)[index]
    code, lines = check(path, layouts.DECLARED)
    assert code == 1, lines
    assert lines[0].startswith(f"{path}: cannot be read as GDS: "), lines
    assert lines[-1] == UNCHECKED


def test_missing_layout(tmp_path):
    code, lines = check(tmp_path / "missing.gds", layouts.DECLARED)
    assert code == 1, lines
    assert lines == [f"{tmp_path / 'missing.gds'}: no such file", UNCHECKED]


def test_layout_without_the_cell(tmp_path):
    def other(top):
        top.shapes(top.layout().layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))

    layout = case_files.write({"other": other}, "other", tmp_path)
    code, lines = check(layout, layouts.DECLARED)
    assert code == 1, lines
    assert lines == [f"{layout}: no cell colamp, which {layouts.DECLARED} declares", UNCHECKED]


# BAD DECLARATIONS
def test_missing_declaration(tmp_path):
    code, lines = check(layouts.BUILT, tmp_path / "missing.symmetry")
    assert code == 1, lines
    assert lines == [f"{tmp_path / 'missing.symmetry'}: no such file", UNCHECKED]


def bad_declaration(tmp_path, text):
    path = layouts.write_declaration("bad", text, tmp_path)
    code, lines = check(layouts.BUILT, path)
    assert code == 1, lines
    assert lines[-1] == UNCHECKED
    assert len(lines) == 2, lines
    assert lines[0].startswith(f"{path}: "), lines
    return lines[0][len(f"{path}: "):]


def replaced(old, new):
    text = declaration_text()
    assert old in text
    return text.replace(old, new, 1)


def test_empty_declaration(tmp_path):
    assert bad_declaration(tmp_path, "") == "no cell and axis line"


def test_binary_declaration(tmp_path):
    assert bad_declaration(tmp_path, bytes(range(256))) == "not a text file"


@pytest.mark.parametrize("old, new, error", [
    ("axis x ", "axis z ", "not a declaration"),
    ("axis x 30.150", "axis x 30.1x0", "not a number"),
    ("axis x 30.150", "axis x nan", "not a number"),
    ("shape Metal3", "shape Metal9", "'Metal9' is not a wiring layer"),
    ("departure out shape Metal3 ", "departure out shape Metal3 1.0 ", "not a declaration"),
    ("cell colamp", "cell colamp extra", "not a declaration"),
])
def test_garbled_line(tmp_path, old, new, error):
    message = bad_declaration(tmp_path, replaced(old, new))
    assert re.fullmatch(r"line \d+ \(.*\): " + re.escape(error), message), message


def test_empty_box(tmp_path):
    text = re.sub(r"(departure ibias shape Metal3) (\S+) (\S+) (\S+) (\S+)", r"\1 \4 \3 \2 \5", declaration_text())
    assert re.fullmatch(r"line \d+ \(departure ibias .*\): box \(.*\) is empty", bad_declaration(tmp_path, text))


def test_second_axis(tmp_path):
    message = bad_declaration(tmp_path, declaration_text() + "axis x 30.150\n")
    assert re.fullmatch(r"line \d+ \(axis x 30\.150\): a second axis line", message), message


def test_no_axis(tmp_path):
    text = "\n".join(line for line in declaration_text().splitlines() if not line.startswith("axis"))
    assert bad_declaration(tmp_path, text) == "no axis line"


def test_equal_route_with_one_side(tmp_path):
    text = "\n".join(line for line in declaration_text().splitlines()
                     if not line.startswith("equal base_wires b "))
    assert bad_declaration(tmp_path, text) == "equal route base_wires has 1 side, not 2"


def test_corner_off_grid(tmp_path):
    text = re.sub(r"(departure ibias shape Metal3) (\S+)", r"\g<1> \g<2>03", declaration_text())
    assert re.fullmatch(r"corner -?\d+\.\d+03 is off the 1 nm grid", bad_declaration(tmp_path, text))


def test_axis_off_grid(tmp_path):
    assert bad_declaration(tmp_path, replaced("axis x 30.150", "axis x 30.1503")) == \
        "twice the axis 60.3006 is off the 1 nm grid"


# ARGUMENTS AND CRASHES
def test_no_arguments():
    code, lines = check()
    assert code == 1, lines
    assert lines[0].startswith("usage: ")
    assert lines[-1] == "symmetry: fail, no layout and declaration given"


def test_layout_without_declaration():
    code, lines = check(layouts.BUILT)
    assert code == 1, lines
    assert lines[-1] == "symmetry: fail, a layout without its declaration"


def test_bad_block_beside_good_one(tmp_path):
    code, lines = check(layouts.BUILT, layouts.DECLARED, layouts.BUILT, tmp_path / "missing.symmetry")
    assert code == 1, lines
    assert lines[-1] == "symmetry: fail, 1 of 2 blocks cannot be checked"


def test_exception_fails(monkeypatch):
    def broken(*arguments):
        raise RuntimeError("broken on purpose")

    monkeypatch.setattr(symmetry, "check_shapes", broken)
    code, lines = check(layouts.BUILT, layouts.DECLARED)
    assert code == 1
    assert lines[-1] == "symmetry: fail, RuntimeError: broken on purpose"


# COMMAND LINE
@pytest.mark.parametrize("case, status", [("drawn", 0), ("ptap_strap_cut", 1)])
def test_command_line(tmp_path, case, status):
    layout, declaration, _ = layouts.write(case, tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), layout, declaration],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == status, result.stdout + result.stderr
    expected = PASS if status == 0 else "symmetry: fail, colamp: 1 part on Via1 without an image"
    assert result.stdout.splitlines()[-1] == expected


def test_command_line_without_arguments():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "symmetry: fail, no layout and declaration given"


def test_klayout_batch():
    code, lines, output = case_files.klayout_batch(SCRIPT, f"{layouts.BUILT} {layouts.DECLARED}")
    assert code == 0, output
    assert lines[-1] == PASS
