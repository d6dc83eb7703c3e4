import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "klayout" / "rules" / "well_cap.py"
DIODES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "diodes.lib"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import case_files  # noqa: E402
import well_cap_layouts as layouts  # noqa: E402

import bad_input  # noqa: E402

WELL_LINE = re.compile(r"well_cap: (\S+): NWell \(\S+, \S+\) to \(\S+, \S+\) round (\d+) photodiodes?, "
                       r"area (\d+\.\d{6}) um2, perimeter (\d+\.\d{3}) um")
PASS_LINE = re.compile(r"well_cap: pass, cwell = (\d+\.\d\d)f in (\S+), 0\.07013 fF/um2 and 0\.4713008 fF/um")
UNREADABLE = "well_cap: fail, the layout cannot be read"


script, check = case_files.in_process(SCRIPT)


def measure(case, folder):
    code, lines = check(layouts.write(case, folder))
    assert code == 0, lines
    match = WELL_LINE.fullmatch(lines[0])
    assert match and match.group(1) == case, lines
    passed = PASS_LINE.fullmatch(lines[1])
    assert passed and passed.group(2) == case, lines
    return match.group(3), match.group(4), int(match.group(2))


# HAND MEASURED
# area and perimeter worked out beside each case in well_cap_layouts.py
@pytest.mark.parametrize("case, area, perimeter", [
    ("rectangle", "162.000000", "51.000"),
    ("l_shape", "216.000000", "68.000"),
    ("holed", "640.000000", "128.000"),
    ("cut_corner", "142.000000", "46.828"),
    ("nested", "192.000000", "56.000"),
])
def test_hand_measured(tmp_path, case, area, perimeter):
    assert measure(case, tmp_path) == (area, perimeter, 1)


# 162 um2 at 0.07013 fF/um2 is 11.361 fF, and 51 um at 0.4713008 fF/um is 24.036 fF.
def test_capacitance_by_hand(tmp_path):
    code, lines = check(layouts.write("rectangle", tmp_path))
    assert code == 0, lines
    assert PASS_LINE.fullmatch(lines[1]).group(1) == "35.40"
    assert script.capacitance(162, 51) == pytest.approx(35.3974, abs=1e-4)


# The values are the kit's ddnwpsub card at xd = 0, read from the model file.
def test_values_from_kit():
    text = DIODES.read_text()
    card = re.search(r"\.model doutcaparea_mod d(.*?)\n\s*\n", text, re.DOTALL)
    assert card, f"no doutcaparea_mod card in {DIODES}"
    values = dict(re.findall(r"\+(\w+)=(\S+)", card.group(1)))
    assert float(values["cj"]) * 1e15 == pytest.approx(script.AREA_CAP, rel=1e-9)
    sidewall = eval(values["cjsw"].strip("'"), {"__builtins__": {}}, {"xds": 0.0})
    assert sidewall * 1e15 == pytest.approx(script.PERIMETER_CAP, rel=1e-9)


# WHICH WELL
@pytest.mark.parametrize("case", ["two_wells_photodiode_first", "two_wells_photodiode_last"])
def test_well_of_the_photodiode(tmp_path, case):
    assert measure(case, tmp_path) == ("144.000000", "48.000", 1)


def test_two_photodiodes_one_well(tmp_path):
    assert measure("two_photodiodes_one_well", tmp_path) == ("144.000000", "48.000", 2)


def test_abutting_boxes_are_one_well(tmp_path):
    assert measure("abutting", tmp_path) == ("144.000000", "48.000", 1)


def test_flush_edges_inside(tmp_path):
    assert measure("flush", tmp_path) == ("144.000000", "48.000", 1)


# AMBIGUOUS OR MISSING WELL
@pytest.mark.parametrize("case, reason", [
    ("apart_1nm", "the photodiode at (5.000, 5.000) touches 2 NWell regions"),
    ("past_1nm", "the photodiode at (4.999, 5.000) reaches outside its NWell"),
    ("no_well", "the photodiode at (5.000, 5.000) lies in no NWell"),
    ("two_photodiodes_two_wells", "the photodiodes lie in 2 NWell regions, at (1.900, 5.000), (8.100, 5.000),"),
])
def test_no_single_well(tmp_path, case, reason):
    code, lines = check(layouts.write(case, tmp_path))
    assert code == 1, lines
    assert lines == [f"well_cap: fail, {reason} in {case}"]


@pytest.mark.parametrize("case", ["no_recognition", "nplus_diode"])
def test_no_photodiode(tmp_path, case):
    code, lines = check(layouts.write(case, tmp_path))
    assert code == 1, lines
    assert lines == [f"well_cap: fail, no photodiode (diode recognition 99/31 over pSD Activ) in {case}"]


def test_two_top_cells(tmp_path):
    code, lines = check(layouts.write("two_tops", tmp_path))
    assert code == 1, lines
    assert lines == ["well_cap: fail, 2 top cells (other, two_tops), one expected"]


# BAD INPUT
class TestBadInput(bad_input.UnreadableLayout, bad_input.BrokenMeasurement):
    check = staticmethod(check)
    layouts, good, unreadable, name = layouts, "rectangle", UNREADABLE, "well_cap"
    script, measured = script, "photodiode_well"


@pytest.mark.parametrize("count", [0, 2])
def test_one_layout_expected(tmp_path, count):
    code, lines = check(*[layouts.write("rectangle", tmp_path)] * count)
    assert code == 1, lines
    assert lines[0] == "usage: well_cap.py LAYOUT.gds"
    assert lines[-1] == f"well_cap: fail, {'no layout' if count == 0 else '2 layouts'} given, one expected"


# COMMAND LINE
# from Python with the klayout module, and in KLayout's batch mode
def commands(path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    return {"python": [sys.executable, str(SCRIPT), str(path)],
            "klayout": [klayout, "-zz", "-r", str(SCRIPT), "-rd", f"gds={path}"]}


@pytest.mark.parametrize("runner", ["python", "klayout"])
@pytest.mark.parametrize("case, status", [("rectangle", 0), ("no_well", 1)])
def test_command_line(tmp_path, runner, case, status):
    path = layouts.write(case, tmp_path)
    result = subprocess.run(commands(path)[runner], capture_output=True, text=True, timeout=300)
    assert result.returncode == status, result.stdout + result.stderr
    last = result.stdout.splitlines()[-1]
    assert last.startswith("well_cap: pass, cwell = 35.40f" if status == 0 else "well_cap: fail, the photodiode")


# DRAWN WELL
# The photo bench's cwell must be the figure of the well as drawn; make test builds the layout.
def test_bench_takes_drawn_well():
    layout = ROOT / "build" / "gds" / "photoreceptor.gds"
    assert layout.is_file(), f"{layout} is not built"
    code, lines = check(str(layout))
    assert code == 0, lines
    drawn = float(PASS_LINE.fullmatch(lines[1]).group(1))
    deck = (ROOT / "benches" / "pixel" / "photo.sp").read_text()
    bench = re.search(r"^\.param cwell = ([0-9.]+)f$", deck, re.MULTILINE)
    assert bench, "photo.sp has no .param cwell line in fF"
    assert float(bench.group(1)) == pytest.approx(drawn, abs=0.005)
