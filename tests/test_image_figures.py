import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "benches" / "pixel" / "image_figures.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import image_bench_data as data  # noqa: E402
import pixel_bench_data as pixel_data  # noqa: E402

JUDGED = ("edge_mv_100p", "edge_mv_100n", "spread_ratio_100p", "spread_ratio_100n", "segment_ratio", "deselect_mv")


# The script is run without site (-S), which it does not need and which takes most of the start.
def run(*arguments, environment=None):
    result = subprocess.run([sys.executable, "-S", str(FIGURES), *map(str, arguments)], capture_output=True,
                            text=True, timeout=60, env=environment or {"PATH": "/usr/bin:/bin"})
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, figures, result.stdout


def image(tmp_path, **case):
    return run(data.image(tmp_path / "image.txt", **case))


def failed(result, message):
    code, figures, out = result
    return code == 1 and out.splitlines()[-1].startswith("error: ") and message in out


# Hand-worked in the generator.
def test_figures(tmp_path):
    code, figures, out = image(tmp_path)
    assert code == 0, out
    expected = {
        "edge_mv_100p": 60.0, "edge_bright_v_100p": 0.96, "edge_dark_v_100p": 0.9,
        "edge_mv_100n": 36.0, "edge_bright_v_100n": 0.936, "edge_dark_v_100n": 0.9,
        "spread_ratio_100p": 0.5, "spread_ne_100p": 0.25,
        "spread_ratio_100n": 0.3, "spread_ne_100n": 0.2,
        "spread_e_step": 0.4, "spread_ne_step": 0.3,
        "segment_ratio": 2.5,
        "deselect_dark_mv": 0.0008, "deselect_bright_mv": 0.0012, "deselect_mv": 0.0012,
        "pixel_supply_na_100p": 150.0, "pixel_supply_na_100n": 250.0,
        "flat_offset_mv_100p": -4.0, "flat_offset_mv_100n": -4.0,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name
    assert "edge row 0 of edge_100p" in out and "segmentation least in row 0" in out
    assert "deselected pixels of row_dark put 0.4 pA into column 0" in out


def test_signoff_dir_read(tmp_path):
    data.image(tmp_path / "image.txt")
    code, figures, out = run(environment={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert code == 0 and figures["segment_ratio"] == pytest.approx(2.5, rel=1e-5), out


# EDGE
# f of 0.6 and 0.55 give 2 x 0.4 x 60 = 48 mV and 2 x 0.45 x 60 = 54 mV against 60 mV.
@pytest.mark.parametrize("fractions, row", [([0.6, 0.5, 0.5, 0.55], 0), ([0.55, 0.5, 0.5, 0.6], 3)])
def test_edge_least_row(tmp_path, fractions, row):
    code, figures, out = image(tmp_path, fractions={"edge_100p": fractions})
    assert code == 0, out
    assert figures["edge_mv_100p"] == pytest.approx(48.0, rel=1e-5)
    assert figures["edge_bright_v_100p"] == pytest.approx(0.948, rel=1e-6)
    assert figures["edge_dark_v_100p"] == pytest.approx(0.9, rel=1e-6)
    assert f"edge row {row} of edge_100p" in out
    assert figures["edge_mv_100n"] == pytest.approx(36.0, rel=1e-5)


# One node of flat_100p 16 mV lower moves the mean of the 16 offsets by 1 mV, and one 32 mV
# higher by 2 mV.
@pytest.mark.parametrize("shift, offset", [(-0.016, -5.0), (0.032, -2.0)])
def test_flat_offset_mean(tmp_path, shift, offset):
    code, figures, out = image(tmp_path, shifts={"flat_100p": {(3, 3): shift}})
    assert code == 0, out
    assert figures["flat_offset_mv_100p"] == pytest.approx(offset, rel=1e-5)
    assert figures["flat_offset_mv_100n"] == pytest.approx(-4.0, rel=1e-5)


# SPREAD
@pytest.mark.parametrize("still, reference", [("lone_100p", "flat_100p"), ("lone_100n", "flat_100n"),
                                              ("lone_step_100p", "flat_100p")])
def test_lone_network_still_fails(tmp_path, still, reference):
    result = image(tmp_path, drops={still: 0.0})
    assert failed(result, f"the network at the lit pixel of {still} does not move with its photoreceptor"), result[2]
    assert "spread_e_step" not in result[1] and "segment_ratio" not in result[1]


# The lit photoreceptor falls 60 mV, so its node must fall at least 0.6 mV, the same way.
@pytest.mark.parametrize("drop, status", [(0.61e-3, 0), (0.59e-3, 1), (-0.01, 1)])
def test_lone_network_least_move(tmp_path, drop, status):
    code, figures, out = image(tmp_path, drops={"lone_100p": drop})
    assert code == status, out
    if status:
        assert "does not move with its photoreceptor" in out
    else:
        assert figures["spread_ratio_100p"] == pytest.approx(0.5, abs=1e-3)
        assert figures["spread_ne_100p"] == pytest.approx(0.25, abs=1e-3)


# The two held points of a lit-row image may differ by 0.1 mV in a column; ngspice leaves a few uV.
@pytest.mark.parametrize("shift, status", [(0.09e-3, 0), (0.11e-3, 1), (-0.11e-3, 1)])
def test_held_points_agree(tmp_path, shift, status):
    code, figures, out = image(tmp_path, held_shift=shift)
    assert code == status, out
    if status:
        assert "between its two held points" in out


# SEGMENTATION
# f of 0.36 and 0.44 on the 1000:1 edge over 0.2 give 1.8 and 2.2 against 2.5.
@pytest.mark.parametrize("fractions, row", [([0.36, 0.5, 0.5, 0.44], 0), ([0.44, 0.5, 0.5, 0.36], 3)])
def test_segmentation_least_row(tmp_path, fractions, row):
    code, figures, out = image(tmp_path, fractions={"edge1000_100p": fractions})
    assert code == 0, out
    assert figures["segment_ratio"] == pytest.approx(1.8, rel=1e-5)
    assert f"segmentation least in row {row}" in out


# A 1.1:1 edge that the network follows by 0.1 % of its photoreceptor step still counts; one
# that it does not follow, or follows the wrong way, fails.
@pytest.mark.parametrize("fraction, status", [(0.001, 0), (0.0, 1), (-0.001, 1)])
def test_small_edge_step(tmp_path, fraction, status):
    code, figures, out = image(tmp_path, fractions={"edge_step_100p": [0.2, 0.2, fraction, 0.2]})
    assert code == status, out
    if status:
        assert "the network does not step across the 1.1:1 edge in row 2" in out
        assert "segment_ratio" not in figures
    else:
        assert figures["segment_ratio"] == pytest.approx(2.5, rel=1e-5)


# The 1.1:1 edge's bright photoreceptor of row 0 raised to the dark one's level, 0.7 V.
def test_photoreceptors_flat_fails(tmp_path):
    step = 0.06 * math.log10(1.1)
    result = image(tmp_path, photo_shifts={"edge_step_100p": {(0, data.images.EDGE_COLUMN): step}})
    assert failed(result, "the photoreceptors of edge_step_100p do not fall across the edge in row 0"), result[2]
    assert "segment_ratio" not in result[1]


# DESELECTED ROWS
# Net currents of 400 fA on 1 MOhm and 200 fA on 5 MOhm: 0.4 uV and 1 uV, so the larger current
# does not give the larger part.
@pytest.mark.parametrize("leak, resistance, column", [([4e-13, 2e-13, 2e-13, 2e-13], [1e6, 2e6, 2e6, 5e6], 3),
                                                      ([2e-13, 2e-13, 2e-13, 4e-13], [5e6, 2e6, 2e6, 1e6], 0)])
def test_deselect_largest_column(tmp_path, leak, resistance, column):
    code, figures, out = image(tmp_path, dark={"leak": leak, "resistance": resistance})
    assert code == 0, out
    assert figures["deselect_dark_mv"] == pytest.approx(0.001, rel=1e-6)
    assert figures["deselect_mv"] == pytest.approx(0.0012, rel=1e-6)
    assert f"deselected pixels of row_dark put 0.2 pA into column {column}" in out


# The part is the net current's, of either sign: -700 fA on 2 MOhm in one column outweighs
# +600 fA in another.
@pytest.mark.parametrize("leak, column", [([6e-13, 6e-13, 6e-13, -7e-13], 3), ([-7e-13, 6e-13, 6e-13, 6e-13], 0)])
def test_deselect_net_current_either_sign(tmp_path, leak, column):
    code, figures, out = image(tmp_path, bright={"leak": leak})
    assert code == 0, out
    assert figures["deselect_bright_mv"] == pytest.approx(0.0014, rel=1e-6)
    assert figures["deselect_mv"] == pytest.approx(0.0014, rel=1e-6)
    assert f"deselected pixels of row_bright put -0.7 pA into column {column}" in out


# 800 fA x 2 MOhm = 1.6 uV in the dark image against 1.2 uV in the bright one, and the default
# 0.8 uV against 1.2 uV.
@pytest.mark.parametrize("leak, dark, larger", [(8e-13, 0.0016, 0.0016), (4e-13, 0.0008, 0.0012)])
def test_deselect_larger_image(tmp_path, leak, dark, larger):
    code, figures, out = image(tmp_path, dark={"leak": leak})
    assert code == 0, out
    assert figures["deselect_dark_mv"] == pytest.approx(dark, rel=1e-6)
    assert figures["deselect_mv"] == pytest.approx(larger, rel=1e-6)


# A held column may sit 1 uV from its lit-row image's voltage, either way.
@pytest.mark.parametrize("image_name, shift, status", [("row_dark", 0.99e-6, 0), ("row_dark", 1.01e-6, 1),
                                                       ("row_bright", -0.99e-6, 0), ("row_bright", -1.01e-6, 1)])
def test_held_column_voltage(tmp_path, image_name, shift, status):
    shifts = [0.0, 0.0, shift, 0.0]
    case = {"dark": {"held_shifts": shifts}} if image_name == "row_dark" else {"bright": {"held_shifts": shifts}}
    code, figures, out = image(tmp_path, **case)
    assert code == status, out
    if status:
        assert f"column 2 of the held run of {image_name} sits" in out and "deselect_mv" not in figures
    else:
        assert figures["deselect_mv"] == pytest.approx(0.0012, rel=1e-6)


# Every row's sel must stay within 1 mV of ground in the held runs.
@pytest.mark.parametrize("sel, status", [(0.99e-3, 0), (1.01e-3, 1), (-1.01e-3, 1), (1.2, 1)])
def test_held_rows_deselected(tmp_path, sel, status):
    code, figures, out = image(tmp_path, bright={"sels": [0.0, 0.0, 0.0, sel]})
    assert code == status, out
    if status:
        assert "row 3 of the held run of row_bright has sel at" in out and "deselect_mv" not in figures
    else:
        assert figures["deselect_mv"] == pytest.approx(0.0012, rel=1e-6)


# The first of the two points of row_dark gives every load 1 nA, 50 MOhm, and must not be read.
def test_first_held_point_left_out(tmp_path):
    path = data.image(tmp_path / "image.txt")
    lines = path.read_text().splitlines()
    assert sum(" 1.000000000e-09" in line for line in lines) == 2
    code, figures, out = run(path)
    assert code == 0 and figures["deselect_dark_mv"] == pytest.approx(0.0008, rel=1e-6), out


# A column needs 1 pA to give its load resistance; 1.01 pA on 2 MOhm still gives 0.8 uV.
@pytest.mark.parametrize("current, status", [(1.01e-12, 0), (0.99e-12, 1), (-0.99e-12, 1)])
def test_column_current(tmp_path, current, status):
    code, figures, out = image(tmp_path, dark={"current": [25e-9, current, 25e-9, 25e-9]})
    assert code == status, out
    if status:
        assert "column 1 of row_dark carries" in out and "too little" in out and "deselect_mv" not in figures
    else:
        assert figures["deselect_dark_mv"] == pytest.approx(0.0008, rel=1e-4)


# A column at VREF, or below it with the load current leaving the column, gives no resistance.
@pytest.mark.parametrize("voltage, status", [(0.9, 1), (0.85, 1), (0.901, 0)])
def test_load_resistance(tmp_path, voltage, status):
    code, figures, out = image(tmp_path, dark={"columns": [0.95, 0.95, voltage, 0.95]})
    assert code == status, out
    if status:
        assert "column 2 of row_dark gives a load resistance of" in out
    else:
        assert figures["deselect_dark_mv"] == pytest.approx(0.0008, rel=1e-5)


# BAD INPUTS
def edit_sweep(lines, index, offset):
    fields = lines[index].split()
    fields[0::2] = [f"{float(field) + offset:.9e}" for field in fields[0::2]]
    lines[index] = " ".join(fields)


def swap(lines, first, second):
    lines[first], lines[second] = lines[second], lines[first]


@pytest.mark.parametrize("bad, message", [
    ("missing", "can't read"),
    ("empty", "is empty"),
    ("truncated", "fields, not 84"),
    ("last_point_missing", "not 0 to 33"),
    ("point_missing", "not 0 to 33"),
    ("second_held_point_missing", "not 0 to 33"),
    ("out_of_order", "not 0 to 33"),
    ("point_off_grid", "not 0 to 33"),
    ("garbled", "not a number"),
    ("nan", "nan or inf"),
    ("inf", "nan or inf"),
    ("sweep_apart", "different sweep points"),
])
def test_bad_input(tmp_path, bad, message):
    path = tmp_path / "image.txt"
    if bad != "missing":
        data.image(path)
        text = path.read_text()
        lines = text.splitlines()
        if bad == "empty":
            lines = []
        elif bad == "truncated":
            lines = text[:len(text) // 2 + 50].splitlines()
        elif bad == "last_point_missing":
            del lines[-1]
        elif bad == "point_missing":
            del lines[10]
        elif bad == "second_held_point_missing":
            del lines[-3]
        elif bad == "out_of_order":
            swap(lines, 4, 5)
        elif bad == "point_off_grid":
            edit_sweep(lines, 5, 2e-6)
        else:
            assert pixel_data.spoil(lines, bad, field=9)
        path.write_text("\n".join(lines) + ("\n" if lines else ""))
    code, figures, out = run(path)
    assert failed((code, figures, out), message), out
    assert not [name for name in figures if name in JUDGED]


HELD_FIELDS = 2 * len(data.images.held_vectors())


@pytest.mark.parametrize("bad, message", [
    ("missing", "image_held.txt: No such file"),
    ("empty", "image_held.txt is empty"),
    ("truncated", f"fields, not {HELD_FIELDS}"),
    ("run_missing", "not [34, 35]"),
    ("extra_run", "not [34, 35]"),
    ("out_of_order", "not [34, 35]"),
    ("point_off_grid", "not [34, 35]"),
    ("main_sweep", "not [34, 35]"),
    ("garbled", "not a number"),
    ("nan", "nan or inf"),
    ("inf", "nan or inf"),
    ("sweep_apart", "different sweep points"),
])
def test_bad_held_input(tmp_path, bad, message):
    path = data.image(tmp_path / "image.txt")
    held = tmp_path / "image_held.txt"
    text = held.read_text()
    lines = text.splitlines()
    fields = lines[1].split()
    if bad == "missing":
        held.unlink()
    else:
        if bad == "empty":
            lines = []
        elif bad == "truncated":
            lines = text[:len(text) // 2 + 50].splitlines()
        elif bad == "run_missing":
            del lines[1]
        elif bad == "extra_run":
            lines.append(lines[1])
        elif bad == "out_of_order":
            swap(lines, 0, 1)
        elif bad == "point_off_grid":
            edit_sweep(lines, 1, 2e-6)
        elif bad == "main_sweep":
            edit_sweep(lines, 0, -34)
            edit_sweep(lines, 1, -34)
        elif bad == "garbled":
            lines[1] = lines[1].replace("e", "x", 1)
        elif bad in ("nan", "inf"):
            fields[5] = bad
            lines[1] = " ".join(fields)
        elif bad == "sweep_apart":
            fields[2] = f"{float(fields[2]) + 1e-3:.12e}"
            lines[1] = " ".join(fields)
        held.write_text("\n".join(lines) + ("\n" if lines else ""))
    code, figures, out = run(path)
    assert failed((code, figures, out), message), out
    assert not [name for name in figures if name in JUDGED]


def test_held_point_near_grid_passes(tmp_path):
    path = data.image(tmp_path / "image.txt")
    held = tmp_path / "image_held.txt"
    lines = held.read_text().splitlines()
    edit_sweep(lines, 1, 5e-7)
    held.write_text("\n".join(lines) + "\n")
    code, figures, out = run(path)
    assert code == 0 and figures["deselect_mv"] == pytest.approx(0.0012, rel=1e-6), out


def test_point_near_grid_passes(tmp_path):
    path = data.image(tmp_path / "image.txt")
    lines = path.read_text().splitlines()
    edit_sweep(lines, 5, 5e-7)
    path.write_text("\n".join(lines) + "\n")
    code, figures, out = run(path)
    assert code == 0 and figures["segment_ratio"] == pytest.approx(2.5, rel=1e-5), out
