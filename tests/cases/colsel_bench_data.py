"""Writes colsel.txt as the colsel bench's wrdata writes it, and a copy of the kit's rhigh model
files that a test may spoil, for the colsel figure script's tests."""
import os
import shutil

MODELS = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", "ihp-sg13g2", "libs.tech", "ngspice", "models")

# The sweep of the bench, 0.78 to 1.0 V in 5 mV steps.
SWEEP = [0.78 + index * 0.005 for index in range(45)]


def wrdata(path, load, ron=None, low=-1e-6, high=1e-6, vdd=1.2):
    """LOAD in Ohm at every point; RON a list over the sweep (6 kOhm flat unless given); LOW and
    HIGH the errors on out in V, each a number or a list."""
    ron = ron or [6000.0] * len(SWEEP)
    low = low if isinstance(low, list) else [low] * len(SWEEP)
    high = high if isinstance(high, list) else [high] * len(SWEEP)
    with open(path, "w") as handle:
        for index, x in enumerate(SWEEP):
            values = [vdd, load, ron[index], low[index], high[index]]
            handle.write(" ".join(f"{x:.10e} {value:.10e}" for value in values) + "\n")
    return path


def kit_copy(root):
    """ROOT/ihp-sg13g2/libs.tech/ngspice/models with the kit's cornerRES.lib and resistors_mod.lib,
    for a test to set PDK_ROOT to ROOT. Returns the models folder."""
    models = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    os.makedirs(models, exist_ok=True)
    for name in ("cornerRES.lib", "resistors_mod.lib"):
        shutil.copy(os.path.join(MODELS, name), models)
    return models
