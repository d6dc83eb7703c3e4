"""Where the hres bench's bias checks hold against the gate bias: python3 vb_windows.py RUNS.

RUNS holds one folder for each corner and bias, CORNER_vbx_VOLTS, as signoff sim --at vbx=...
leaves them. A run passes when its post.log gives sat_ratio; the script prints, for each corner,
the passing biases and the photoreceptor's 100 pA level over them, or else the least of the
failing runs' worse shift, Q_d current or pass-device drive.
"""

import re
import sys
from pathlib import Path

FOLDER = re.compile(r"^(\w+?)_vbx_([0-9.]+)$")
SHIFTS = [re.compile(rf"^{name} = (\S+)$", re.M) for name in ("qd_shift_pct", "drive_shift_pct")]
LEVEL = re.compile(r"^dim_level_v = (\S+)$", re.M)


class WindowError(Exception):
    pass


def read_runs(folder):
    runs = {}
    for path in sorted(Path(folder).iterdir()):
        match = FOLDER.match(path.name)
        if not match:
            raise WindowError(f"{path.name} is not a CORNER_vbx_VOLTS run folder")
        post = path / "post.log"
        if not post.is_file():
            raise WindowError(f"{path.name} has no post.log")
        text = post.read_text()
        bias = float(match.group(2))
        if "sat_ratio =" in text:
            level = LEVEL.search(text)
            if not level:
                raise WindowError(f"{path.name} passed but gives no dim_level_v")
            runs.setdefault(match.group(1), []).append((bias, True, float(level.group(1))))
        else:
            shifts = [pattern.search(text) for pattern in SHIFTS]
            if not all(shifts):
                raise WindowError(f"{path.name} neither passed nor gives both shifts")
            worst = max(float(shift.group(1)) for shift in shifts)
            runs.setdefault(match.group(1), []).append((bias, False, worst))
    if not runs:
        raise WindowError(f"{folder} holds no runs")
    return runs


def windows(runs):
    lines = []
    for corner in sorted(runs):
        points = sorted(runs[corner])
        passed = [point for point in points if point[1]]
        if passed:
            lines.append(f"{corner}.vb_v = {passed[0][0]:.4g} to {passed[-1][0]:.4g}, "
                         f"level_100p_v = {passed[0][2]:.4g} to {passed[-1][2]:.4g}, runs {len(passed)} of {len(points)}")
        else:
            least = min(points, key=lambda point: point[2])
            lines.append(f"{corner}.vb_v = none; least worse shift {least[2]:.4g} % at vb {least[0]:.4g} V")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: vb_windows.py RUNS", file=sys.stderr)
        return 2
    try:
        lines = windows(read_runs(argv[1]))
    except (OSError, WindowError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
