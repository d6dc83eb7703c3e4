"""Writes the tilebias benches' inputs for their figure scripts' tests: the operating point that
tilebias.sp writes, an extracted tile's capacitors, a tilebias subcircuit and a loop gain."""
import cmath
import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def point(vdd=1.2, temp=27.0, level_offset=0.0, step_factor=1.0, replica_offset=-2.5e-4):
    """An operating point whose level lies LEVEL_OFFSET volts from 13/27 VDD and whose dim level
    lies STEP_FACTOR times U_T ln 50 above it."""
    level = vdd * 13 / 27 + level_offset
    dim = level + step_factor * thermal_voltage(temp) * math.log(50)
    return {"vdd": vdd, "vb": level + 0.021, "level": level, "replica": level + replica_offset,
            "dim": dim, "bright": level - 0.145, "supply_ua": 0.698}


def operating_point(path, values, lines=1, garble=None):
    """tilebias.txt as ngspice's wrdata writes an operating point: each vector after VDD, the
    vector wrdata takes as its scale."""
    names = ["vdd", "vb", "level", "replica", "dim", "bright", "supply_ua"]
    line = " ".join(f"{values['vdd']:.10e} {values[name]:.10e}" for name in names)
    text = "\n".join([line] * lines) + "\n"
    if garble:
        text = text.replace(garble[0], garble[1], 1)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def tile_capacitors(path, nets=("vb_0", "vb_1", "vb_2", "vb_3"), value="1e-13", extra=""):
    """An extracted tile with one capacitor from each of NETS to vss, one between vb_0 and ib_0,
    and one that touches no vb line."""
    lines = ["* tile_4x4, extracted by Magic", ".subckt tile_4x4 vb_0 vb_1 vb_2 vb_3 ib_0 vss"]
    lines += [f"Cw{index} {net} vss {value}" for index, net in enumerate(nets)]
    lines += ["Cw10 ib_0 vb_0 2f", "Cw11 ib_0 vss 5e-13", extra, ".ends tile_4x4"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


CELL = """* tilebias, extracted by Magic
.subckt tilebias vb iref vdd vss
X0 net_1 level vss rhigh l=20u w=0.5u b=0
X1 vdd vb replica vss sg13_lv_nmos w=10u l=1u
X2 replica vb vdd vss sg13_lv_nmos
+ w=10u l=1u
X3 xb_minus_load replica xb_minus_mid vss sg13_lv_nmos w=8u l=1u
X4 vb xb_turn xb_sink_mid vss sg13_lv_nmos w=8u l=2u
C0 vb vss 1f
.ends tilebias
"""


def cell(path, text=CELL):
    with open(path, "w") as handle:
        handle.write(text)
    return path


def loop_gain(gain=100.0, poles=(1e3, 1e5), sign=1.0, start=1.0, stop=1e8, per_decade=20):
    """{frequency: T} of T = SIGN GAIN / ((1 + jf/p1)(1 + jf/p2))."""
    count = round(math.log10(stop / start) * per_decade)
    result = []
    for index in range(count + 1):
        frequency = start * 10 ** (index / per_decade)
        value = sign * gain
        for pole in poles:
            value /= 1 + 1j * frequency / pole
        result.append((frequency, value))
    return result


def two_pole_margin(gain, poles):
    """Crossover and phase margin of loop_gain in closed form: |T| = 1 where
    (1 + x/p1^2)(1 + x/p2^2) = gain^2 for x = f^2."""
    p1, p2 = poles
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - gain ** 2
    x = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    f = math.sqrt(x)
    return f, 180 - math.degrees(math.atan(f / p1) + math.atan(f / p2))


def loop_file(path, points, net_scale=1.0):
    """loop.txt as wrdata writes v(net) and v(loop_gate) of an AC run, the gate driven at 1 V."""
    with open(path, "w") as handle:
        for frequency, value in points:
            returned = -value * net_scale
            handle.write(f"{frequency:.10e} {returned.real:.10e} {returned.imag:.10e} "
                         f"{frequency:.10e} {net_scale:.10e} {0.0:.10e}\n")
    return path
