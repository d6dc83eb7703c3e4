import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "pixel"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import spice_flat as flat  # noqa: E402
import tile_cases as cases  # noqa: E402

DECKS = [BLOCK / f"{cell}.spice" for cell in cases.CELLS]

# Connections at each node of the 4x4 tile, row 3 at the top.
NODES = [
    [2, 4, 4, 3],
    [4, 6, 6, 4],
    [4, 6, 6, 4],
    [3, 4, 4, 2],
]


@pytest.fixture(scope="module")
def tile():
    found = flat.pass_devices(flat.flatten(flat.read(DECKS), "tile_4x4"))
    return found, flat.on_nets(found)


def broken(tmp_path, edit):
    return flat.check(cases.write(edit(cases.committed()), tmp_path), "tile_4x4", 4, 4)


# COMMITTED TILE
def test_tile_passes():
    assert flat.check(DECKS, "tile_4x4", 4, 4) == []


def test_pass_devices(tile):
    found, _ = tile
    assert len(found) == 96
    assert Counter(half for _, half, _, _ in found) == {half: 16 for half in flat.HALVES}


def test_interior_connections(tile):
    _, nets = tile
    joined = {net: members for net, members in nets.items() if len(members) == 2}
    kinds = Counter(frozenset(half for _, half in members) for members in joined.values())
    assert len(joined) == 33
    assert kinds == {frozenset("ew"): 12, frozenset("ns"): 12, frozenset({"ne", "sw"}): 9}


def test_open_halves(tile):
    _, nets = tile
    alone = Counter(members[0][1] for members in nets.values() if len(members) == 1)
    assert sum(alone.values()) == 30
    assert alone == {"e": 4, "w": 4, "n": 4, "s": 4, "ne": 7, "sw": 7}


def test_no_net_above_two(tile):
    _, nets = tile
    assert max(len(members) for members in nets.values()) == 2


def test_connections_at_nodes(tile):
    found, _ = tile
    counts = flat.connections_at(found)
    assert [[counts[(row, column)] for column in range(4)] for row in reversed(range(4))] == NODES
    assert flat.expected_connections(4, 4) == counts


# The right-hand diagonal runs through r3c3's feed-through to the edge and holds one device.
def test_right_edge_diagonal(tile):
    _, nets = tile
    assert nets["d_r2c3"] == [((2, 3), "ne")]
    assert nets["d_r0c0"] == [((0, 0), "ne"), ((1, 1), "sw")]


# BROKEN TILES
def test_split_feed_through(tmp_path):
    problems = broken(tmp_path, cases.split_feed_through)
    assert "net d_r0c0 holds r0c0_ne alone, but r1c1 is its neighbour" in problems
    assert "net u_d_r0c0 holds r1c1_sw alone, but r0c0 is its neighbour" in problems
    assert "node r1c1 has 4 connections, expected 6" in problems


def test_mirrored_rows(tmp_path):
    problems = broken(tmp_path, cases.mirrored_rows)
    assert "net d_r0c0 joins r0c0_ne r1c1_ne, not facing halves" in problems
    assert "net d_r1c1 joins r1c1_sw r2c2_sw, not facing halves" in problems


def test_open_joint(tmp_path):
    problems = broken(tmp_path, cases.open_joint)
    assert problems == [
        "net h_r1c1 holds r1c2_w alone, but r1c1 is its neighbour",
        "net r1c1_e holds r1c1_e alone, but r1c2 is its neighbour",
        "node r1c1 has 5 connections, expected 6",
        "node r1c2 has 5 connections, expected 6",
    ]


def test_three_on_net(tmp_path):
    problems = broken(tmp_path, cases.three_on_net)
    assert "net h_r1c1 holds 3 pass devices (r1c1_e r1c1_n r1c2_w)" in problems


# Pass devices of a one-row tile whose drains are given by half, the rest on nets of their own.
def row_devices(columns, drains):
    devices = []
    for column in range(columns):
        prefix = f"xr0c{column}.xhres."
        for half in flat.HALVES:
            drain = drains.get((column, half), f"r0c{column}_{half}")
            middle = prefix + half
            devices.append((prefix + f"xpass_{half}_a", "sg13_lv_nmos", [middle, "vg", prefix + "node", "vss"]))
            devices.append((prefix + f"xpass_{half}_b", "sg13_lv_nmos", [drain, "vg", middle, "vss"]))
    return devices


# A joint and a bad joint with their devices listed in both orders, so the check does not
# depend on which device comes first.
@pytest.mark.parametrize("order", [1, -1])
def test_joint_either_order(order):
    good = row_devices(2, {(0, "e"): "joint", (1, "w"): "joint"})[::order]
    assert flat.network_problems(good, 1, 2) == []
    facing = row_devices(2, {(0, "e"): "joint", (1, "e"): "joint", (1, "w"): "west"})[::order]
    assert flat.network_problems(facing, 1, 2) == [
        "net joint joins r0c0_e r0c1_e, not facing halves",
        "net west holds r0c1_w alone, but r0c0 is its neighbour",
    ]


@pytest.mark.parametrize("rows, columns", [(1, 1), (1, 3), (2, 3), (3, 2)])
def test_expected_small(rows, columns):
    expected = flat.expected_connections(rows, columns)
    joints = (columns - 1) * rows + columns * (rows - 1) + (columns - 1) * (rows - 1)
    assert sum(expected.values()) == 2 * joints


# BAD INPUT
def test_unknown_subcircuit(tmp_path):
    with pytest.raises(flat.SpiceError, match="instance xr0c0 of tile_4x4 calls an unknown subcircuit pixl"):
        broken(tmp_path, cases.unknown_cell)


def test_truncated(tmp_path):
    with pytest.raises(flat.SpiceError, match=r"tile_4x4.spice: .subckt tile_4x4 has no .ends"):
        broken(tmp_path, cases.truncated)


def test_missing_file(tmp_path):
    with pytest.raises(flat.SpiceError, match="can't read .*tile_4x4.spice"):
        flat.check(DECKS[:3] + [tmp_path / "tile_4x4.spice"], "tile_4x4", 4, 4)


def test_missing_top():
    with pytest.raises(flat.SpiceError, match="no subcircuit tile_8x8"):
        flat.check(DECKS, "tile_8x8", 8, 8)


def test_wrong_port_count(tmp_path):
    def edit(decks):
        decks["tile_4x4"] = decks["tile_4x4"].replace(" vdd vss pixel\n", " vss pixel\n", 1)
        return decks

    with pytest.raises(flat.SpiceError, match="instance xr0c0 has 16 nets, pixel has 17 ports"):
        broken(tmp_path, edit)


def test_garbled_line(tmp_path):
    def edit(decks):
        decks["tile_4x4"] = decks["tile_4x4"].replace("xr2c2", "r2c2", 1)
        return decks

    with pytest.raises(flat.SpiceError, match="line 'r2c2' is not a subcircuit or an instance"):
        broken(tmp_path, edit)


def test_no_pass_devices(tmp_path):
    assert flat.check(DECKS[:1], "photoreceptor", 1, 1) == ["no hres pass devices in the netlist"]
