import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "benches" / "pixel" / "tilebias_figures.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "benches" / "pixel"))
import tilebias_bench_data as data  # noqa: E402
import tilebias_loop as loop  # noqa: E402
from bench_data import BenchError  # noqa: E402


def run(path, corner="tt", temp="27"):
    environment = {"PATH": "/usr/bin:/bin"}
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    if temp is not None:
        environment["SIGNOFF_TEMP"] = temp
    result = subprocess.run([sys.executable, str(FIGURES), str(path)], capture_output=True, text=True,
                            timeout=60, env=environment)
    return result.returncode, dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)), result.stdout


# OPERATING POINT AND HAND CHECK
def test_figures_of_a_good_point(tmp_path):
    code, figures, out = run(data.operating_point(tmp_path / "tilebias.txt", data.point()))
    assert code == 0, out
    assert float(figures["level_v"]) == pytest.approx(1.2 * 13 / 27, abs=1e-6)
    assert float(figures["replica_error_mv"]) == pytest.approx(-0.25, abs=1e-6)
    assert float(figures["dim_step_hand_mv"]) == pytest.approx(data.thermal_voltage(27) * math.log(50) * 1e3, rel=1e-5)
    assert float(figures["dim_step_hand_error_pct"]) == pytest.approx(0, abs=1e-4)
    assert float(figures["supply_ua"]) == pytest.approx(0.698)


@pytest.mark.parametrize("offset, passes", [(0.99e-3, True), (1.01e-3, False), (-0.99e-3, True), (-1.01e-3, False)])
def test_level_tolerance(tmp_path, offset, passes):
    code, _, out = run(data.operating_point(tmp_path / "tilebias.txt", data.point(level_offset=offset)))
    assert (code == 0) == passes, out
    if not passes:
        assert "from 13/27 VDD" in out


# A factor of 2 in the log term is 50 % off; the tolerance is 25 %.
@pytest.mark.parametrize("factor, passes", [(1.249, True), (1.251, False), (0.751, True), (0.749, False), (2.0, False), (0.5, False)])
def test_log_step_tolerance(tmp_path, factor, passes):
    code, _, out = run(data.operating_point(tmp_path / "tilebias.txt", data.point(step_factor=factor)))
    assert (code == 0) == passes, out


def test_hand_figures_follow_temperature(tmp_path):
    path = data.operating_point(tmp_path / "tilebias.txt", data.point(vdd=1.08, temp=85))
    code, figures, out = run(path, corner="tt", temp="85")
    assert code == 0, out
    code, figures, out = run(path, corner="tt", temp="-40")
    assert code == 1 and "U_T ln" in out


def test_check_only_at_tt(tmp_path):
    path = data.operating_point(tmp_path / "tilebias.txt", data.point(level_offset=0.01))
    code, figures, out = run(path, corner="ss")
    assert code == 0, out
    assert float(figures["level_hand_error_mv"]) == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("missing", "can't read"),
    ("garbled", "not a number"),
    ("two_lines", "not the one of an operating point"),
    ("no_temp", "SIGNOFF_TEMP is not set"),
    ("bad_temp", "not a number"),
    ("no_corner", "SIGNOFF_CORNER is not set"),
    ("short", "fields"),
])
def test_bad_input_fails(tmp_path, case, message):
    path = tmp_path / "tilebias.txt"
    corner, temp = "tt", "27"
    if case != "missing":
        data.operating_point(path, data.point(), lines=2 if case == "two_lines" else 1,
                             garble={"garbled": ("e-01", "x-01"), "short": (" 1.2000000000e+00 ", " ")}.get(case))
    if case == "no_temp":
        temp = None
    if case == "bad_temp":
        temp = "warm"
    if case == "no_corner":
        corner = None
    code, _, out = run(path, corner=corner, temp=temp)
    assert code == 1 and message in out, out


# LOOP GAIN
@pytest.mark.parametrize("gain, poles", [(100.0, (1e3, 1e5)), (200.0, (1e2, 2e4)), (1000.0, (10.0, 1e5))])
def test_margin_of_two_poles(gain, poles):
    points = data.loop_gain(gain, poles)
    gain_db, crossing, phase_margin = loop.margin(points)
    expected_crossing, expected_margin = data.two_pole_margin(gain, poles)
    assert gain_db == pytest.approx(20 * math.log10(abs(points[0][1])), abs=1e-9)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert phase_margin == pytest.approx(expected_margin, abs=0.5)


def test_margin_through_the_file(tmp_path):
    points = loop.read_loop(data.loop_file(tmp_path / "loop.txt", data.loop_gain(100.0, (1e3, 1e5)), net_scale=0.5))
    _, crossing, phase_margin = loop.margin(points)
    expected_crossing, expected_margin = data.two_pole_margin(100.0, (1e3, 1e5))
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert phase_margin == pytest.approx(expected_margin, abs=0.5)


# a third pole past the crossover takes its phase, which a margin read without it would miss
def test_margin_counts_a_third_pole():
    points = data.loop_gain(100.0, (1e3, 1e5))
    third = [(f, value / (1 + 1j * f / 2e5)) for f, value in points]
    _, _, without = loop.margin(points)
    _, _, with_third = loop.margin(third)
    assert without - with_third > 10


@pytest.mark.parametrize("points, message", [
    (data.loop_gain(100.0, (1e3, 1e5), sign=-1.0), "not negative feedback"),
    (data.loop_gain(0.9, (1e3, 1e5)), "not above 1"),
    (data.loop_gain(100.0, (1e3, 1e5), stop=1e3), "does not fall through 1"),
    (list(reversed(data.loop_gain(100.0, (1e3, 1e5)))), "do not rise"),
])
def test_margin_refuses(points, message):
    with pytest.raises(BenchError, match=message):
        loop.margin(points)


@pytest.mark.parametrize("garble, message", [("nan", "not two complex points"), ("x", "not a number"),
                                             ("drop", "not two complex points"), ("empty", "points")])
def test_loop_file_refused(tmp_path, garble, message):
    path = data.loop_file(tmp_path / "loop.txt", data.loop_gain(100.0, (1e3, 1e5)))
    lines = path.read_text().splitlines()
    if garble == "nan":
        lines[3] = lines[3].replace(lines[3].split()[1], "nan", 1)
    elif garble == "x":
        lines[3] = lines[3].replace("e", "x", 1)
    elif garble == "drop":
        lines[3] = " ".join(lines[3].split()[:5])
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match=message):
        loop.read_loop(path)


def test_loop_file_missing(tmp_path):
    with pytest.raises(BenchError, match="can't read"):
        loop.read_loop(tmp_path / "loop.txt")


# WIRING AND THE OPENED CELL
def test_wiring_sums_every_vb_capacitor(tmp_path):
    path = data.tile_capacitors(tmp_path / "tile.spice", value="0.1p")
    assert loop.wiring_capacitance(path) == pytest.approx(4e-13 + 2e-15)


@pytest.mark.parametrize("case, message", [
    ("lost_line", "no capacitor on vb_3"),
    ("garbled", "not a SPICE number"),
    ("short", "can't read the capacitor"),
])
def test_wiring_refused(tmp_path, case, message):
    nets = ("vb_0", "vb_1", "vb_2") if case == "lost_line" else ("vb_0", "vb_1", "vb_2", "vb_3")
    value = "1x-13" if case == "garbled" else "1e-13"
    extra = "Cw12 vb_1 vss" if case == "short" else ""
    path = data.tile_capacitors(tmp_path / "tile.spice", nets=nets, value=value, extra=extra)
    with pytest.raises(BenchError, match=message):
        loop.wiring_capacitance(path)


def test_wiring_file_missing(tmp_path):
    with pytest.raises(BenchError, match="can't read"):
        loop.wiring_capacitance(tmp_path / "tile.spice")


def test_open_cell_at_the_gate(tmp_path):
    text, moved = loop.open_cell(data.cell(tmp_path / "cells.spice"), "vb")
    assert moved == 2
    assert text.splitlines()[0] == ".subckt tilebias_loop vb iref vdd vss loop_gate"
    assert "X1 vdd loop_gate replica vss sg13_lv_nmos w=10u l=1u" in text
    assert "X2 replica loop_gate vdd vss sg13_lv_nmos w=10u l=1u" in text
    assert "X4 vb xb_turn xb_sink_mid vss sg13_lv_nmos w=8u l=2u" in text
    assert text.splitlines()[-1] == ".ends tilebias_loop"


def test_open_cell_at_the_input(tmp_path):
    text, moved = loop.open_cell(data.cell(tmp_path / "cells.spice"), "replica")
    assert moved == 1
    assert text.splitlines()[0] == ".subckt tilebias_loop vb iref vdd vss loop_gate replica"
    assert "X3 xb_minus_load loop_gate xb_minus_mid vss sg13_lv_nmos w=8u l=1u" in text


@pytest.mark.parametrize("text, message", [
    (data.CELL.replace("tilebias vb", "other vb"), "0 subcircuits tilebias"),
    (data.CELL.replace(".ends tilebias\n", ""), "no .ends"),
    (data.CELL.replace("vb iref vdd vss", "iref vb vdd vss"), "not vb iref vdd vss"),
    (data.CELL.replace(" vb replica", " vx replica").replace("replica vb vdd", "replica vx vdd"), "gate on vb"),
])
def test_open_cell_refused(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        loop.open_cell(data.cell(tmp_path / "cells.spice", text), "vb")


def test_loop_wiring_is_the_extracted_tiles():
    """The vb wiring that signoff/tile.toml gives the loop bench against the extracted tile that make test builds."""
    command = re.search(r'^command = "python3 benches/pixel/tilebias_loop.py (\S+)"$',
                        (ROOT / "signoff" / "tile.toml").read_text(), re.M)
    assert command, "signoff/tile.toml has no tilebias_loop command with its wiring"
    extracted = loop.wiring_capacitance(ROOT / "build" / "extracted" / "tile_4x4.spice")
    assert loop.spice_number(command.group(1)) == pytest.approx(extracted, abs=0.1e-15)


@pytest.mark.parametrize("wiring", ["0f", "-5f", "lots"])
def test_loop_refuses_a_wiring_that_is_no_capacitance(monkeypatch, tmp_path, wiring):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, str(tmp_path))
    with pytest.raises(BenchError):
        loop.figures(["tilebias_loop.py", wiring])
