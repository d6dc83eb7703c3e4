import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "pixel" / "colsel_figures.py"
NETLIST = ROOT / "blocks" / "pixel" / "colsel.spice"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import colsel_bench_data as data  # noqa: E402

KIT = os.environ.get("PDK_ROOT") or "/opt/pdk"

# The load's hand figure from the kit's values: leff = 8 x 83.45 + 7 x (2 / 1.85 x 0.46 + 0.7)
# = 675.981 um over 0.5 - 0.04 - 0.04 = 0.42 um, and 80e-6 / 0.5e-6 = 160 Ohm at each end.
# typ at 27 C: 1360 x 1609.479 + 320 = 2189211 Ohm. wcs at 85 C: the factor 1 - 2300e-6 x 58 +
# 2.1e-6 x 58^2 = 0.873664 on 1700 x 1609.479 + 320, 2390725 Ohm. bcs at -40 C: 1.163527 on
# 1020 x 1609.479 + 320, 1910498 Ohm.
HAND = {("typ", 27): 2189211.1, ("wcs", 85): 2390724.9, ("bcs", -40): 1910497.6}


def run(path, res="typ", temp=27, kit=KIT, netlist=None, unset=()):
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(kit), "SIGNOFF_RES": res, "SIGNOFF_TEMP": str(temp)}
    for name in unset:
        environment.pop(name)
    arguments = [sys.executable, str(SCRIPT), str(path)] + ([str(netlist)] if netlist else [])
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=60, env=environment)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, figures, result.stdout


# LOAD
@pytest.mark.parametrize("res, temp", list(HAND))
def test_hand_load_at_each_corner(tmp_path, res, temp):
    hand = HAND[(res, temp)]
    code, figures, out = run(data.wrdata(tmp_path / "colsel.txt", hand), res, temp)
    assert code == 0, out
    assert float(figures["load_hand_mohm"]) == pytest.approx(hand / 1e6, rel=1e-6)
    assert float(figures["load_error_pct"]) == pytest.approx(0.0, abs=1e-4)


# 5.01 % either way is past the row's 5 %, and 4.99 % within it.
@pytest.mark.parametrize("ratio, error", [(1.0501, 5.01), (0.9499, 5.01), (1.0499, 4.99), (0.9501, 4.99)])
def test_load_error_about_five_percent(tmp_path, ratio, error):
    hand = HAND[("wcs", 85)]
    code, figures, out = run(data.wrdata(tmp_path / "colsel.txt", hand * ratio), "wcs", 85)
    assert code == 0, out
    assert float(figures["load_error_pct"]) == pytest.approx(error, abs=1e-4)


def test_load_moving_in_sweep_fails(tmp_path):
    path = data.wrdata(tmp_path / "colsel.txt", 2.2e6)
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[3] = f"{2.21e6:.10e}"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, figures, out = run(path)
    assert code == 1 and "must not move it" in out and "load_error_pct" not in figures


# ON-RESISTANCE AND LEAKAGE
# The highest of two unequal peaks in both orders.
@pytest.mark.parametrize("first, second, worst, where", [(9000.0, 7000.0, 9.0, "0.790"), (7000.0, 9000.0, 9.0, "0.990")])
def test_on_resistance_highest(tmp_path, first, second, worst, where):
    ron = [5000.0] * len(data.SWEEP)
    ron[2] = first
    ron[42] = second
    code, figures, out = run(data.wrdata(tmp_path / "colsel.txt", HAND[("typ", 27)], ron=ron))
    assert code == 0, out
    assert float(figures["ron_kohm"]) == pytest.approx(worst)
    assert float(figures["ron_least_kohm"]) == pytest.approx(5.0)
    assert f"highest at {where} V" in out


@pytest.mark.parametrize("low, high, size, end", [
    (-30e-6, 20e-6, 30.0, "low"),
    (20e-6, -30e-6, 30.0, "high"),
    (10e-6, 40e-6, 40.0, "high"),
    (-40e-6, -10e-6, 40.0, "low"),
])
def test_leak_larger_end(tmp_path, low, high, size, end):
    code, figures, out = run(data.wrdata(tmp_path / "colsel.txt", HAND[("typ", 27)], low=low, high=high))
    assert code == 0, out
    assert float(figures["leak_uv"]) == pytest.approx(size)
    assert f"at the {end} end" in out


# BAD INPUTS
@pytest.mark.parametrize("bad, message", [
    ("missing", "can't read"),
    ("garbled", "not a number"),
    ("nan", "nan or inf"),
    ("short_line", "fields, not"),
])
def test_bad_data_fails(tmp_path, bad, message):
    path = tmp_path / "colsel.txt"
    if bad != "missing":
        data.wrdata(path, HAND[("typ", 27)])
        lines = path.read_text().splitlines()
        if bad == "garbled":
            lines[3] = lines[3].replace("e", "x", 1)
        elif bad == "nan":
            fields = lines[3].split()
            fields[3] = "nan"
            lines[3] = " ".join(fields)
        else:
            lines[3] = " ".join(lines[3].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    code, figures, out = run(path)
    assert code == 1 and out.startswith("error: ") and message in out, out
    assert not figures


@pytest.mark.parametrize("spoil, message", [
    ("no_kit", "can't read"),
    ("sheet_garbled", "rsh_rhigh"),
    ("sheet_missing", "rsh_rhigh 0 times"),
    ("card_garbled", "tc1"),
    ("no_subcircuit", "no section"),
])
def test_bad_kit_fails(tmp_path, spoil, message):
    models = data.kit_copy(tmp_path)
    corner = Path(models) / "cornerRES.lib"
    card = Path(models) / "resistors_mod.lib"
    if spoil == "no_kit":
        shutil.rmtree(tmp_path / "ihp-sg13g2")
    elif spoil == "sheet_garbled":
        corner.write_text(re.sub(r"(res_wcs\s+\.param rsh_rhigh = )1700", r"\g<1>17OO", corner.read_text()))
    elif spoil == "sheet_missing":
        corner.write_text(re.sub(r"(\.LIB res_wcs\s+)\.param rsh_rhigh = 1700", r"\1", corner.read_text()))
    elif spoil == "card_garbled":
        card.write_text(card.read_text().replace("+tc1=-2300e-6", "+tc1=-2300x-6", 1))
    else:
        card.write_text(card.read_text().replace(".subckt rhigh", ".subckt rhighx", 1))
    code, figures, out = run(data.wrdata(tmp_path / "colsel.txt", HAND[("wcs", 85)]), "wcs", 85, kit=tmp_path)
    assert code == 1 and out.startswith("error: ") and message in out, out
    assert "load_error_pct" not in figures


def test_kit_copy_unspoilt_passes(tmp_path):
    data.kit_copy(tmp_path)
    code, figures, out = run(data.wrdata(tmp_path / "colsel.txt", HAND[("wcs", 85)]), "wcs", 85, kit=tmp_path)
    assert code == 0, out
    assert float(figures["load_error_pct"]) == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("no_res", "SIGNOFF_RES is not set"),
    ("no_temp", "SIGNOFF_TEMP is not set"),
    ("res_unknown", "res corner 'slow'"),
    ("no_rhigh", "0 rhigh lines"),
    ("no_bends", "has no b"),
])
def test_bad_setting_fails(tmp_path, case, message):
    path = data.wrdata(tmp_path / "colsel.txt", HAND[("typ", 27)])
    netlist = None
    if case in ("no_rhigh", "no_bends"):
        netlist = tmp_path / "colsel.spice"
        text = NETLIST.read_text()
        text = text.replace(" b=7", "") if case == "no_bends" else re.sub(r"^xload .*\n", "", text, flags=re.M)
        netlist.write_text(text)
    unset = {"no_res": ("SIGNOFF_RES",), "no_temp": ("SIGNOFF_TEMP",)}.get(case, ())
    code, figures, out = run(path, "slow" if case == "res_unknown" else "typ", netlist=netlist, unset=unset)
    assert code == 1 and message in out, out
    assert "load_error_pct" not in figures


# HAND FIGURE OF THE ON-RESISTANCE
sys.path.insert(0, str(ROOT / "benches" / "pixel"))
import colsel_figures as figures_module  # noqa: E402


# K 2e-4 A/V^2 and V_T 0.4 V give 9 uA at 0.7 V and 25 uA at 0.9 V, in either order.
@pytest.mark.parametrize("points", [((0.7, 9e-6), (0.9, 25e-6)), ((0.9, 25e-6), (0.7, 9e-6))])
def test_square_law(points):
    k, vt = figures_module.square_law(*points)
    assert k == pytest.approx(2e-4) and vt == pytest.approx(0.4)


@pytest.mark.parametrize("points", [((0.7, 9e-6), (0.9, 9e-6)), ((0.7, 0.0), (0.9, 25e-6)), ((0.7, 25e-6), (0.9, 9e-6))])
def test_square_law_flat_or_falling_fails(points):
    with pytest.raises(figures_module.BenchError):
        figures_module.square_law(*points)


# 2e-4 x 0.5 + 5e-4 x 0.1 = 150 uS; an nmos below threshold adds nothing; both off fail.
def test_hand_on_resistance():
    assert figures_module.hand_on_resistance((2e-4, 0.4), (5e-4, 0.2), 0.9, 0.3) == pytest.approx(1 / 150e-6)
    assert figures_module.hand_on_resistance((2e-4, 0.4), (5e-4, 0.35), 0.9, 0.3) == pytest.approx(1e4)
    with pytest.raises(figures_module.BenchError):
        figures_module.hand_on_resistance((2e-4, 0.4), (5e-4, 0.35), 0.3, 0.3)


# The gate of colsel.spice at tt and 0.9 V in ngspice, against the square law of its own two
# devices at the same source and bulk voltages in saturation (5.78 against 6.68 kOhm when written).
def test_on_resistance_against_hand(tmp_path):
    kit = Path(KIT) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    deck = f"""colsel on-resistance against the square law, tt
.lib {kit}/models/cornerMOSlv.lib mos_tt
.lib {kit}/models/cornerRES.lib res_typ
.include {NETLIST}
vdd vdd 0 1.2
vref vref 0 0.9
vcol col 0 0.9
vdrop col out 1m
xon col vdd out vref vdd 0 colsel
vsource s 0 0.9
vgp1 gp1 0 0.2
vgp2 gp2 0 0.0
xp1 0 gp1 s vdd sg13_lv_pmos w=2u l=0.5u
xp2 0 gp2 s vdd sg13_lv_pmos w=2u l=0.5u
vgn1 gn1 0 1.6
vgn2 gn2 0 1.8
vdn dn 0 1.8
xn1 dn gn1 s 0 sg13_lv_nmos w=1u l=0.5u
xn2 dn gn2 s 0 sg13_lv_nmos w=1u l=0.5u
.control
pre_osdi {kit}/osdi/psp103.osdi
pre_osdi {kit}/osdi/r3_cmc.osdi
set num_threads=1
op
print 1e-3/abs(i(vdrop)) @n.xp1.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[ids] @n.xn1.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[ids]
.endc
.end
"""
    (tmp_path / "ron.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ron.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = [float(value) for value in re.findall(r"^\S+ = (\S+)$", result.stdout, re.M)]
    assert result.returncode == 0 and len(values) == 5, result.stdout + result.stderr
    bench, p1, p2, n1, n2 = values
    # both pmos at V_SD 0.9 V, V_SG 0.7 and 0.9 V; both nmos at V_DS 0.9 V, V_GS 0.7 and 0.9 V
    pmos = figures_module.square_law((0.7, p1), (0.9, p2))
    nmos = figures_module.square_law((0.7, n1), (0.9, n2))
    hand = figures_module.hand_on_resistance(pmos, nmos, 0.9, 0.3)
    assert 0.5 < bench / hand < 2, f"bench {bench:.0f} Ohm, hand {hand:.0f} Ohm"
