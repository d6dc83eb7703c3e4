"""Figures of the tilebias bench: the bias, the level and the photoreceptor levels, with their hand figures."""

import math
import os

from bench_data import BenchError, data_path, main, read_columns

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# the divider's units below the level and in all, and the reference against the dim photocurrent
BELOW = 13
UNITS = 27
REFERENCE = 5e-9
DIM = 100e-12

# At tt the level must lie within LEVEL_TOLERANCE of 13/27 VDD, and the dim photoreceptor's step
# above it within LOG_TOLERANCE of U_T ln(5 nA / 100 pA), which a factor of 2 in the log term
# (50 %) breaks.
LEVEL_TOLERANCE = 1e-3
LOG_TOLERANCE = 0.25

NAMES = ["vdd", "vb", "level", "replica", "dim", "bright", "supply_ua"]


def environment_number(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"{name} is '{value}', not a number")


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def hand(vdd, level, dim, temp):
    """The level as the divider gives it and the dim photoreceptor's step above it, each with the
    bench's departure from it."""
    level_hand = vdd * BELOW / UNITS
    step_hand = thermal_voltage(temp) * math.log(REFERENCE / DIM)
    return {
        "level_hand_v": level_hand,
        "level_hand_error_mv": (level - level_hand) * 1e3,
        "dim_step_mv": (dim - level) * 1e3,
        "dim_step_hand_mv": step_hand * 1e3,
        "dim_step_hand_error_pct": ((dim - level) / step_hand - 1) * 100,
    }


def check(found):
    if abs(found["level_hand_error_mv"]) > LEVEL_TOLERANCE * 1e3:
        raise BenchError(f"the level is {found['level_hand_error_mv']:.4g} mV from {BELOW}/{UNITS} VDD, "
                         f"more than {LEVEL_TOLERANCE * 1e3:g} mV")
    if abs(found["dim_step_hand_error_pct"]) > LOG_TOLERANCE * 100:
        raise BenchError(f"the dim photoreceptor's step above the level is {found['dim_step_mv']:.4g} mV, "
                         f"{found['dim_step_hand_error_pct']:.3g} % from U_T ln(5 nA / 100 pA), "
                         f"more than {LOG_TOLERANCE * 100:g} %")


def figures(argv):
    path = data_path("tilebias.txt", argv)
    temp = environment_number("SIGNOFF_TEMP")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set")
    _, columns = read_columns(path, NAMES)
    if len(columns["vdd"]) != 1:
        raise BenchError(f"{path} holds {len(columns['vdd'])} lines, not the one of an operating point")
    point = {name: values[0] for name, values in columns.items()}
    vdd = point["vdd"]
    if not 0 < point["level"] < vdd or not 0 < point["dim"] < vdd:
        raise BenchError(f"{path}: level {point['level']:.4g} V or dim level {point['dim']:.4g} V "
                         f"is not between 0 and VDD {vdd:.4g} V")

    print(f"vb_v = {point['vb']:.6g}")
    print(f"level_v = {point['level']:.6g}")
    print(f"replica_error_mv = {(point['replica'] - point['level']) * 1e3:.6g}")
    print(f"dim_v = {point['dim']:.6g}")
    print(f"bright_v = {point['bright']:.6g}")
    print(f"supply_ua = {point['supply_ua']:.6g}")
    found = hand(vdd, point["level"], point["dim"], temp)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if corner == "tt":
        check(found)


if __name__ == "__main__":
    main(figures)
