"""Writes the layout checks' test layouts from a table of case builders, and the bad inputs."""
import importlib.util
import io
import os
import random
import shutil
import subprocess
import sys
from contextlib import redirect_stdout

import klayout.db as db


# GEOMETRY
# Test layouts are drawn in um on a 1 nm grid.
def um(value):
    return round(value * 1000)


def box(left, bottom, right, top):
    return db.Box(um(left), um(bottom), um(right), um(top))


def insert(cell, layer, shape):
    cell.shapes(cell.layout().layer(*layer)).insert(shape)


def write(cases, case, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case)
    cases[case](top)
    path = os.path.join(folder, f"{case}.gds")
    layout.write(path)
    return path


def write_empty(folder):
    no_cells = os.path.join(folder, "no_cells.gds")
    db.Layout().write(no_cells)
    layout = db.Layout()
    layout.create_cell("empty")
    empty_top = os.path.join(folder, "empty_top.gds")
    layout.write(empty_top)
    zero_bytes = os.path.join(folder, "zero_bytes.gds")
    open(zero_bytes, "wb").close()
    return no_cells, empty_top, zero_bytes


# random bytes, and the first half of a good layout
def write_garbled(good, folder):
    noise = os.path.join(folder, "random.gds")
    with open(noise, "wb") as file:
        file.write(random.Random(13).randbytes(4096))
    with open(good, "rb") as file:
        data = file.read()
    truncated = os.path.join(folder, "truncated.gds")
    with open(truncated, "wb") as file:
        file.write(data[:len(data) // 2])
    return noise, truncated


def main(cases, arguments):
    if len(arguments) < 2:
        sys.exit(f"usage: {os.path.basename(arguments[0])} FOLDER [CASE ...]")
    os.makedirs(arguments[1], exist_ok=True)
    for case in arguments[2:] or cases:
        print(write(cases, case, arguments[1]))


# A check script loaded into the test's own process, and a call that returns its status and
# printed lines. A Python and KLayout start for every case would take most of a test file's
# time, so only the command-line tests start the script on its own.
def in_process(script):
    spec = importlib.util.spec_from_file_location(os.path.splitext(os.path.basename(script))[0], script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    def check(*paths):
        output = io.StringIO()
        with redirect_stdout(output):
            code = module.run([str(path) for path in paths])
        return code, output.getvalue().splitlines()

    return module, check


# A check script started on its own in KLayout's batch mode, with the layouts in the variable gds.
# KLayout 0.30 ends a -zz -r run with the status that the script hands to sys.exit.
def klayout_batch(script, gds, env=None):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    result = subprocess.run([klayout, "-zz", "-r", str(script), "-rd", f"gds={gds}"], env=env,
                            capture_output=True, text=True, timeout=300)
    assert result.stdout.strip(), result.stderr
    return result.returncode, result.stdout.splitlines(), result.stdout + result.stderr
