"""Writes the 4x4 tile on extracted pixels, for the image bench:
python3 benches/pixel/extracted_tile.py EXTRACTED_PIXEL TILE OUT

EXTRACTED_PIXEL is the pixel as `signoff extract` writes it, one flat subcircuit whose devices
are renumbered. The image bench reads the row switch's current as
@n.<pixel>.xoutamp.xswitch.nsg13_lv_pmos[ide], the path of the schematic, so the one
sg13_lv_pmos from `col` with its gate on `selb` is moved, with its extracted sizes, into a
subcircuit `pixel_row_switch` of that one device, placed in the pixel as `xoutamp`. Nothing else
of the extracted netlist changes. TILE (blocks/pixel/tile_4x4.spice) follows it unchanged.
Exits 1 with a message when the pixel's subcircuit, its ports or exactly one such switch is not
there."""

import sys
from pathlib import Path

WRAPPER = "pixel_row_switch"


class Refused(Exception):
    pass


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise Refused("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def pixel_block(lines):
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "pixel"]]
    if len(starts) != 1:
        raise Refused(f"the netlist holds {len(starts)} subcircuits named pixel, not one")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        words = lines[end].lower().split()
        if words[:1] == [".ends"]:
            return start, end
        if words[:1] == [".subckt"]:
            break
    raise Refused("the pixel's subcircuit has no .ends")


def rewrite(text):
    lines = logical_lines(text)
    start, end = pixel_block(lines)
    ports = lines[start].split()[2:]
    for port in ("col", "selb", "vdd"):
        if port not in ports:
            raise Refused(f"the pixel's subcircuit has no port {port}")
    switches = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5] == "sg13_lv_pmos" \
                and words[1] == "col" and words[2] == "selb":
            switches.append(index)
    if len(switches) != 1:
        raise Refused(f"the pixel holds {len(switches)} sg13_lv_pmos from col with its gate on selb, not one")
    index = switches[0]
    words = lines[index].split()
    drain, gate, source, bulk = words[1:5]
    params = " ".join(words[6:])
    wrapper = [f".subckt {WRAPPER} d g s b",
               f"xswitch d g s b sg13_lv_pmos {params}".rstrip(),
               f".ends {WRAPPER}"]
    lines[index] = f"xoutamp {drain} {gate} {source} {bulk} {WRAPPER}"
    return "\n".join(wrapper + lines[start:end + 1]) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: extracted_tile.py EXTRACTED_PIXEL TILE OUT", file=sys.stderr)
        return 2
    pixel_path, tile_path, out_path = (Path(arg) for arg in argv[1:])
    try:
        pixel = rewrite(pixel_path.read_text())
        tile = tile_path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        print(f"extracted_tile: {error}", file=sys.stderr)
        return 1
    except Refused as error:
        print(f"extracted_tile: {pixel_path}: {error}", file=sys.stderr)
        return 1
    if ".subckt tile_4x4" not in tile.lower():
        print(f"extracted_tile: {tile_path} holds no subcircuit tile_4x4", file=sys.stderr)
        return 1
    header = (f"* Written by benches/pixel/extracted_tile.py from {pixel_path} and {tile_path}; "
              "the extracted pixel with its row switch in a subcircuit of its own.\n")
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(header + pixel + tile)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
