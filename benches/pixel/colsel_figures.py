"""Figures of the colsel bench: the load against the hand figure from the kit's sheet resistance,
the transmission gate's on-resistance over the column's range, and the deselected gates' error
on out."""

import os
import re
import sys

from bench_data import BenchError, data_path, main, read_columns

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NETLIST = os.path.join(ROOT, "blocks", "pixel", "colsel.spice")
TNOM = 27.0  # C, ngspice's default; the kit's rhigh card sets none
RES_SECTIONS = {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
NAMES = ["vdd", "load_ohm", "ron_ohm", "low_error", "high_error"]
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}")


def section(text, start, end, path):
    match = re.search(rf"^\s*{start}\b(.*?)^\s*{end}\b", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{path} has no section from '{start}' to '{end}'")
    return match.group(1)


def value(text, name, path):
    found = re.findall(rf"(?<![\w.]){name}\s*=\s*([^\s;]+)", text, re.I)
    if len(found) != 1:
        raise BenchError(f"{path} gives {name} {len(found)} times, not once")
    return number(found[0], f"{path} {name}")


# THE KIT
def kit_models():
    return os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", "ihp-sg13g2", "libs.tech", "ngspice", "models")


def sheet_resistance(res):
    if res not in RES_SECTIONS:
        raise BenchError(f"res corner '{res}' is none of {', '.join(RES_SECTIONS)}")
    path = os.path.join(kit_models(), "cornerRES.lib")
    name = RES_SECTIONS[res]
    return value(section(read_text(path), rf"\.lib\s+{name}", r"\.endl", path), "rsh_rhigh", path)


def rhigh_card():
    """The rhigh subcircuit's end resistance and bend constant, and its model card's width offset
    and temperature coefficients."""
    path = os.path.join(kit_models(), "resistors_mod.lib")
    body = section(read_text(path), r"\.subckt\s+rhigh\s", r"\.ends\s+rhigh", path)
    card = {name: value(body, name, path) for name in ("kappa", "rzspec", "xw", "tc1", "tc2", "tc1rc", "tc2rc")}
    shrink = re.findall(r"weff\s*=\s*w\s*-\s*([^\s;]+)", body, re.I)
    if len(shrink) != 1:
        raise BenchError(f"{path} gives rhigh's weff as w minus a width {len(shrink)} times, not once")
    card["shrink"] = number(shrink[0], f"{path} weff")
    return card


def load_geometry(path):
    """w, l, b and ps of the rhigh in colsel's subcircuit, in m."""
    lines = [line.split() for line in read_text(path).splitlines() if re.search(r"\srhigh\s", line)]
    if len(lines) != 1:
        raise BenchError(f"{path} holds {len(lines)} rhigh lines, not one")
    params = {}
    for word in lines[0]:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = number(text, f"{path} {key}")
    missing = [key for key in ("w", "l", "b", "ps") if key not in params]
    if missing:
        raise BenchError(f"{path}: the rhigh line has no {', '.join(missing)}")
    return params


def hand_load(res, temp, geometry):
    """The load from the kit's sheet resistance: rsh leff / (w - shrink + xw) for the body and
    rzspec / w at each end, both with the card's temperature coefficients about TNOM."""
    rsh = sheet_resistance(res)
    card = rhigh_card()
    w, l, b, ps = (geometry[key] for key in ("w", "l", "b", "ps"))
    width = w - card["shrink"]
    leff = (b + 1) * l + (2 / card["kappa"] * width + ps) * b
    electrical = width + card["xw"] * 1e-6
    if electrical <= 0:
        raise BenchError(f"rhigh of w {w * 1e6:g} um has no width left after the card's offsets")
    rise = temp - TNOM
    body = rsh * leff / electrical * (1 + card["tc1"] * rise + card["tc2"] * rise ** 2)
    ends = 2 * card["rzspec"] / w * (1 + card["tc1rc"] * rise + card["tc2rc"] * rise ** 2)
    return body + ends, leff


# HAND FIGURE OF THE ON-RESISTANCE
def square_law(first, second):
    """K and V_T of I = K / 2 (V - V_T)^2 through two saturation points (V, I)."""
    (v1, i1), (v2, i2) = sorted((first, second))
    if min(i1, i2) <= 0 or i2 <= i1 or v2 <= v1:
        raise BenchError(f"saturation points {first} and {second} give no square law")
    root = ((2 * i2) ** 0.5 - (2 * i1) ** 0.5) / (v2 - v1)
    return root ** 2, v1 - (2 * i1) ** 0.5 / root


def hand_on_resistance(pmos, nmos, source_gate, gate_source):
    """1 / (K_p (V_SG - V_Tp) + K_n (V_GS - V_Tn)) in the triode region near zero drain voltage,
    each device counted only above its threshold; PMOS and NMOS are (K, V_T)."""
    conductance = sum(k * max(0.0, drive - vt) for (k, vt), drive in ((pmos, source_gate), (nmos, gate_source)))
    if conductance <= 0:
        raise BenchError(f"neither device is above its threshold at V_SG {source_gate:g} V and V_GS {gate_source:g} V")
    return 1 / conductance


def environment(name):
    text = os.environ.get(name)
    if not text:
        raise BenchError(f"{name} is not set")
    return text


def figures(argv):
    path = data_path("colsel.txt", argv)
    netlist = argv[2] if len(argv) > 2 else NETLIST
    sweep, columns = read_columns(path, NAMES)
    res = environment("SIGNOFF_RES")
    temp = number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")

    # LOAD
    loads = columns["load_ohm"]
    if min(loads) <= 0:
        raise BenchError(f"{path} gives a load of {min(loads):g} Ohm")
    if max(loads) - min(loads) > 1e-6 * max(loads):
        raise BenchError(f"{path} gives the load from {min(loads):g} to {max(loads):g} Ohm, where the sweep must not move it")
    load = loads[0]
    hand, leff = hand_load(res, temp, load_geometry(netlist))
    print(f"load leff {leff * 1e6:.3f} um, res {res}, {temp:g} C")
    print(f"load_mohm = {load / 1e6:.7g}")
    print(f"load_hand_mohm = {hand / 1e6:.7g}")
    print(f"load_error_pct = {abs(load - hand) / hand * 100:.6g}")

    # ON-RESISTANCE
    ron = columns["ron_ohm"]
    if min(ron) <= 0:
        raise BenchError(f"{path} gives an on-resistance of {min(ron):g} Ohm")
    worst = max(range(len(ron)), key=lambda index: ron[index])
    print(f"on-resistance from {sweep[0]:.3f} to {sweep[-1]:.3f} V, highest at {sweep[worst]:.3f} V")
    print(f"ron_kohm = {ron[worst] / 1e3:.6g}")
    print(f"ron_least_kohm = {min(ron) / 1e3:.6g}")

    # LEAKAGE
    errors = [(abs(error), name, error) for name in ("low_error", "high_error") for error in columns[name]]
    size, name, error = max(errors)
    print(f"largest error on out with the deselected columns at the {name[:-6]} end: {error * 1e6:+.4g} uV")
    print(f"leak_uv = {size * 1e6:.6g}")


if __name__ == "__main__":
    main(figures)
