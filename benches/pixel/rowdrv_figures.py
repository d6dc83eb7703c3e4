"""Figures of the rowdrv bench: the slowest of the four edges of sel and selb."""

import math
import re

from bench_data import BenchError, data_path, main

EDGES = ["sel_rise_ns", "sel_fall_ns", "selb_rise_ns", "selb_fall_ns"]


def read_edges(path, names=EDGES):
    """The last value printed under each of NAMES in the run's log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}")
    edges = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not values:
            raise BenchError(f"{path} has no figure {name}")
        try:
            value = float(values[-1])
        except ValueError:
            raise BenchError(f"{name} is '{values[-1]}' in {path}, not a number")
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name} is {value:g} in {path}, not a time after the row bit's edge, so not an edge time")
        edges[name] = value
    return edges


def figures(argv):
    edges = read_edges(data_path("run.log", argv))
    slowest = max(EDGES, key=lambda name: edges[name])
    print(f"slowest edge: {slowest}")
    print(f"edge_ns = {edges[slowest]:.6g}")


if __name__ == "__main__":
    main(figures)
