"""Columns of an ngspice wrdata file, for the pixel benches' figure scripts."""

import math
import os
import sys


class BenchError(Exception):
    pass


def data_path(name, argv):
    if len(argv) > 1:
        return argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError(f"no file given and SIGNOFF_DIR is not set, so {name} can't be found")
    return os.path.join(folder, name)


def read_columns(path, names):
    """One list of floats for the sweep and one for each name. wrdata writes the sweep value
    before every vector, so a line holds 2 x len(names) numbers."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}")
    if not lines:
        raise BenchError(f"{path} is empty")
    sweep = []
    columns = {name: [] for name in names}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, not {2 * len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number} holds a field that is not a number: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number} holds nan or inf")
        if any(value != values[0] for value in values[0::2]):
            raise BenchError(f"{path} line {number} gives its vectors at different sweep points")
        sweep.append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    return sweep, columns


def at(sweep, values, point, path):
    for x, value in zip(sweep, values):
        if abs(x - point) < 1e-6:
            return value
    raise BenchError(f"{path} has no point at {point:g}")


def main(figures):
    """Runs FIGURES(argv) and turns a BenchError into one error line and exit status 1."""
    try:
        figures(sys.argv)
    except BenchError as error:
        print(f"error: {error}")
        sys.exit(1)
