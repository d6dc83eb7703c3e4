import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "pixel" / "extracted_tile.py"
CASE = ROOT / "tests" / "cases" / "extracted_pixel.spice"
TILE = ROOT / "blocks" / "pixel" / "tile_4x4.spice"


def run(tmp_path, pixel_text=None, tile=TILE):
    pixel = CASE
    if pixel_text is not None:
        pixel = tmp_path / "pixel.spice"
        pixel.write_text(pixel_text)
    out = tmp_path / "tile.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(pixel), str(tile), str(out)],
                          capture_output=True, text=True, timeout=60)
    return done, out


def test_switch_moved_into_its_own_subcircuit(tmp_path):
    done, out = run(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = out.read_text().splitlines()
    assert ".subckt pixel_row_switch d g s b" in lines
    assert ("xswitch d g s b sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u "
            "pre_layout=0") in lines
    assert "xoutamp col selb xoutamp_amp vdd pixel_row_switch" in lines
    assert not any(line.startswith("X14 ") for line in lines)


def test_everything_else_kept(tmp_path):
    done, out = run(tmp_path)
    text = out.read_text()
    assert done.returncode == 0, done.stderr
    assert "X15 vref sel xoutamp_amp vdd sg13_lv_pmos" in text
    assert "Cw4 col selb 7.4213e-16" in text
    assert ".subckt tile_4x4" in text
    assert text.index(".ends pixel") < text.index(".subckt tile_4x4")


def test_no_switch_fails(tmp_path):
    text = CASE.read_text().replace("X14 col selb", "X14 col sel")
    done, out = run(tmp_path, text)
    assert done.returncode == 1
    assert "0 sg13_lv_pmos from col" in done.stderr
    assert not out.exists()


def test_two_switches_fail(tmp_path):
    text = CASE.read_text().replace("X15 vref sel", "X15 col selb")
    done, out = run(tmp_path, text)
    assert done.returncode == 1
    assert "2 sg13_lv_pmos from col" in done.stderr


def test_missing_pixel_fails(tmp_path):
    done, out = run(tmp_path, CASE.read_text().replace(".subckt pixel ", ".subckt other "))
    assert done.returncode == 1
    assert "0 subcircuits named pixel" in done.stderr


def test_missing_ends_fails(tmp_path):
    done, out = run(tmp_path, CASE.read_text().replace(".ends pixel", ""))
    assert done.returncode == 1
    assert "no .ends" in done.stderr


def test_missing_port_fails(tmp_path):
    done, out = run(tmp_path, CASE.read_text().replace(" selb vref", " vref", 1))
    assert done.returncode == 1
    assert "no port selb" in done.stderr


def test_missing_file_fails(tmp_path):
    done, out = run(tmp_path, tile=tmp_path / "nothing.spice")
    assert done.returncode == 1
    assert not out.exists()


def test_garbled_tile_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"\xff\xfe not a netlist")
    done, out = run(tmp_path, tile=garbled)
    assert done.returncode == 1
