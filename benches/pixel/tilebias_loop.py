"""Loop gain of the tilebias cell's bias loop on the tile's vb load, from an AC run that breaks the
loop at the replica's gate, or at the amplifier's input for a second look."""

import cmath
import math
import os
import re
import subprocess
import sys

from bench_data import BenchError, main

LOADS = 16
VB_NETS = {"vb_0", "vb_1", "vb_2", "vb_3"}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# the net whose gates each break moves: the replica's gate, or the amplifier's inverting input
BREAKS = {"gate": "vb", "input": "replica"}

# the photoreceptor as blocks/pixel/photoreceptor.spice draws it, with the well capacitance that
# the photo bench adds
PHOTORECEPTOR = """xdiode{k} 0 dim{k} dpantenna w=10u l=10u
xload{k} vdd vb dim{k} 0 sg13_lv_nmos w=40u l=1u ng=4
idim{k} dim{k} 0 100p
cwell{k} dim{k} 0 29.85f"""

# The gates on the broken net go to loop_gate: 1e12 H from the net carries the operating point and
# opens the loop above a few mHz, and 1 F sets the gates to the AC source.
DECK = """tilebias loop gain on the tile's vb load
.include {header}
{cell}
vdd vdd 0 {vdd}
iiref vdd iref 5n
xbias vb iref vdd 0 loop_gate{extra} tilebias_loop
lbreak {net} loop_gate 1e12
cbreak loop_gate inject 1
vinject inject 0 dc 0 ac 1
cwiring vb 0 {wiring}
{loads}
.options gmin=1e-15
.control
set num_threads=1
ac dec 20 1 1e8
wrdata loop.txt v({net}) v(loop_gate)
.endc
.end
"""


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


# The vb wiring is given to the bench as a number, since signoff runs it apart from make; a test
# holds that number to the extracted tile.
def wiring_capacitance(path):
    """Every capacitor of the extracted tile with a terminal on vb_0 to vb_3, in F."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}")
    total = 0.0
    nets = set()
    for line in logical_lines(text):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise BenchError(f"{path}: can't read the capacitor '{line}'")
        touched = VB_NETS & {fields[1], fields[2]}
        if touched:
            total += spice_number(fields[3])
            nets |= touched
    if nets != VB_NETS:
        raise BenchError(f"{path} has no capacitor on {', '.join(sorted(VB_NETS - nets))}")
    return total


def extra_port(net):
    return "" if net == "vb" else " " + net


def open_cell(path, net):
    """The tilebias subcircuit of PATH as tilebias_loop, whose MOS gates on NET go to the port
    loop_gate instead, with NET a port too."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}")
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+tilebias\s", line, re.I)]
    if len(starts) != 1:
        raise BenchError(f"{path} holds {len(starts)} subcircuits tilebias, not one")
    start = starts[0]
    header = lines[start].split()
    if header[2:] != ["vb", "iref", "vdd", "vss"]:
        raise BenchError(f"{path}: tilebias has the ports {' '.join(header[2:])}, not vb iref vdd vss")
    cell = [f".subckt tilebias_loop vb iref vdd vss loop_gate{extra_port(net)}"]
    moved = 0
    for line in lines[start + 1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".ends":
            cell.append(".ends tilebias_loop")
            break
        if len(fields) > 5 and fields[0].lower().startswith("x") and fields[5] in MOS_MODELS and fields[2] == net:
            fields[2] = "loop_gate"
            moved += 1
            line = " ".join(fields)
        cell.append(line)
    else:
        raise BenchError(f"{path}: tilebias has no .ends")
    if moved == 0:
        raise BenchError(f"{path}: no MOS device of tilebias has its gate on {net}")
    return "\n".join(cell), moved


def read_loop(path):
    """Frequencies and the loop gain -v(net) / v(loop_gate) from the complex wrdata columns."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}")
    if len(lines) < 2:
        raise BenchError(f"{path} holds {len(lines)} points")
    points = []
    for number, line in enumerate(lines, 1):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path} line {number} holds a field that is not a number")
        if len(values) != 6 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number} is not two complex points")
        frequency, vb_re, vb_im, _, gate_re, gate_im = values
        gate = complex(gate_re, gate_im)
        if frequency <= 0 or gate == 0:
            raise BenchError(f"{path} line {number} has no frequency or no drive")
        points.append((frequency, -complex(vb_re, vb_im) / gate))
    return points


def margin(points):
    """Low-frequency gain in dB, the first crossing of unity gain in Hz and the phase margin in
    degrees there, the phase followed from the lowest frequency."""
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise BenchError("the frequencies do not rise")
    gain = abs(points[0][1])
    if gain <= 1:
        raise BenchError(f"the loop gain at {points[0][0]:g} Hz is {gain:.3g}, not above 1")
    if abs(cmath.phase(points[0][1])) > math.pi / 2:
        raise BenchError("the loop gain at the lowest frequency is not positive: the loop is not negative feedback")
    phase = cmath.phase(points[0][1])
    phases = [phase]
    for (_, a), (_, b) in zip(points, points[1:]):
        step = cmath.phase(b / a)
        phase += step
        phases.append(phase)
    for index in range(1, len(points)):
        (f1, t1), (f2, t2) = points[index - 1], points[index]
        if abs(t1) >= 1 > abs(t2):
            fraction = math.log(abs(t1)) / (math.log(abs(t1)) - math.log(abs(t2)))
            crossing = math.exp(math.log(f1) + fraction * (math.log(f2) - math.log(f1)))
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return 20 * math.log10(gain), crossing, 180 + math.degrees(phase)
    raise BenchError(f"the loop gain does not fall through 1 below {points[-1][0]:g} Hz")


def figures(argv):
    if len(argv) not in (2, 3) or (len(argv) == 3 and argv[2] not in BREAKS):
        raise BenchError("usage: tilebias_loop.py WIRING [gate|input]")
    net = BREAKS[argv[2] if len(argv) == 3 else "gate"]
    names = {name: os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")}
    missing = [name for name, value in names.items() if not value]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    wiring = spice_number(argv[1])
    if wiring <= 0:
        raise BenchError(f"the vb wiring '{argv[1]}' is not a capacitance above zero")
    cell, moved = open_cell(names["SIGNOFF_NETLIST"], net)
    loads = "\n".join(PHOTORECEPTOR.format(k=k) for k in range(LOADS))
    folder = names["SIGNOFF_DIR"]
    deck = os.path.join(folder, "loop.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=names["SIGNOFF_HEADER"], cell=cell, vdd=names["SIGNOFF_VDD"],
                                 wiring=f"{wiring:.6g}", loads=loads, net=net, extra=extra_port(net)))
    result = subprocess.run(["ngspice", "-b", "-o", "loop.log", "loop.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = os.path.join(folder, "loop.log")
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M | re.I):
        raise BenchError(f"ngspice failed on {deck}, see {log}")
    gain_db, crossing, phase_margin = margin(read_loop(os.path.join(folder, "loop.txt")))
    print(f"wiring_ff = {wiring * 1e15:.6g}")
    print(f"gates_moved = {moved}")
    print(f"loop_gain_db = {gain_db:.6g}")
    print(f"crossover_khz = {crossing / 1e3:.6g}")
    print(f"phase_margin_deg = {phase_margin:.6g}")


if __name__ == "__main__":
    main(figures)
