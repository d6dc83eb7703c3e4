"""Writes wrdata files of the pixel benches, photo.txt and hres.txt, for the figure scripts' tests."""
import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TEMP = 27.0
UT = BOLTZMANN * (TEMP + 273.15) / CHARGE

HRES_NAMES = ["i_dim", "i_bright", "qd1_dim", "qd2_dim", "qd1_bright", "qd2_bright",
              "gate1_dim", "gate2_dim", "dim", "bright", "vdd",
              "error1_dim", "error2_dim", "error1_bright", "error2_bright"]


def wrdata(path, sweep, columns):
    with open(path, "w") as handle:
        for index, x in enumerate(sweep):
            handle.write(" ".join(f"{x:.9e} {column[index]:.9e}" for column in columns) + "\n")
    return path


# PHOTO
# v = 0.7 - slope * d + bend * (d - 2)^2 over d = 0 .. 4 in steps of 1/per_decade. On the
# 17-point grid the mean of (d - 2)^2 is 1.5, so the fitted line keeps the slope and lies
# 1.5 bend above the curve's middle; the largest distance is 2.5 bend at both ends, and the
# swing is 4 slope: the log error is 62.5 bend / slope percent.
#
# BUMPS raise single points, {decade: volts}. With one bump of h at x_i the fitted line leaves
# h (1 - 1/17 - (x_i - 2)^2 / 25.5) at that point and moves every other point x_j by
# -h (1/17 + (x_i - 2)(x_j - 2) / 25.5), since the squares about the mean sum to 25.5.
def spoil(lines, bad, field=1):
    """Spoils the fourth line of a wrdata file in place: 'garbled' turns a number's exponent into
    a letter, 'nan' and 'inf' replace field FIELD, and 'sweep_apart' moves the sweep value written
    before the second vector by 1e-3. Returns whether BAD was one of these."""
    fields = lines[3].split()
    if bad == "garbled":
        lines[3] = lines[3].replace("e", "x", 1)
    elif bad in ("nan", "inf"):
        fields[field] = bad
        lines[3] = " ".join(fields)
    elif bad == "sweep_apart":
        fields[2] = f"{float(fields[2]) + 1e-3:.9e}"
        lines[3] = " ".join(fields)
    else:
        return False
    return True


def photo(path, slope=0.06, bend=0.0, per_decade=4, rising=False, first=0.0, last=4.0, bumps=None):
    count = round((last - first) * per_decade)
    decade = [first + index / per_decade for index in range(count + 1)]
    sign = -1 if rising else 1
    out = [0.7 - sign * slope * d + bend * (d - 2) ** 2 + (bumps or {}).get(d, 0.0) for d in decade]
    return wrdata(path, decade, [out, [1.2] * len(decade)])


# HRES
def tanh_curve(diff, isat, excess_pos, excess_neg):
    """I_sat tanh(dV / 2 U_T), raised linearly beyond 250 mV so that I(500)/I(250) is 1 + excess."""
    current = []
    for d in diff:
        excess = excess_pos if d >= 0 else excess_neg
        rise = 1 + excess * max(0.0, abs(d) - 0.25) / 0.25
        current.append(isat * math.tanh(d / (2 * UT)) * rise / math.tanh(0.25 / (2 * UT)))
    return current


def ratio(excess):
    """I(500)/I(250) of tanh_curve for one polarity."""
    return (1 + excess) * math.tanh(0.5 / (2 * UT)) / math.tanh(0.25 / (2 * UT))


def hres(path, ratios=None, qd_shift=None, error_shift=None, isat=1.2e-9, qd=5e-9, garble=None, gates=(0.80, 0.80)):
    """RATIOS: I(500)/I(250) - 1 for dim_pos, dim_neg, bright_pos, bright_neg. QD_SHIFT and
    ERROR_SHIFT: (column, relative change or volts) reached at V1 - V2 = +500 mV, growing
    linearly from zero at 0 V. GATES: the two cells' gates at the dimmest level, in volts, with
    VDD at 1.2 V and so the limit at 1.05 V."""
    ratios = dict(dict(dim_pos=0.04, dim_neg=0.04, bright_pos=0.04, bright_neg=0.04), **(ratios or {}))
    diff = [round(-0.5 + index * 0.025, 6) for index in range(41)]
    columns = {
        "i_dim": tanh_curve(diff, isat, ratios["dim_pos"], ratios["dim_neg"]),
        "i_bright": tanh_curve(diff, isat, ratios["bright_pos"], ratios["bright_neg"]),
        "gate1_dim": [gates[0]] * 41, "gate2_dim": [gates[1]] * 41,
        "dim": [0.69] * 41, "bright": [0.44] * 41, "vdd": [1.2] * 41,
    }
    for name in HRES_NAMES[2:6]:
        columns[name] = [qd] * 41
    for name in HRES_NAMES[11:15]:
        columns[name] = [-0.002] * 41
    if qd_shift:
        name, change = qd_shift
        columns[name] = [qd * (1 + change * max(d, 0) / 0.5) for d in diff]
    if error_shift:
        name, volts = error_shift
        columns[name] = [-0.002 + volts * max(d, 0) / 0.5 for d in diff]
    written = wrdata(path, diff, [columns[name] for name in HRES_NAMES])
    if garble:
        with open(path) as handle:
            lines = handle.read().splitlines()
        lines[garble[0]] = garble[1]
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    return written
