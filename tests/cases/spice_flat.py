"""Flattens a SPICE subcircuit into devices on global nets, and checks the hres network of a tile."""
import re
from collections import defaultdict
from pathlib import Path

LEAVES = {"sg13_lv_nmos", "sg13_lv_pmos", "dpantenna"}
HALVES = ("e", "w", "n", "s", "ne", "sw")
PAIRS = {"e": "w", "w": "e", "n": "s", "s": "n", "ne": "sw", "sw": "ne"}
STEPS = {"e": (0, 1), "w": (0, -1), "n": (1, 0), "s": (-1, 0), "ne": (1, 1), "sw": (-1, -1)}
PASS = re.compile(r"^xpass_(\w+?)_([ab])$")
CELL = re.compile(r"^xr(\d+)c(\d+)$")


class SpiceError(Exception):
    pass


def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"{source}:{number}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


# Subcircuits by name, each a list of ports and a list of instances (name, nets, model).
def parse(text, source="deck"):
    subcircuits = {}
    current = None
    for number, line in logical_lines(text, source):
        words = line.split()
        where = f"{source}:{number}"
        if words[0] == ".subckt":
            if current is not None:
                raise SpiceError(f"{where}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise SpiceError(f"{where}: .subckt without a name")
            current = words[1]
            if current in subcircuits:
                raise SpiceError(f"{where}: subcircuit {current} is defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            if len(set(ports)) != len(ports):
                raise SpiceError(f"{where}: subcircuit {current} names a port twice")
            subcircuits[current] = {"ports": ports, "instances": []}
        elif words[0] == ".ends":
            if current is None:
                raise SpiceError(f"{where}: .ends without .subckt")
            if len(words) > 1 and words[1] != current:
                raise SpiceError(f"{where}: .ends {words[1]} closes .subckt {current}")
            current = None
        elif words[0] == ".end":
            break
        elif words[0].startswith("x"):
            if current is None:
                raise SpiceError(f"{where}: instance {words[0]} outside a subcircuit")
            terms = [word for word in words[1:] if "=" not in word]
            if len(terms) < 2:
                raise SpiceError(f"{where}: instance {words[0]} has no nets")
            subcircuits[current]["instances"].append((words[0], terms[:-1], terms[-1]))
        else:
            raise SpiceError(f"{where}: line '{words[0]}' is not a subcircuit or an instance")
    if current is not None:
        raise SpiceError(f"{source}: .subckt {current} has no .ends")
    return subcircuits


def read(paths):
    subcircuits = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise SpiceError(f"can't read {path}: {error.strerror}") from None
        for name, body in parse(text, str(path)).items():
            if name in subcircuits:
                raise SpiceError(f"{path}: subcircuit {name} is defined twice")
            subcircuits[name] = body
    return subcircuits


# Leaf devices of TOP as (path, model, nets). A net inside an instance is named by its path
# (xr1c1.xhres.vg) and a port of TOP by its own name.
def flatten(subcircuits, top, leaves=LEAVES):
    if top not in subcircuits:
        raise SpiceError(f"no subcircuit {top}")
    devices = []

    def expand(name, prefix, nets, stack):
        body = subcircuits[name]
        local = dict(zip(body["ports"], nets))
        for instance, terms, model in body["instances"]:
            mapped = [local.get(term, prefix + term) for term in terms]
            path = prefix + instance
            if model in leaves:
                devices.append((path, model, mapped))
            elif model not in subcircuits:
                raise SpiceError(f"instance {path} of {name} calls an unknown subcircuit {model}")
            elif model in stack:
                raise SpiceError(f"instance {path} calls {model} inside itself")
            elif len(terms) != len(subcircuits[model]["ports"]):
                raise SpiceError(f"instance {path} has {len(terms)} nets, "
                                 f"{model} has {len(subcircuits[model]['ports'])} ports")
            else:
                expand(model, path + ".", mapped, stack | {model})

    expand(top, "", subcircuits[top]["ports"], {top})
    return devices


# PASS DEVICES
# Each hres pass device as (cell, half, drain, node), the cell (row, column) taken from the
# xr{ROW}c{COLUMN} instance and the node from the source of the device's lower half.
def pass_devices(devices):
    drains = {}
    sources = {}
    for path, _, nets in devices:
        parts = path.split(".")
        match = PASS.match(parts[-1])
        if not match:
            continue
        cell = CELL.match(parts[0])
        if not cell:
            raise SpiceError(f"pass device {path} is not inside an xr{{ROW}}c{{COLUMN}} instance")
        key = (int(cell[1]), int(cell[2])), match[1], ".".join(parts[:-1])
        if match[2] == "b":
            drains[key] = nets[0]
        else:
            sources[key] = nets[2]
    found = []
    for key, drain in sorted(drains.items()):
        if key not in sources:
            raise SpiceError(f"pass device {key[2]}.xpass_{key[1]}_b has no lower half")
        found.append((key[0], key[1], drain, sources[key]))
    return found


def on_nets(found):
    nets = defaultdict(list)
    for cell, half, drain, _ in found:
        nets[drain].append((cell, half))
    return dict(nets)


# Connections (nets of two pass devices) at each network node, by the node's cell.
def connections_at(found):
    nets = on_nets(found)
    counts = defaultdict(int)
    for cell, _, drain, _ in found:
        counts.setdefault(cell, 0)
        if len(nets[drain]) == 2:
            counts[cell] += 1
    return dict(counts)


def expected_connections(rows, columns):
    expected = {}
    for row in range(rows):
        for column in range(columns):
            expected[(row, column)] = sum(
                0 <= row + step[0] < rows and 0 <= column + step[1] < columns for step in STEPS.values())
    return expected


def name(cell, half=None):
    text = f"r{cell[0]}c{cell[1]}"
    return f"{text}_{half}" if half else text


# The problems of the tile's network, none when every interior connection holds exactly two
# pass devices of facing halves and every edge half one.
def network_problems(devices, rows, columns):
    found = pass_devices(devices)
    if not found:
        return ["no hres pass devices in the netlist"]
    problems = []
    cells = {(row, column) for row in range(rows) for column in range(columns)}
    halves = defaultdict(set)
    nodes = defaultdict(set)
    for cell, half, _, node in found:
        if half not in HALVES:
            problems.append(f"pass device of unknown half {half} in {name(cell)}")
        if half in halves[cell]:
            problems.append(f"{name(cell)} has two pass devices on half {half}")
        halves[cell].add(half)
        nodes[node].add(cell)
    for cell in sorted(cells):
        missing = [half for half in HALVES if half not in halves.get(cell, set())]
        if missing:
            problems.append(f"{name(cell)} lacks the pass devices of {' '.join(missing)}")
    for cell in sorted(set(halves) - cells):
        problems.append(f"{name(cell)} is outside a {columns}x{rows} tile")
    for node, owners in sorted(nodes.items()):
        if len(owners) > 1:
            problems.append(f"node {node} is shared by {' '.join(name(cell) for cell in sorted(owners))}")

    nets = on_nets(found)
    for net, members in sorted(nets.items()):
        members = sorted(members)
        labels = " ".join(name(*member) for member in members)
        if len(members) > 2:
            problems.append(f"net {net} holds {len(members)} pass devices ({labels})")
        elif len(members) == 2:
            (first, first_half), (second, second_half) = members
            step = STEPS.get(first_half)
            if PAIRS.get(first_half) != second_half:
                problems.append(f"net {net} joins {labels}, not facing halves")
            elif (first[0] + step[0], first[1] + step[1]) != second:
                problems.append(f"net {net} joins {labels}, not neighbours")
        else:
            cell, half = members[0]
            step = STEPS.get(half, (0, 0))
            neighbour = (cell[0] + step[0], cell[1] + step[1])
            if neighbour in cells:
                problems.append(
                    f"net {net} holds {name(cell, half)} alone, but {name(neighbour)} is its neighbour")

    counts = connections_at(found)
    for cell, expected in sorted(expected_connections(rows, columns).items()):
        if counts.get(cell, 0) != expected:
            problems.append(f"node {name(cell)} has {counts.get(cell, 0)} connections, expected {expected}")
    return problems


def check(paths, top, rows, columns):
    return network_problems(flatten(read(paths), top), rows, columns)
