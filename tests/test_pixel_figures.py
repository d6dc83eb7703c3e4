import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PHOTO = ROOT / "benches" / "pixel" / "photo_figures.py"
HRES = ROOT / "benches" / "pixel" / "hres_figures.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import pixel_bench_data as data  # noqa: E402


def run(script, *arguments, environment=None):
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)], capture_output=True,
                            text=True, timeout=60, env=environment or {"PATH": "/usr/bin:/bin"})
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, figures, result.stdout


def hres(tmp_path, **case):
    return run(HRES, data.hres(tmp_path / "hres.txt", **case), data.TEMP)


# PHOTO
def test_photo_straight_line(tmp_path):
    code, figures, out = run(PHOTO, data.photo(tmp_path / "photo.txt"))
    assert code == 0, out
    assert float(figures["slope_mv_dec"]) == pytest.approx(60.0, abs=1e-4)
    assert float(figures["log_error_pct"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["swing_mv"]) == pytest.approx(240.0, abs=1e-4)


# Hand-worked in the generator: 62.5 bend / slope percent at both ends.
@pytest.mark.parametrize("bend, error", [(0.0096, 10.0), (0.00961, 10.0104), (0.001, 1.0417)])
def test_photo_bend(tmp_path, bend, error):
    code, figures, out = run(PHOTO, data.photo(tmp_path / "photo.txt", bend=bend))
    assert code == 0, out
    assert float(figures["log_error_pct"]) == pytest.approx(error, abs=1e-3)
    assert float(figures["slope_mv_dec"]) == pytest.approx(60.0, abs=1e-4)


# Two bumps of unequal height in both orders. At 0.5 the residual is 0.01 (1 - 1/17 - 2.25/25.5)
# plus 0.005 (2.25/25.5 - 1/17), 8.676 mV, against 4.559 mV at 3.5: 3.615 % of 240 mV.
@pytest.mark.parametrize("bumps", [{0.5: 0.01, 3.5: 0.005}, {0.5: 0.005, 3.5: 0.01}])
def test_photo_largest_residual(tmp_path, bumps):
    code, figures, out = run(PHOTO, data.photo(tmp_path / "photo.txt", bumps=bumps))
    assert code == 0, out
    assert float(figures["log_error_pct"]) == pytest.approx(3.615, abs=1e-3)


def test_photo_four_a_decade_pass(tmp_path):
    assert run(PHOTO, data.photo(tmp_path / "photo.txt", per_decade=4))[0] == 0


def test_photo_under_four_a_decade_fails(tmp_path):
    code, figures, out = run(PHOTO, data.photo(tmp_path / "photo.txt", per_decade=3.75))
    assert code == 1 and "fewer than 4 a decade" in out
    assert "log_error_pct" not in figures


def test_photo_rising_output_fails(tmp_path):
    code, figures, out = run(PHOTO, data.photo(tmp_path / "photo.txt", rising=True))
    assert code == 1 and "does not fall with light" in out
    assert "slope_mv_dec" not in figures


# A sweep that runs past 1 uA, bent beyond it, is judged on 100 pA to 1 uA only: the figures of
# the straight line.
def test_photo_points_past_range_left_out(tmp_path):
    code, figures, out = run(PHOTO, data.photo(tmp_path / "photo.txt", last=5.0, bumps={4.5: 0.05, 5.0: 0.1}))
    assert code == 0, out
    assert float(figures["slope_mv_dec"]) == pytest.approx(60.0, abs=1e-4)
    assert float(figures["log_error_pct"]) == pytest.approx(0.0, abs=1e-6)


def test_photo_range_short_fails(tmp_path):
    code, _, out = run(PHOTO, data.photo(tmp_path / "photo.txt", per_decade=8, last=3.5))
    assert code == 1 and "no point at 4" in out


# HRES
def test_hres_figures(tmp_path):
    code, figures, out = hres(tmp_path)
    assert code == 0, out
    assert float(figures["sat_ratio"]) == pytest.approx(data.ratio(0.04), abs=1e-5)
    assert float(figures["isat_na"]) == pytest.approx(1.2, abs=1e-4)
    assert float(figures["gate_margin_mv"]) == pytest.approx(250.0, abs=1e-3)
    assert "Q_d currents" in out


# The higher gate sets the margin, in both orders; a gate 0.1 mV above VDD - 0.15 V fails and
# is named, and one 0.1 mV below passes.
@pytest.mark.parametrize("gates", [(0.80, 0.95), (0.95, 0.80)])
def test_hres_gate_higher(tmp_path, gates):
    code, figures, out = hres(tmp_path, gates=gates)
    assert code == 0, out
    assert float(figures["gate_margin_mv"]) == pytest.approx(100.0, abs=1e-3)


@pytest.mark.parametrize("gates, name", [((1.0501, 0.80), "gate1_dim"), ((0.80, 1.0501), "gate2_dim")])
def test_hres_gate_past_limit_fails(tmp_path, gates, name):
    code, figures, out = hres(tmp_path, gates=gates)
    assert code == 1 and f"{name} reaches 1.0501 V" in out and "R6" in out
    assert "sat_ratio" not in figures


def test_hres_gate_just_inside_passes(tmp_path):
    code, figures, out = hres(tmp_path, gates=(1.0499, 1.0499))
    assert code == 0, out
    assert float(figures["gate_margin_mv"]) == pytest.approx(0.1, abs=1e-3)


# The worst of four ratios, each case the worst once; and two unequal ones in both orders.
@pytest.mark.parametrize("worst", ["dim_pos", "dim_neg", "bright_pos", "bright_neg"])
def test_hres_worst_ratio(tmp_path, worst):
    code, figures, out = hres(tmp_path, ratios={worst: 0.12})
    assert code == 0, out
    assert float(figures["sat_ratio"]) == pytest.approx(data.ratio(0.12), abs=1e-5)
    assert f"worst ratio at {worst}" in out


@pytest.mark.parametrize("ratios, worst, value", [
    ({"dim_pos": 0.10, "bright_neg": 0.13}, "bright_neg", 0.13),
    ({"dim_pos": 0.13, "bright_neg": 0.10}, "dim_pos", 0.13),
])
def test_hres_unequal_both_orders(tmp_path, ratios, worst, value):
    code, figures, out = hres(tmp_path, ratios=ratios)
    assert code == 0, out
    assert float(figures["sat_ratio"]) == pytest.approx(data.ratio(value), abs=1e-5)
    assert f"worst ratio at {worst}" in out


@pytest.mark.parametrize("name", ["qd1_dim", "qd2_dim", "qd1_bright", "qd2_bright"])
@pytest.mark.parametrize("change, status", [(0.049, 0), (0.051, 1), (-0.049, 0), (-0.051, 1)])
def test_hres_qd_shift(tmp_path, name, change, status):
    code, figures, out = hres(tmp_path, qd_shift=(name, change))
    assert code == status, out
    assert float(figures["qd_shift_pct"]) == pytest.approx(abs(change) * 100, abs=1e-3)
    if status:
        assert f"Q_d current of cell {name[2:]}" in out and "sat_ratio" not in figures


# A follower error moves the pass devices' drive by exp(shift / U_T) with Q_d unchanged.
@pytest.mark.parametrize("name", ["error1_dim", "error2_bright"])
@pytest.mark.parametrize("drive, status", [(1.049, 0), (1.051, 1), (0.951, 0), (0.949, 1)])
def test_hres_drive_shift(tmp_path, name, drive, status):
    code, figures, out = hres(tmp_path, error_shift=(name, data.UT * math.log(drive)))
    assert code == status, out
    assert float(figures["drive_shift_pct"]) == pytest.approx(abs(drive - 1) * 100, abs=1e-3)
    assert float(figures["qd_shift_pct"]) == pytest.approx(0.0, abs=1e-6)
    if status:
        assert "pass device drive" in out and "sat_ratio" not in figures


def test_hres_wrong_sign_fails(tmp_path):
    path = data.hres(tmp_path / "hres.txt")
    lines = Path(path).read_text().splitlines()
    # V1 - V2 = +500 mV is the last line; its i_dim is the second field
    fields = lines[-1].split()
    fields[1] = f"{-float(fields[1]):.9e}"
    lines[-1] = " ".join(fields)
    Path(path).write_text("\n".join(lines) + "\n")
    code, figures, out = run(HRES, path, data.TEMP)
    assert code == 1 and "does not follow the sign" in out and "sat_ratio" not in figures


# BAD INPUTS
@pytest.mark.parametrize("script, writer", [(PHOTO, data.photo), (HRES, data.hres)])
@pytest.mark.parametrize("bad, message", [
    ("missing", "can't read"),
    ("empty", "is empty"),
    ("garbled", "not a number"),
    ("short_line", "fields, not"),
    ("nan", "nan or inf"),
    ("sweep_apart", "different sweep points"),
])
def test_bad_input(tmp_path, script, writer, bad, message):
    path = tmp_path / "data.txt"
    if bad != "missing":
        writer(path)
        lines = path.read_text().splitlines()
        if bad == "empty":
            lines = []
        elif bad == "short_line":
            lines[3] = " ".join(lines[3].split()[:-1])
        else:
            assert data.spoil(lines, bad)
        path.write_text("\n".join(lines) + ("\n" if lines else ""))
    code, figures, out = run(script, path, data.TEMP)
    assert code == 1 and out.startswith("error: ") and message in out, out
    assert not [name for name in figures if name in ("sat_ratio", "log_error_pct", "slope_mv_dec", "isat_na")]


def test_no_file_and_no_signoff_dir_fails():
    code, _, out = run(PHOTO)
    assert code == 1 and "SIGNOFF_DIR is not set" in out


def test_signoff_dir_read(tmp_path):
    data.photo(tmp_path / "photo.txt")
    code, figures, out = run(PHOTO, environment={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert code == 0 and "log_error_pct" in figures, out


@pytest.mark.parametrize("temp, message", [(None, "neither as an argument nor in SIGNOFF_TEMP"),
                                           ("hot", "is not a number")])
def test_hres_temperature(tmp_path, temp, message):
    path = data.hres(tmp_path / "hres.txt")
    arguments = [path] if temp is None else [path, temp]
    code, _, out = run(HRES, *arguments)
    assert code == 1 and message in out, out
