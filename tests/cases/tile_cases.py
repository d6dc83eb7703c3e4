"""Writes broken copies of the pixel and the 4x4 tile, edited from the committed decks."""
from pathlib import Path

BLOCK = Path(__file__).resolve().parent.parent.parent / "blocks" / "pixel"
CELLS = ("photoreceptor", "hres", "follower", "outamp", "pixel", "tile_4x4")


def committed():
    return {cell: (BLOCK / f"{cell}.spice").read_text() for cell in CELLS}


def pixel_ports(decks):
    for line in decks["pixel"].splitlines():
        if line.startswith(".subckt pixel "):
            return line.split()[2:]
    raise ValueError("no .subckt pixel line")


# Rewrites each instance line of the tile through EDIT(row, column, nets by port).
def edit_instances(decks, edit):
    ports = pixel_ports(decks)
    lines = []
    for line in decks["tile_4x4"].splitlines():
        words = line.split()
        if words and words[0].startswith("xr") and "c" in words[0]:
            row, column = map(int, words[0][2:].split("c"))
            nets = dict(zip(ports, words[1:-1]))
            order = edit(row, column, nets) or ports
            line = " ".join([words[0], *(nets[port] for port in order), words[-1]])
        lines.append(line)
    decks["tile_4x4"] = "\n".join(lines) + "\n"
    return decks


def write(decks, folder):
    paths = []
    for cell in CELLS:
        path = Path(folder) / f"{cell}.spice"
        path.write_text(decks[cell])
        paths.append(path)
    return paths


# BROKEN TILES
# The feed-through as two ports, ft from the south cell's ne and ftn to the north-east
# cell's sw, with nothing between them inside the pixel.
def split_feed_through(decks):
    ports = pixel_ports(decks)
    order = ports[:ports.index("ft") + 1] + ["ftn"] + ports[ports.index("ft") + 1:]

    def edit(row, column, nets):
        nets["ftn"] = "u_" + nets["ft"]
        if nets["sw"].startswith("d_"):
            nets["sw"] = "u_" + nets["sw"]
        return order

    edit_instances(decks, edit)
    decks["pixel"] = decks["pixel"].replace(" ".join(ports), " ".join(order), 1)
    return decks


# Every odd row mirrored, so that its e and w, and its ne and sw, change places.
def mirrored_rows(decks):
    def edit(row, column, nets):
        if row % 2:
            nets["e"], nets["w"] = nets["w"], nets["e"]
            nets["ne"], nets["sw"] = nets["sw"], nets["ne"]

    return edit_instances(decks, edit)


# The e half of r1c1 on a net of its own, so r1c2's w is left alone on h_r1c1.
def open_joint(decks):
    def edit(row, column, nets):
        if (row, column) == (1, 1):
            nets["e"] = "r1c1_e"

    return edit_instances(decks, edit)


# The n half of r1c1 on h_r1c1 as well, so that net holds three pass devices.
def three_on_net(decks):
    def edit(row, column, nets):
        if (row, column) == (1, 1):
            nets["n"] = nets["e"]

    return edit_instances(decks, edit)


def unknown_cell(decks):
    decks["tile_4x4"] = decks["tile_4x4"].replace(" vdd vss pixel\n", " vdd vss pixl\n", 1)
    return decks


def truncated(decks):
    decks["tile_4x4"] = decks["tile_4x4"].split(".ends")[0]
    return decks
