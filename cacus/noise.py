import os
import re
import sys

import numpy as np

from cacus.netlist import core_role, subcircuit_devices
from cacus.rawfile import read_ascii_raw
from cacus.waves import WaveError

# whole devices only; ngspice also lists each one's parts (flicker, idid, ...)
DEVICE = re.compile(r"^onoise_(n\.\S+\.n(sg13_lv_[np]mos|r1)|r\w+)$")

# device path prefixes in the bench, by block; the first match wins
GROUPS = [
    ("pair", r"xcore\.xvi\.xm"),
    ("compensation", r"xcore\.xvi\.xc"),
    ("tail", r"xcore\.xvi\.xtail"),
    ("dither", r"xcore\.xdac\.x(unitd|casd|dsw|dump|invdd|invdump)"),
    ("dac_switches", r"xcore\.xdac\.xsw"),
    ("dac", r"xcore\.xdac\."),
    ("sinks", r"xint\.xsink"),
    ("loads", r"xint\.xl"),
    ("cascodes", r"xint\.xcas"),
    ("cmfb", r"xcmfb\."),
    ("dac_bias", r"xbias\.(\w+\.)*x(diodepd|sinkpd|cascpd|filtpd|diodepc|sinkpc|droppc|filtpc|mirrornc)\."),
    ("bias", r"xbias\."),
    ("comparator", r"xcomp\."),
    ("bench", r"^r"),
]

# the steering pair conducts together only in the split state; in operation one side is off
# and the other is a cascode, so its noise is left out of the split state's total
LEFT_OUT = {"dac_switches", "bench"}
LEFT_OUT_ON_SIDE = {"bench"}

# in the split state the noise of the dac current is common mode; in operation it reaches one
# folding node in full, so the total takes the dac sources and the generators of vbpd and vbpc
# from the state with the dac on one side
FROM_SIDE = ("dac", "dac_bias")

BAND = (20.0, 8000.0)


# the drawn core's extraction numbers its devices, so they are grouped by their nets
EXTRACTED = re.compile(r"^xcore\.(x\d+)$")


def group_of(device, core=None):
    path = device.split(".", 1)[1] if device.startswith("n.") else device
    instance = EXTRACTED.match(path.rsplit(".", 1)[0])
    if instance:
        if core is None or instance.group(1) not in core:
            raise WaveError(f"device {device} is not in the extracted core's netlist")
        return core_role(core[instance.group(1)])
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    raise WaveError(f"device {device} belongs to no group")


def contributions(vectors, low, high, core=None):
    """Input-referred rms noise from low to high of each group of devices, in volts."""
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in vectors:
            raise WaveError(f"no vector {needed}")
    frequency = vectors["frequency"]
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if band.sum() < 2:
        raise WaveError(f"fewer than two points from {low:g} to {high:g} Hz")
    gain = vectors["onoise_spectrum"][band] / vectors["inoise_spectrum"][band]
    power = {}
    for name, density in vectors.items():
        match = DEVICE.match(name)
        if not match:
            continue
        group = group_of(match.group(1), core)
        referred = (density[band] / gain) ** 2
        power[group] = power.get(group, 0.0) + np.trapezoid(referred, frequency[band])
    if not power:
        raise WaveError("no device noise in the file")
    total = np.trapezoid(vectors["inoise_spectrum"][band] ** 2, frequency[band])
    listed = sum(power.values())
    if abs(listed - total) > 0.03 * total:
        raise WaveError(f"devices add to {np.sqrt(listed):.3g} V, the total is {np.sqrt(total):.3g} V")
    return {group: np.sqrt(value) for group, value in power.items()}


def counted(groups, left_out):
    return np.sqrt(sum(value ** 2 for name, value in groups.items() if name not in left_out))


def figures(split, side):
    """Input noise in operation and each state's own total, in volts."""
    for name in FROM_SIDE:
        if name not in side:
            raise WaveError(f"no {name} noise in the state with the dac on one side")
    dac_current = np.sqrt(sum(side[name] ** 2 for name in FROM_SIDE))
    operating = counted(split, LEFT_OUT | set(FROM_SIDE)) ** 2 + dac_current ** 2
    return {
        "vin": np.sqrt(operating),
        "vin_dac_split": counted(split, LEFT_OUT),
        "vin_dac_on_side": counted(side, LEFT_OUT_ON_SIDE),
        "vin_dac_sources": side["dac"],
        "vin_dac_current": dac_current,
    }


def read_state(folder, name, core=None):
    vectors = read_ascii_raw(os.path.join(folder, name))
    try:
        return contributions(vectors, *BAND, core)
    except WaveError as error:
        raise WaveError(f"{name}: {error}") from None


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    netlist = os.path.join(folder, "cells.spice")
    try:
        core = subcircuit_devices(netlist, "cacus_core") if os.path.exists(netlist) else None
        split = read_state(folder, "noise.raw", core)
        side = read_state(folder, "noise_side.raw", core)
        totals = figures(split, side)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in totals.items():
        print(f"{name}_uvrms = {1e6 * value:.6g}")
    names = [name for name, _ in GROUPS] + ["dummies"]
    for name in names:
        print(f"vin_{name}_uvrms = {1e6 * split.get(name, 0.0):.6g}")
    for name in names:
        print(f"vin_dac_on_side_{name}_uvrms = {1e6 * side.get(name, 0.0):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
