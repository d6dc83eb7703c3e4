"""The tile's column lines as signoff extracts them (build/extracted/tile_4x4.spice, which make test
makes with signoff extract) against a hand figure from the kit's Magic extraction deck: a Metal2 track
0.3 um wide over the tile's height, with Metal1 below, Metal3 above and a grounded Metal2 shield 0.3 um
away on each side. Without fringes the track gives the least capacitance to vss that the extraction
can find; with the fringes of both edges to Metal1 and Metal3 unshielded, the most."""
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "tile_4x4.spice"

WIDTH = 0.3      # um, the column line
SPACE = 0.3      # um, from each edge to its shield
PITCH = 110.0    # um, the pixel
ROWS = 4
COLUMNS = 4
SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3}


def deck_lines():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic"
    return (kit / "ihp-sg13g2-extract.tech").read_text().splitlines()


def coefficient(lines, keyword, *layers):
    """The first value of the ngspice style's line KEYWORD LAYERS... in the deck."""
    pattern = re.compile(r"^\s*" + re.escape(keyword) + r"\s+" + r"\s+".join(map(re.escape, layers))
                         + r"\s+(-?[0-9.]+)(?:\s+(-?[0-9.]+))?\s*$")
    for line in lines:
        found = pattern.match(line)
        if found:
            return [float(value) for value in found.groups() if value is not None]
    raise AssertionError(f"no line '{keyword} {' '.join(layers)}' in the kit's extraction deck")


def hand_bounds(lines, length):
    """Least and most capacitance in fF of the track to vss over LENGTH um."""
    below = coefficient(lines, "defaultoverlap", "allm2", "metal2", "allm1", "metal1")[0]
    above = coefficient(lines, "defaultoverlap", "allm3", "metal3", "allm2", "metal2")[0]
    sidewall, offset = coefficient(lines, "defaultsidewall", "allm2", "metal2")
    fringe_below = coefficient(lines, "defaultsideoverlap", "allm2", "metal2", "allm1", "metal1")[0]
    fringe_above = coefficient(lines, "defaultsideoverlap", "allm2", "metal2", "allm3", "metal3")[0]
    per_um = (below + above) * WIDTH + 2 * sidewall / (SPACE + offset)   # aF/um
    fringes = 2 * (fringe_below + fringe_above)                          # aF/um
    return per_um * length * 1e-3, (per_um + fringes) * length * 1e-3


def value_ff(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)", text)
    if not found:
        raise ValueError(f"'{text}' is not a capacitance")
    return float(found.group(1)) * SCALE[found.group(2)]


def column_to(netlist, column, other):
    total = 0.0
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Cc" and {fields[1], fields[2]} == {column, other}:
            total += value_ff(fields[3])
    return total


@pytest.fixture(scope="module")
def netlist():
    return EXTRACTED.read_text()


@pytest.fixture(scope="module")
def bounds():
    return hand_bounds(deck_lines(), ROWS * PITCH)


def test_hand_figure(bounds):
    least, most = bounds
    assert least == pytest.approx(152.9, abs=0.2)
    assert most == pytest.approx(229.0, abs=0.2)


@pytest.mark.parametrize("column", range(COLUMNS))
def test_column_within_hand_bounds(netlist, bounds, column):
    least, most = bounds
    assert least <= column_to(netlist, f"col_{column}", "vss") <= most


def test_columns_alike(netlist):
    values = [column_to(netlist, f"col_{column}", "vss") for column in range(COLUMNS)]
    assert max(values) - min(values) <= 0.01 * max(values)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_is_caught(netlist, bounds, factor):
    least, most = bounds
    assert not least <= factor * column_to(netlist, "col_0", "vss") <= most


def test_garbled_capacitance_fails():
    with pytest.raises(ValueError):
        value_ff("12x")


def test_missing_deck_line_fails():
    with pytest.raises(AssertionError):
        coefficient(["defaultsidewall allm9 metal9 1.0 0.0"], "defaultsidewall", "allm2", "metal2")
