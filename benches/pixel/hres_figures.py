"""Figures of the hres bench: saturation ratio and current, with the Q_d and drive checks."""

import math
import os

from bench_data import BenchError, at, data_path, main, read_columns

NAMES = ["i_dim", "i_bright", "qd1_dim", "qd2_dim", "qd1_bright", "qd2_bright",
         "gate1_dim", "gate2_dim", "dim", "bright", "vdd",
         "error1_dim", "error2_dim", "error1_bright", "error2_bright"]
QD = NAMES[2:6]
ERRORS = NAMES[11:15]
SHIFT_PCT = 5.0
GATE_ROOM = 0.15
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(argv):
    text = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise BenchError("the temperature is given neither as an argument nor in SIGNOFF_TEMP")
    try:
        temp = float(text)
    except ValueError:
        raise BenchError(f"the temperature '{text}' is not a number")
    return BOLTZMANN * (temp + 273.15) / CHARGE


def worst_shift(diff, values, path, name):
    """Largest departure in percent of VALUES from their value at V1 = V2, and where."""
    reference = at(diff, values, 0, path)
    if reference <= 0:
        raise BenchError(f"{name} is {reference:.4g} at V1 = V2")
    return max((abs(value / reference - 1) * 100, x) for x, value in zip(diff, values))


def figures(argv):
    path = data_path("hres.txt", argv)
    ut = thermal_voltage(argv)
    diff, columns = read_columns(path, NAMES)

    print("Q_d currents (nA) and follower errors x - node (mV)")
    print("  v1-v2_mv " + " ".join(f"{name:>13}" for name in QD + ERRORS))
    for index, x in enumerate(diff):
        print(f"  {x * 1e3:8.1f} " + " ".join(f"{columns[name][index] * 1e9:13.5g}" for name in QD)
              + " " + " ".join(f"{columns[name][index] * 1e3:13.4f}" for name in ERRORS))

    # Q_d of each cell, and the drive of its pass devices, against their values at V1 = V2.
    # A pass device shares its gate with Q_d and has its source at the node, not at x, so it
    # carries Q_d's current per unit times exp((x - node)/U_T).
    checks = []
    for current, error in zip(QD, ERRORS):
        drive = [i * math.exp(e / ut) for i, e in zip(columns[current], columns[error])]
        checks.append((worst_shift(diff, columns[current], path, current), current, "Q_d current"))
        checks.append((worst_shift(diff, drive, path, current), current, "pass device drive"))
    qd = max(check for check in checks if check[2] == "Q_d current")
    drive = max(check for check in checks if check[2] == "pass device drive")
    print(f"qd_shift_pct = {qd[0][0]:.6g}")
    print(f"drive_shift_pct = {drive[0][0]:.6g}")
    print(f"follower_error_mv = {max(abs(value) for name in ERRORS for value in columns[name]) * 1e3:.6g}")
    for (shift, x), name, what in (qd, drive):
        if shift > SHIFT_PCT:
            raise BenchError(f"the {what} of {name.replace('qd', 'cell ')} moves {shift:.2f} % from its value at "
                             f"V1 = V2 at V1 - V2 = {x * 1e3:.0f} mV, more than {SHIFT_PCT:g} %, so its bias is out of range")

    # gates at the dimmest level against VDD - 0.15 V
    vdd = at(diff, columns["vdd"], 0, path)
    for name in ("gate1_dim", "gate2_dim"):
        print(f"{name}_v = {at(diff, columns[name], 0, path):.6g}")
    gate, gate_name = max((max(columns[name]), name) for name in ("gate1_dim", "gate2_dim"))
    print(f"gate_limit_v = {vdd - GATE_ROOM:.6g}")
    print(f"gate_margin_mv = {(vdd - GATE_ROOM - gate) * 1e3:.6g}")
    if gate > vdd - GATE_ROOM:
        raise BenchError(f"{gate_name} reaches {gate:.4f} V at the dimmest level, above VDD - {GATE_ROOM:g} V "
                         f"= {vdd - GATE_ROOM:.4f} V (review finding R6)")

    # ratios, both polarities at both levels
    ratios = {}
    plateau = []
    for level in ("dim", "bright"):
        current = columns[f"i_{level}"]
        print(f"{level}_level_v = {at(diff, columns[level], 0, path):.6g}")
        for sign, label in ((1, "pos"), (-1, "neg")):
            quarter = at(diff, current, sign * 0.25, path) * sign
            half = at(diff, current, sign * 0.5, path) * sign
            if quarter <= 0 or half <= 0:
                raise BenchError(f"at the {level} level the current at {sign * 250:+d} mV and {sign * 500:+d} mV "
                                 f"does not follow the sign of V1 - V2 ({sign * quarter:.4g} A, {sign * half:.4g} A)")
            ratios[f"{level}_{label}"] = half / quarter
            plateau.append(quarter)
            print(f"ratio_{level}_{label} = {half / quarter:.6g}")
    worst_case = max(ratios, key=ratios.get)
    print(f"isat_na = {sum(plateau) / len(plateau) * 1e9:.6g}")
    print(f"worst ratio at {worst_case}")
    print(f"sat_ratio = {ratios[worst_case]:.6g}")


if __name__ == "__main__":
    main(figures)
