import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "benches" / "pixel" / "rowdrv_figures.py"
HAND = ROOT / "benches" / "pixel" / "rowdrv_hand.py"
DECK = ROOT / "benches" / "pixel" / "rowdrv.sp"
EXTRACTED = ROOT / "build" / "extracted" / "tile_4x4.spice"
BENCH_TT = ROOT / "tests" / "cases" / "rowdrv_bench_tt.txt"
sys.path.insert(0, str(HAND.parent))
import rowdrv_hand as hand  # noqa: E402

EDGES = {"sel_rise_ns": 8.4, "sel_fall_ns": 8.6, "selb_rise_ns": 9.0, "selb_fall_ns": 4.8}


def run(script, *arguments):
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)], capture_output=True,
                            text=True, timeout=60)
    return result.returncode, dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)), result.stdout


def log(path, edges, extra=""):
    path.write_text("Circuit: rowdrv\n" + "".join(f"{name} = {value}\n" for name, value in edges.items()) + extra)
    return path


# BENCH FIGURES
@pytest.mark.parametrize("slowest", ["sel_rise_ns", "selb_fall_ns"])
def test_slowest_edge(tmp_path, slowest):
    edges = dict(EDGES, **{slowest: 12.5})
    code, figures, out = run(FIGURES, log(tmp_path / "run.log", edges))
    assert code == 0, out
    assert float(figures["edge_ns"]) == 12.5
    assert f"slowest edge: {slowest}" in out


def test_last_print_counts(tmp_path):
    code, figures, out = run(FIGURES, log(tmp_path / "run.log", EDGES, "selb_rise_ns = 20.5\n"))
    assert code == 0 and float(figures["edge_ns"]) == 20.5, out


@pytest.mark.parametrize("value, says", [(None, "has no figure selb_rise_ns"), ("9.0e+0x", "not a number"),
                                         ("-1.0", "not a time"), ("nan", "not a time")])
def test_bad_edge_fails(tmp_path, value, says):
    edges = dict(EDGES)
    if value is None:
        del edges["selb_rise_ns"]
    else:
        edges["selb_rise_ns"] = value
    code, figures, out = run(FIGURES, log(tmp_path / "run.log", edges))
    assert code == 1 and says in out and "edge_ns" not in figures


def test_missing_log_fails(tmp_path):
    code, _, out = run(FIGURES, tmp_path / "run.log")
    assert code == 1 and "can't read" in out


# ROW WIRE
NETLIST = """.subckt tile_4x4 sel_0 selb_0 sel_1 vdd vss
X1 vref_0 sel_0 amp vdd sg13_lv_pmos w=1u l=0.5u
C1 sel_0 vss 10f
C2 vdd selb_0 2e-14
C3 sel_0 selb_0 5.5e-15
C4 selb_0 sel_0 0.5f
C5 sel_1 vss 1p
C6 vref_0 sel_0 {value}
.ends
"""


def test_wire_sums(tmp_path):
    path = tmp_path / "tile.spice"
    path.write_text(NETLIST.format(value="1.5e-15"))
    ground_sel, ground_selb, between = hand.wire(path)
    assert ground_sel == pytest.approx(11.5e-15)
    assert ground_selb == pytest.approx(20e-15)
    assert between == pytest.approx(6e-15)


@pytest.mark.parametrize("text, says", [(NETLIST.format(value="1.5x"), "not a SPICE number"),
                                        (NETLIST.format(value="1f").replace("C2 vdd selb_0 2e-14", ""),
                                         "no capacitor from selb_0"),
                                        (NETLIST.format(value="1f").replace("C3 sel_0 selb_0 5.5e-15\nC4 selb_0 sel_0 0.5f", ""),
                                         "no capacitor between"),
                                        (NETLIST.format(value="1f").replace("C1 sel_0 vss 10f", "C1 sel_0 vss"),
                                         "without two nets")])
def test_wire_bad_netlist_fails(tmp_path, text, says):
    path = tmp_path / "tile.spice"
    path.write_text(text)
    with pytest.raises(hand.HandError, match=says):
        hand.wire(path)


def test_wire_missing_netlist_fails(tmp_path):
    with pytest.raises(hand.HandError, match="can't read"):
        hand.wire(tmp_path / "tile.spice")


def test_deck_holds_the_extracted_wire():
    ground_sel, ground_selb, between = hand.wire(EXTRACTED)
    deck = dict(re.findall(r"^(cwire_\w+) \S+ \S+ (\S+)$", DECK.read_text(), re.M))
    assert hand.spice_number(deck["cwire_sel"], "deck") == pytest.approx(ground_sel, abs=0.1e-15)
    assert hand.spice_number(deck["cwire_selb"], "deck") == pytest.approx(ground_selb, abs=0.1e-15)
    assert hand.spice_number(deck["cwire_between"], "deck") == pytest.approx(between, abs=0.1e-15)


# COMPARISON
WORKED = {"selb_fall_ns": 5.0, "selb_rise_ns": 8.0}


@pytest.mark.parametrize("scale, within", [(1.24, True), (0.76, True), (1.26, False), (0.74, False)])
@pytest.mark.parametrize("edge", ["selb_fall_ns", "selb_rise_ns"])
def test_compare_tolerance(edge, scale, within):
    bench = dict(WORKED)
    bench[edge] = WORKED[edge] / scale
    assert hand.compare(WORKED, bench)[1] is within


def test_compare_swapped_edges_fail():
    assert hand.compare(WORKED, {"selb_fall_ns": 8.0, "selb_rise_ns": 5.0})[1] is False


@pytest.mark.parametrize("line, says", [("", "has no figure selb_rise_ns"), ("selb_rise_ns = 9.0.1", "not a number"),
                                        ("selb_rise_ns = 0", "not an edge time")])
def test_bench_log_bad_fails(tmp_path, line, says):
    path = tmp_path / "run.log"
    path.write_text(f"selb_fall_ns = 4.8\n{line}\n")
    with pytest.raises(hand.HandError, match=says):
        hand.bench_figures(path, ["selb_fall_ns", "selb_rise_ns"])


# HAND FIGURES AT TT
# One ngspice run of the first inverter's devices and the gate charges against the bench's run
# at tt after extraction; the same hand figures then miss a bench twice as slow, half as slow
# and with its edges swapped.
def test_hand_against_bench(tmp_path):
    code, figures, out = run(HAND, "--extracted", EXTRACTED, "--bench", BENCH_TT, "--work", tmp_path)
    assert code == 0, out
    assert "every edge within 25 % at tt" in out
    worked = {name: float(figures[name]) for name in ("selb_fall_ns", "selb_rise_ns")}
    bench = hand.bench_figures(BENCH_TT, list(worked))
    for scale in (2.0, 0.5):
        assert hand.compare(worked, {name: value * scale for name, value in bench.items()})[1] is False
    swapped = {"selb_fall_ns": bench["selb_rise_ns"], "selb_rise_ns": bench["selb_fall_ns"]}
    assert hand.compare(worked, swapped)[1] is False


def test_hand_garbled_bench_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(BENCH_TT.read_text().replace("selb_rise_ns = 8.9970000000e+00", "selb_rise_ns = 8.99.7"))
    code, _, out = run(HAND, "--extracted", EXTRACTED, "--bench", path, "--work", tmp_path)
    assert code == 1 and "not a number" in out
