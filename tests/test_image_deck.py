import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pixel"
sys.path.insert(0, str(BENCH))
import images  # noqa: E402


def test_committed_deck_is_written_by_its_script(tmp_path):
    written = tmp_path / "image.sp"
    subprocess.run([sys.executable, str(BENCH / "image_deck.py"), str(written)], check=True, timeout=60)
    assert written.read_text() == (BENCH / "image.sp").read_text()


def test_deck_sweeps_every_point():
    deck = (BENCH / "image.sp").read_text()
    assert re.search(rf"^dc vpoint 0 {len(images.points()) - 1} 1$", deck, re.M)
    tables = re.findall(r"^bphoto_\d\d \S+ 0 i = pow\(10, pwl\(v\(point\), (.*)\)\)$", deck, re.M)
    assert len(tables) == images.SIZE ** 2
    for table in tables:
        assert len(table.split(",")) == 2 * len(images.points())


def test_each_row_selected_alone():
    for name, _, rows in images.images():
        assert len(set(rows)) == len(list(rows)), name
    for _, _, row in images.points():
        assert 0 <= row < images.SIZE


def test_deselect_images_held_twice():
    names = [name for name, _, _ in images.points()]
    for name in images.DESELECT:
        first = names.index(name)
        assert names[first + 1] == name
        assert names.count(name) == 2


def test_images_light_what_they_name():
    table = {name: photo for name, photo, _ in images.images()}
    edge = table["edge_100p"]
    assert all(row[images.EDGE_COLUMN] == 10 * row[images.EDGE_COLUMN - 1] for row in edge)
    lone = table["lone_100n"]
    lit = [(row, column) for row in range(images.SIZE) for column in range(images.SIZE) if abs(lone[row][column] - 100e-9) > 1e-18]
    assert lit == [images.LONE] and abs(lone[1][1] - 1e-6) < 1e-15
    assert abs(max(max(row) for row in table["edge1000_100p"]) - 100e-9) < 1e-18
