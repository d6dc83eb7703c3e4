"""The pixel as make draws it (build/gds/pixel.gds): each port and its partner on the opposite edge
lie at one position, so that the pixel abuts on all four sides without mirroring, and the lines
that cross the pixel reach both edges."""
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
PIXEL = ROOT / "build" / "gds" / "pixel.gds"
PITCH = 110.0
LAYERS = {1: (8, 0), 2: (10, 0), 4: (50, 0), 5: (67, 0)}
LABELS = {level: (layer, 25) for level, (layer, _) in LAYERS.items()}
# port on one edge, its partner on the opposite edge, and the axis along which both lie
PARTNERS = [("e", "right", "w", "left"), ("n", "top", "s", "bottom"), ("ne", "top", "ft", "bottom"),
            ("ft", "right", "sw", "left")]
# nets drawn from edge to edge, each with its level; the half connections are not, as each half
# is a net of its own
CROSSING = [("sel", 4), ("selb", 4), ("vref", 4), ("vb", 4), ("ib", 4), ("ibg", 4), ("ibo", 4),
            ("col", 2), ("vdd", 5)]


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def labels(layout):
    """{name: [(level, edge, x, y)]} of the top cell's labels, on the label layers only."""
    top = layout.top_cell()
    found = {}
    for level, (layer, datatype) in LABELS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                x, y = shape.text.x * layout.dbu, shape.text.y * layout.dbu
                found.setdefault(shape.text.string, []).append((level, edge_of(x, y), x, y))
    return found


def edge_of(x, y):
    near = {"left": x, "right": PITCH - x, "bottom": y, "top": PITCH - y}
    edge = min(near, key=near.get)
    return edge if near[edge] <= 0.5 else "inside"


def position(found, name, edge):
    """The position along EDGE of NAME's label on it; fails when there is not exactly one."""
    at = [(x, y) for _, e, x, y in found.get(name, []) if e == edge]
    if len(at) != 1:
        raise AssertionError(f"{name}: {len(at)} labels on the {edge} edge")
    x, y = at[0]
    return y if edge in ("left", "right") else x


def misaligned(layout):
    found = labels(layout)
    return [f"{a} on {ea} at {position(found, a, ea):.3f}, {b} on {eb} at {position(found, b, eb):.3f}"
            for a, ea, b, eb in PARTNERS
            if abs(position(found, a, ea) - position(found, b, eb)) > 0.001]


def reaches_both_edges(layout, level, horizontal, at):
    """Whether one merged shape of LEVEL runs through the pixel at AT from edge to edge."""
    index = layout.find_layer(*LAYERS[level])
    region = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    dbu = layout.dbu
    if horizontal:
        probe = db.Region(db.Box(0, round((at - 0.05) / dbu), round(PITCH / dbu), round((at + 0.05) / dbu)))
    else:
        probe = db.Region(db.Box(round((at - 0.05) / dbu), 0, round((at + 0.05) / dbu), round(PITCH / dbu)))
    return any(probe.inside(db.Region(polygon)).count() == 1 for polygon in region.each())


@pytest.fixture(scope="module")
def pixel():
    if not PIXEL.exists():
        pytest.fail(f"{PIXEL} is not built (make tile)")
    return read(PIXEL)


def test_partners_line_up(pixel):
    assert misaligned(pixel) == []


def test_crossing_lines_reach_both_edges(pixel):
    found = labels(pixel)
    missing = []
    for name, level in CROSSING:
        edge = [e for lv, e, _, _ in found[name] if lv == level][0]
        horizontal = edge in ("left", "right")
        if not reaches_both_edges(pixel, level, horizontal, position(found, name, edge)):
            missing.append(name)
    assert missing == []


def test_vss_rails_on_both_edges(pixel):
    assert reaches_both_edges(pixel, 1, True, 0.25)
    assert reaches_both_edges(pixel, 1, True, PITCH - 0.25)
    found = labels(pixel)
    assert sorted(y for _, _, _, y in found["vss"]) == [0.25, PITCH - 0.25]


# The check on planted copies: the partner moved, and a label lost.
def planted(pixel, name, edge, dx, dy, tmp_path):
    layout = read(PIXEL)
    top = layout.top_cell()
    for level, (layer, datatype) in LABELS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string == name \
                    and edge_of(shape.text.x * layout.dbu, shape.text.y * layout.dbu) == edge:
                if dx is None:
                    top.shapes(index).erase(shape)
                else:
                    shape.text = shape.text.moved(round(dx / layout.dbu), round(dy / layout.dbu))
    path = tmp_path / "pixel.gds"
    layout.write(str(path))
    return read(path)


def test_e_moved_is_caught(pixel, tmp_path):
    copy = planted(pixel, "e", "right", 0, 0.2, tmp_path)
    assert misaligned(copy) == ["e on right at 82.200, w on left at 82.000"]


def test_w_moved_is_caught(pixel, tmp_path):
    copy = planted(pixel, "w", "left", 0, 0.2, tmp_path)
    assert misaligned(copy) == ["e on right at 82.000, w on left at 82.200"]


def test_ft_lost_at_the_right_fails(pixel, tmp_path):
    copy = planted(pixel, "ft", "right", None, None, tmp_path)
    with pytest.raises(AssertionError, match="ft: 0 labels on the right edge"):
        misaligned(copy)


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        read(garbled)


def test_cut_line_is_caught(tmp_path):
    layout = read(PIXEL)
    top = layout.top_cell()
    index = layout.find_layer(*LAYERS[4])
    cut = db.Region(db.Box(round(50 / layout.dbu), round(73.5 / layout.dbu), round(50.5 / layout.dbu),
                           round(74.5 / layout.dbu)))
    kept = db.Region(top.begin_shapes_rec(index)).merged() - cut
    layout.flatten(top.cell_index(), -1, True)
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
    assert not reaches_both_edges(layout, 4, True, 74.0)
    assert reaches_both_edges(layout, 4, True, 75.0)
