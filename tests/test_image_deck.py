import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pixel"
sys.path.insert(0, str(BENCH))
import images  # noqa: E402


def test_committed_deck_is_written_by_its_script(tmp_path):
    written = tmp_path / "image.sp"
    subprocess.run([sys.executable, str(BENCH / "image_deck.py"), str(written)], check=True, timeout=60)
    assert written.read_text() == (BENCH / "image.sp").read_text()


def pairs(table):
    numbers = [float(field) for field in table.split(",")]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_deck_sweeps_every_point():
    deck = (BENCH / "image.sp").read_text()
    assert re.search(rf"^dc vpoint 0 {len(images.points()) - 1} 1$", deck, re.M)
    tables = re.findall(r"^bphoto_\d\d \S+ 0 i = pow\(10, pwl\(v\(point\), (.*)\)\)$", deck, re.M)
    assert len(tables) == images.SIZE ** 2
    for table in tables:
        assert len(table.split(",")) == 2 * (len(images.points()) + len(images.held_points()))


# Only nets and bench sources are read, so the deck runs on the extracted tile as well.
def test_no_device_probes():
    deck = (BENCH / "image.sp").read_text()
    assert "@" not in deck
    assert all(not vector.startswith("@") for _, vector in images.vectors() + images.held_vectors())


def test_held_points_deselect_every_row():
    deck = (BENCH / "image.sp").read_text()
    first = len(images.points())
    tables = re.findall(r"^bsel_(\d) sel_\d 0 v = \{vdd\} \* pwl\(v\(point\), (.*)\)$", deck, re.M)
    assert len(tables) == images.SIZE
    for row, table in tables:
        levels = pairs(table)
        assert [point for point, _ in levels] == list(range(first + len(images.held_points())))
        assert [level for _, level in levels[first:]] == [0] * len(images.held_points()), row
        assert [level for _, level in levels[:first]] == [int(selected == int(row)) for _, _, selected in images.points()]


def test_held_points_keep_their_images_light():
    deck = (BENCH / "image.sp").read_text()
    first = len(images.points())
    for row in range(images.SIZE):
        for column in range(images.SIZE):
            table = re.search(rf"^bphoto_{row}{column} \S+ 0 i = pow\(10, pwl\(v\(point\), (.*)\)\)$", deck, re.M)
            levels = pairs(table.group(1))
            for index, (name, photo, _) in enumerate(images.held_points()):
                lit = images.lit_point(name)
                assert levels[first + index][1] == levels[lit][1] == pytest.approx(math.log10(photo[row][column]))


def test_held_runs_copy_the_lit_point():
    deck = (BENCH / "image.sp").read_text()
    control = deck[deck.index(".control"):]
    first = len(images.points())
    for column in range(images.SIZE):
        assert re.search(rf"^rhold_{column} col_{column} hold_{column} 1e15$", deck, re.M)
        assert re.search(rf"^vhold_{column} hold_{column} 0 0\.9$", deck, re.M)
    runs = control.split("\ndc vpoint ")[1:]
    assert len(runs) == 1 + len(images.held_points())
    for index, (name, _, _) in enumerate(images.held_points()):
        setting = runs[index]
        point = first + index
        assert runs[index + 1].startswith(f"{point} {point} 1\n"), name
        for column in range(images.SIZE):
            assert f"alter vhold_{column} dc = v(col_{column})[{images.lit_point(name)}]" in setting
            if index == 0:
                assert f"alter rhold_{column} = 1\n" in setting
        assert ("setplot $sweep" in setting) == (index > 0)
        assert runs[index + 1].split("\n")[1].startswith("wrdata image_held.txt ")


def test_lit_point_is_the_second():
    names = [(name, row) for name, _, row in images.points()]
    for name in images.DESELECT:
        index = images.lit_point(name)
        assert names[index] == names[index - 1] == (name, images.LIT_ROW)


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
