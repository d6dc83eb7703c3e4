"""Hand figures of the row driver at tt: the row wire's capacitors in the extracted tile, and the
edge times of selb from the first inverter's drive current into its load."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from bench_data import BenchError
from rowdrv_figures import read_edges

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "tile.limits.toml"
DRIVER = ROOT / "blocks" / "pixel" / "rowdrv.spice"
PIXEL = ROOT / "blocks" / "pixel" / "outamp.spice"
VREF = 0.9             # the switches' channels sit at the pixel's vref
ROW_EDGE = 10e-9       # the row bit's edge in the bench
SWITCHES = 4           # pixels in a row
TOLERANCE_PCT = 25.0
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


class HandError(Exception):
    pass


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise HandError(f"{where}: '{text}' is not a SPICE number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise HandError(f"{where}: '{text}' is not finite")
    return value


# ROW WIRE
def wire(path, row=0):
    """Capacitance in farads from sel_ROW and from selb_ROW to every other net, and between them."""
    sel, selb = f"sel_{row}", f"selb_{row}"
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise HandError(f"can't read {path}: {error.strerror}")
    ground = {sel: 0.0, selb: 0.0}
    between = 0.0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise HandError(f"{path} line {number}: a capacitor without two nets and a value: {line}")
        nets = set(fields[1:3])
        if not nets & ground.keys():
            continue
        value = spice_number(fields[3], f"{path} line {number}")
        if nets == {sel, selb}:
            between += value
        else:
            for net in nets & ground.keys():
                ground[net] += value
    for net, value in ground.items():
        if value == 0:
            raise HandError(f"{path} holds no capacitor from {net} to another net")
    if between == 0:
        raise HandError(f"{path} holds no capacitor between {sel} and {selb}")
    return ground[sel], ground[selb], between


# DEVICES
def device(path, name):
    """Model, W and L of device NAME in a subcircuit file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HandError(f"can't read {path}: {error.strerror}")
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            if "w" not in sizes or "l" not in sizes:
                raise HandError(f"{path}: {name} has no w and l")
            return fields[5], sizes["w"], sizes["l"]
    raise HandError(f"{path} has no device {name}")


def tt_corner():
    try:
        corners = tomllib.loads(LIMITS.read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise HandError(f"can't read the corners of {LIMITS}: {error}")
    for corner in corners:
        if corner.get("name") == "tt":
            return corner["vdd"], corner["temp"]
    raise HandError(f"{LIMITS} has no corner tt")


def device_deck(vdd, temp, work):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    pull_down = device(DRIVER, "xselb_n")
    pull_up = device(DRIVER, "xselb_p")
    input_n = device(DRIVER, "xsel_n")
    input_p = device(DRIVER, "xsel_p")
    switch = device(PIXEL, "xswitch")
    hold = device(PIXEL, "xhold")
    if switch != hold:
        raise HandError(f"{PIXEL}: xswitch and xhold differ, and the load takes one size for both")
    return "\n".join([
        "rowdrv hand figures: the first inverter's devices and the gate charges at tt",
        f".lib {kit}/models/cornerMOSlv.lib mos_tt",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        "* drive: each device on with the whole supply on its gate, its drain swept",
        f"vn_drain n_drain 0 {vdd}",
        f"xn n_drain vdd 0 0 {pull_down[0]} w={pull_down[1]} l={pull_down[2]}",
        "vp_drain p_drain 0 0",
        f"xp p_drain 0 vdd vdd {pull_up[0]} w={pull_up[1]} l={pull_up[2]}",
        "* gate charge over the whole swing: a pixel switch, and the second inverter's input",
        f"vlevel level 0 {VREF}",
        f"vswitch switch_gate 0 pwl(0 0 1u {vdd})",
        f"xswitch level switch_gate level vdd {switch[0]} w={switch[1]} l={switch[2]}",
        f"vinput input 0 pwl(0 0 1u {vdd})",
        f"xinput_n input_out input 0 0 {input_n[0]} w={input_n[1]} l={input_n[2]}",
        f"xinput_p input_out input vdd vdd {input_p[0]} w={input_p[1]} l={input_p[2]}",
        ".control",
        "set num_threads=1",
        f"pre_osdi {kit}/osdi/psp103.osdi",
        f"dc vn_drain 0 {vdd} 0.005",
        f"wrdata {work}/nmos.txt -i(vn_drain)",
        f"dc vp_drain 0 {vdd} 0.005",
        f"wrdata {work}/pmos.txt i(vp_drain)",
        "tran 1n 1u",
        "meas tran switch_charge integ i(vswitch) from=0 to=1u",
        "meas tran input_charge integ i(vinput) from=0 to=1u",
        ".endc",
        ".end", ""])


def read_curve(path):
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        return [(float(row[0]), float(row[1])) for row in rows]
    except (OSError, ValueError, IndexError) as error:
        raise HandError(f"can't read the swept device from {path}: {error}")


def run_devices(vdd, temp, work):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "rowdrv_devices.sp"
    deck.write_text(device_deck(vdd, temp, work))
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise HandError(f"ngspice did not run on {deck}: {error}")
    if result.returncode != 0:
        raise HandError(f"ngspice failed on {deck}: {result.stdout[-400:]}{result.stderr[-400:]}")
    charges = {}
    for name in ("switch_charge", "input_charge"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
        if not match:
            raise HandError(f"ngspice printed no {name} for {deck}")
        charges[name] = -spice_number(match.group(1), f"{name} of {deck}")
    return read_curve(work / "nmos.txt"), read_curve(work / "pmos.txt"), charges


def swing_time(curve, vdd, on_drain):
    """Seconds per farad to take the output from one rail to 10 % short of the other: the sum of
    dV / I over the device's drain voltage from the whole supply down to a tenth of it. ON_DRAIN
    maps the swept drain voltage to the device's drain-source magnitude."""
    points = sorted((on_drain(v), i) for v, i in curve)
    points = [(v, i) for v, i in points if 0.1 * vdd - 1e-9 <= v <= vdd + 1e-9]
    if len(points) < 10 or points[0][0] > 0.1 * vdd + 0.01 or points[-1][0] < vdd - 0.01:
        raise HandError("the swept device does not cover a tenth of the supply to the whole")
    if any(i <= 0 for _, i in points):
        raise HandError("the swept device carries no current at some drain voltage")
    return sum((v2 - v1) * (1 / i1 + 1 / i2) / 2 for (v1, i1), (v2, i2) in zip(points, points[1:]))


def hand(vdd, nmos, pmos, charges, ground_selb, between):
    """selb's load and its two edge times in ns. sel and selb swing opposite ways, so the
    capacitance between them counts twice. The driving device's gate is fully on only at the end
    of the row bit's edge; the half after its 50 % crossing is counted as a quarter of the edge."""
    load = SWITCHES * charges["switch_charge"] / vdd + ground_selb + 2 * between + charges["input_charge"] / vdd
    fall = load * swing_time(nmos, vdd, lambda v: v) + ROW_EDGE / 4
    rise = load * swing_time(pmos, vdd, lambda v: vdd - v) + ROW_EDGE / 4
    i_n = max(i for v, i in nmos if abs(v - vdd) < 1e-6)
    i_p = max(i for v, i in pmos if abs(v) < 1e-6)
    return {"load_ff": load * 1e15, "switch_gate_ff": charges["switch_charge"] / vdd * 1e15,
            "input_gate_ff": charges["input_charge"] / vdd * 1e15,
            "n_sat_ua": i_n * 1e6, "p_sat_ua": i_p * 1e6,
            "selb_fall_ns": fall * 1e9, "selb_rise_ns": rise * 1e9}


# BENCH
def bench_figures(path, names):
    try:
        return read_edges(path, names)
    except BenchError as error:
        raise HandError(f"the bench log: {error}")


def compare(hand_figures, bench, tolerance=TOLERANCE_PCT):
    """Lines of the comparison and whether every edge is within TOLERANCE percent of the bench."""
    lines = []
    within = True
    for name in ("selb_fall_ns", "selb_rise_ns"):
        error = (hand_figures[name] / bench[name] - 1) * 100
        ok = abs(error) <= tolerance
        within &= ok
        lines.append(f"{name:14} hand {hand_figures[name]:8.3f}  bench {bench[name]:8.3f}  {error:+6.1f} %  "
                     + ("ok" if ok else "miss"))
    return lines, within


def main(argv):
    parser = argparse.ArgumentParser(description="row driver hand figures at tt")
    parser.add_argument("--wire", metavar="EXTRACTED", help="print the row wire's capacitors and stop")
    parser.add_argument("--extracted", help="the extracted tile_4x4")
    parser.add_argument("--bench", metavar="RUN_LOG", help="the rowdrv bench's log at tt")
    parser.add_argument("--work", metavar="FOLDER", help="where the device deck runs")
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.wire:
            ground_sel, ground_selb, between = wire(arguments.wire)
            print(f"sel_ff = {(ground_sel + between) * 1e15:.4g}")
            print(f"selb_ff = {(ground_selb + between) * 1e15:.4g}")
            print(f"between_ff = {between * 1e15:.4g}")
            return 0
        if not (arguments.extracted and arguments.bench and arguments.work):
            parser.error("give --wire, or --extracted, --bench and --work")
        _, ground_selb, between = wire(arguments.extracted)
        bench = bench_figures(arguments.bench, ["selb_fall_ns", "selb_rise_ns"])
        vdd, temp = tt_corner()
        nmos, pmos, charges = run_devices(vdd, temp, arguments.work)
        figures = hand(vdd, nmos, pmos, charges, ground_selb, between)
    except HandError as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    lines, within = compare(figures, bench)
    print("\n".join(lines))
    print(f"every edge within {TOLERANCE_PCT:g} % at tt" if within else f"an edge is more than {TOLERANCE_PCT:g} % off at tt")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
