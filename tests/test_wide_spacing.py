import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "klayout" / "rules" / "wide_spacing.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import case_files  # noqa: E402
import wide_spacing_layouts as layouts  # noqa: E402

RULE_COUNT = 11
LAYER_COUNT = 6
NOTHING = "wide spacing: pass, no rule triggered in 1 layout"


script, check = case_files.in_process(SCRIPT)


def check_case(case, folder):
    return check(layouts.write(case, folder))


def figure(lines, cell, layer, rule=None):
    # the text after "wide spacing: CELL LAYER RULE: " on the one line that starts with it
    head = f"wide spacing: {cell} {layer} {rule}: " if rule else f"wide spacing: {cell} {layer}: "
    found = [line for line in lines if line.startswith(head)]
    assert len(found) == 1, lines
    return found[0][len(head):]


def passed(margin, cell, layer, rule, layouts_read=1):
    count = f"{layouts_read} layout{'s' if layouts_read > 1 else ''}"
    return f"wide spacing: pass, worst margin {margin} um ({cell} {layer} {rule}), {count}"


def failed(*broken):
    return "wide spacing: fail, " + ", ".join(f"{cell} {layer} {rule} margin {margin} um"
                                               for cell, layer, rule, margin in broken)


# OUTPUT
def test_every_rule_has_a_line(tmp_path):
    code, lines = check_case("m1e_0p225", tmp_path)
    assert code == 0, lines
    assert len(lines) == RULE_COUNT + LAYER_COUNT + 1, lines
    assert lines[0] == ("wide spacing: m1e_0p225 Metal1 M1.e: margin +0.005 um, space 0.225 um against "
                        "0.220 um, between (0.500, 0.500; 0.500, 2.500) on the wide line and "
                        "(0.725, 0.500; 0.725, 2.500)")
    assert lines[1] == "wide spacing: m1e_0p225 Metal1 M1.f: not triggered"
    assert lines[2] == "wide spacing: m1e_0p225 Metal1: worst margin +0.005 um (M1.e)"
    assert lines[-1] == passed("+0.005", "m1e_0p225", "Metal1", "M1.e")
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"):
        assert figure(lines, "m1e_0p225", layer) == "not triggered"


# LIMITS
# Each case has one rule triggered by one pair. The space is 5 nm either side of the limit,
# and past the width, run or reach thresholds a short space must show up.
LIMITS = [
    ("m1e_0p225", "Metal1", "M1.e", "+0.005", "0.225", "0.220"),
    ("m1e_0p215", "Metal1", "M1.e", "-0.005", "0.215", "0.220"),
    ("m1e_width_0p305", "Metal1", "M1.e", "-0.020", "0.200", "0.220"),
    ("m1e_run_1p005", "Metal1", "M1.e", "-0.020", "0.200", "0.220"),
    ("m1e_reach_1p215", "Metal1", "M1.e", "+0.995", "1.215", "0.220"),
    ("m1e_diagonal_0p320", "Metal1", "M1.e", "+0.006", "0.226", "0.220"),
    ("m1e_diagonal_0p305", "Metal1", "M1.e", "-0.004", "0.216", "0.220"),
    ("m3e_0p245", "Metal3", "M3.e", "+0.005", "0.245", "0.240"),
    ("m3e_0p235", "Metal3", "M3.e", "-0.005", "0.235", "0.240"),
    ("m5e_0p235", "Metal5", "M5.e", "-0.005", "0.235", "0.240"),
    ("m2e_width_0p395", "Metal2", "M2.e", "-0.040", "0.200", "0.240"),
    ("m2f_0p605", "Metal2", "M2.f", "+0.005", "0.605", "0.600"),
    ("m2f_0p595", "Metal2", "M2.f", "-0.005", "0.595", "0.600"),
    ("tm2_5p005", "TopMetal2", "TM2.bR", "+0.005", "5.005", "5.000"),
    ("tm2_4p995", "TopMetal2", "TM2.bR", "-0.005", "4.995", "5.000"),
    ("tm2_run_50p005", "TopMetal2", "TM2.bR", "-1.000", "4.000", "5.000"),
]


@pytest.mark.parametrize("case, layer, rule, margin, space, limit", LIMITS, ids=[row[0] for row in LIMITS])
def test_limit(tmp_path, case, layer, rule, margin, space, limit):
    code, lines = check_case(case, tmp_path)
    assert figure(lines, case, layer, rule).startswith(f"margin {margin} um, space {space} um against {limit} um, "), lines
    assert figure(lines, case, layer) == f"worst margin {margin} um ({rule})"
    if margin.startswith("+"):
        assert code == 0, lines
        assert lines[-1] == passed(margin, case, layer, rule)
    else:
        assert code == 1, lines
        assert lines[-1] == failed((case, layer, rule, margin))


# A line exactly at the width, a run exactly at the length, or a space at the reach of
# 1.0 um past the limit leaves the rule untriggered, even beside a space under the limit.
AT_THRESHOLD = [
    ("m1e_width_0p300", "Metal1", "M1.e"),
    ("m1e_run_1p000", "Metal1", "M1.e"),
    ("m1e_reach_1p220", "Metal1", "M1.e"),
    ("m2e_width_0p390", "Metal2", "M2.e"),
    ("tm2_run_50p000", "TopMetal2", "TM2.bR"),
    ("tm2_width_5p000", "TopMetal2", "TM2.bR"),
]


@pytest.mark.parametrize("case, layer, rule", AT_THRESHOLD, ids=[row[0] for row in AT_THRESHOLD])
def test_not_triggered(tmp_path, case, layer, rule):
    code, lines = check_case(case, tmp_path)
    assert code == 0, lines
    assert figure(lines, case, layer, rule) == "not triggered"
    assert figure(lines, case, layer) == "not triggered"
    assert not [line for line in lines if "margin" in line], lines
    assert lines[-1] == NOTHING


# A 12 um line beside a neighbour 0.5 um away is inside M1.e and outside M1.f.
@pytest.mark.parametrize("case", ["m1f_run_10p000", "m1f_width_10p000"])
def test_f_rule_not_triggered(tmp_path, case):
    code, lines = check_case(case, tmp_path)
    assert code == 0, lines
    assert figure(lines, case, "Metal1", "M1.f") == "not triggered"
    assert figure(lines, case, "Metal1", "M1.e").startswith("margin +0.280 um, space 0.500 um against 0.220 um, ")
    assert figure(lines, case, "Metal1") == "worst margin +0.280 um (M1.e)"
    assert lines[-1] == passed("+0.280", case, "Metal1", "M1.e")


@pytest.mark.parametrize("case", ["m1f_run_10p005", "m1f_width_10p005"])
def test_f_rule_triggered(tmp_path, case):
    code, lines = check_case(case, tmp_path)
    assert code == 1, lines
    assert figure(lines, case, "Metal1", "M1.f").startswith("margin -0.100 um, space 0.500 um against 0.600 um, ")
    assert figure(lines, case, "Metal1", "M1.e").startswith("margin +0.280 um, ")
    assert figure(lines, case, "Metal1") == "worst margin -0.100 um (M1.f)"
    assert lines[-1] == failed((case, "Metal1", "M1.f", "-0.100"))


# NOTCHES
# Both arms of one U-shaped polygon are wide. The kit's deck, which checks the layer
# against its own wide part with sep, reports no pair inside one polygon (KLayout 0.30.8),
# so this check is the stricter of the two here.
@pytest.mark.parametrize("case, margin, status", [("m1e_notch_0p225", "+0.005", 0), ("m1e_notch_0p215", "-0.005", 1)])
def test_notch(tmp_path, case, margin, status):
    code, lines = check_case(case, tmp_path)
    assert code == status, lines
    assert figure(lines, case, "Metal1", "M1.e").startswith(f"margin {margin} um, ")


# HAND MEASURED
# The geometry and the arithmetic are given beside hand_measured in the layout generator.
def test_hand_measured(tmp_path):
    code, lines = check_case("hand_measured", tmp_path)
    assert code == 0, lines
    text = figure(lines, "hand_measured", "Metal1", "M1.e")
    found = re.fullmatch(r"margin ([-+]\d+\.\d{3}) um, space (\d+\.\d{3}) um against 0\.220 um, "
                         r"between \((.*)\) on the wide line and \((.*)\)", text)
    assert found, text
    assert float(found[1]) == pytest.approx(0.025, abs=0.005)
    assert float(found[2]) == pytest.approx(0.245, abs=0.005)
    assert found[3] == "1.845, 1.460; 1.845, 2.705"
    assert found[4] == "2.090, 1.460; 2.090, 2.705"
    assert figure(lines, "hand_measured", "Metal1", "M1.f") == "not triggered"


# WORST OF SEVERAL
@pytest.mark.parametrize("worse", ["left", "right"])
@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_of_two_pairs(tmp_path, worse, order):
    case = f"two_pairs_{worse}_{order}"
    code, lines = check_case(case, tmp_path)
    assert code == 0, lines
    x = "0.500" if worse == "left" else "5.500"
    assert figure(lines, case, "Metal1", "M1.e").startswith(
        f"margin +0.010 um, space 0.230 um against 0.220 um, between ({x}, 0.500; {x}, 2.500) ")
    assert lines[-1] == passed("+0.010", case, "Metal1", "M1.e")


@pytest.mark.parametrize("case, rule, margin", [("rules_e_worse", "M1.e", "+0.010"), ("rules_f_worse", "M1.f", "+0.050")])
def test_worst_of_two_rules(tmp_path, case, rule, margin):
    code, lines = check_case(case, tmp_path)
    assert code == 0, lines
    assert figure(lines, case, "Metal1") == f"worst margin {margin} um ({rule})"
    assert lines[-1] == passed(margin, case, "Metal1", rule)


@pytest.mark.parametrize("case, layer, rule", [("layers_metal2_worse", "Metal2", "M2.e"),
                                               ("layers_metal4_worse", "Metal4", "M4.e")])
def test_worst_of_two_layers(tmp_path, case, layer, rule):
    code, lines = check_case(case, tmp_path)
    assert code == 0, lines
    assert lines[-1] == passed("+0.010", case, layer, rule)


def test_two_layers_fail(tmp_path):
    code, lines = check_case("layers_both_fail", tmp_path)
    assert code == 1, lines
    assert lines[-1] == failed(("layers_both_fail", "Metal2", "M2.e", "-0.005"),
                               ("layers_both_fail", "Metal4", "M4.e", "-0.010"))


@pytest.mark.parametrize("case, first, second", [("cells_first_worse", "+0.010", "+0.020"),
                                                  ("cells_second_worse", "+0.020", "+0.010")])
def test_worst_of_two_cells(tmp_path, case, first, second):
    code, lines = check_case(case, tmp_path)
    assert code == 0, lines
    assert figure(lines, case, "Metal1") == f"worst margin {first} um (M1.e)"
    assert figure(lines, f"{case}_second", "Metal1") == f"worst margin {second} um (M1.e)"
    worse = case if first == "+0.010" else f"{case}_second"
    assert lines[-1] == passed("+0.010", worse, "Metal1", "M1.e")


@pytest.mark.parametrize("order", [("m1e_0p225", "hand_measured"), ("hand_measured", "m1e_0p225")],
                         ids=["worse_first", "worse_last"])
def test_worst_of_two_layouts(tmp_path, order):
    code, lines = check(*(layouts.write(case, tmp_path) for case in order))
    assert code == 0, lines
    assert lines[-1] == passed("+0.005", "m1e_0p225", "Metal1", "M1.e", 2)


@pytest.mark.parametrize("order", [("m1e_0p215", "m1e_0p225"), ("m1e_0p225", "m1e_0p215")],
                         ids=["failing_first", "failing_last"])
def test_one_of_two_layouts_fails(tmp_path, order):
    code, lines = check(*(layouts.write(case, tmp_path) for case in order))
    assert code == 1, lines
    assert lines[-1] == failed(("m1e_0p215", "Metal1", "M1.e", "-0.005"))


def test_no_metal(tmp_path):
    code, lines = check_case("other_layer_only", tmp_path)
    assert code == 0, lines
    assert lines[-1] == NOTHING


# BAD INPUT
def garbled(tmp_path, index):
    if index == 0:
        return layouts.write_empty(tmp_path)[2]
    return layouts.write_garbled(layouts.write("hand_measured", tmp_path), tmp_path)[index - 1]


@pytest.mark.parametrize("index", [0, 1, 2], ids=["zero_bytes", "random", "truncated"])
def test_garbled_layout(tmp_path, index):
    path = garbled(tmp_path, index)
    code, lines = check(path)
    assert code == 1, lines
    assert lines[0].startswith(f"{path}: cannot be read as GDS: ")
    assert lines[-1] == f"wide spacing: fail, {path} cannot be checked"


@pytest.mark.parametrize("index", [0, 1], ids=["no_cells", "empty_top"])
def test_empty_layout(tmp_path, index):
    path = layouts.write_empty(tmp_path)[index]
    code, lines = check(path)
    assert code == 1, lines
    assert lines == [f"{path}: empty layout", f"wide spacing: fail, {path} cannot be checked"]


def test_missing_file(tmp_path):
    path = tmp_path / "missing.gds"
    code, lines = check(path)
    assert code == 1, lines
    assert lines == [f"{path}: no such file", f"wide spacing: fail, {path} cannot be checked"]


def test_missing_file_beside_good_layout(tmp_path):
    path = tmp_path / "missing.gds"
    code, lines = check(layouts.write("m1e_0p225", tmp_path), path)
    assert code == 1, lines
    assert f"{path}: no such file" in lines
    assert lines[-1] == f"wide spacing: fail, {path} cannot be checked"


def test_no_arguments():
    code, lines = check()
    assert code == 1, lines
    assert lines[0].startswith("usage: ")
    assert lines[-1] == "wide spacing: fail, no layout given"


def test_exception_fails(tmp_path, monkeypatch):
    def broken(layout, top):
        raise RuntimeError("broken on purpose")

    monkeypatch.setattr(script, "check_top", broken)
    code, lines = check(layouts.write("m1e_0p225", tmp_path))
    assert code == 1
    assert lines[-1] == "wide spacing: fail, RuntimeError: broken on purpose"


# KLAYOUT BATCH MODE
# KLayout 0.30 ends a -zz -r run with the status that the script hands to sys.exit.
@pytest.mark.parametrize("case, status", [("m1e_0p225", 0), ("m1e_0p215", 1)])
def test_klayout_batch(tmp_path, case, status):
    code, lines, output = case_files.klayout_batch(SCRIPT, layouts.write(case, tmp_path))
    assert code == status, output
    if status == 0:
        assert lines[-1] == passed("+0.005", case, "Metal1", "M1.e")
    else:
        assert lines[-1] == failed((case, "Metal1", "M1.e", "-0.005"))
