import os
import re
import sys

import numpy as np

from cacus.rawfile import read_ascii_raw
from cacus.waves import WaveError

# whole devices only; ngspice also lists each one's parts (flicker, idid, ...)
DEVICE = re.compile(r"^onoise_(n\.\S+\.n(sg13_lv_[np]mos|r1)|r\w+)$")

# device path prefixes in the bench, by block; the first match wins
GROUPS = [
    ("pair", r"xcore\.xvi\.xm"),
    ("compensation", r"xcore\.xvi\.xc"),
    ("tail", r"xcore\.xvi\.xtail"),
    ("dac_switches", r"xcore\.xdac\.xsw"),
    ("dac", r"xcore\.xdac\."),
    ("sinks", r"xint\.xsink"),
    ("loads", r"xint\.xl"),
    ("cascodes", r"xint\.xcas"),
    ("cmfb", r"xcmfb\."),
    ("bias", r"xbias\."),
    ("comparator", r"xcomp\."),
    ("bench", r"^r"),
]

# the steering pair conducts together only in the bench's split state; in operation one side
# is off and the other is a cascode, so its noise is left out of the total
LEFT_OUT = {"dac_switches", "bench"}


def group_of(device):
    path = device.split(".", 1)[1] if device.startswith("n.") else device
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    raise WaveError(f"device {device} belongs to no group")


def contributions(vectors, low, high):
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
        group = group_of(match.group(1))
        referred = (density[band] / gain) ** 2
        power[group] = power.get(group, 0.0) + np.trapezoid(referred, frequency[band])
    if not power:
        raise WaveError("no device noise in the file")
    total = np.trapezoid(vectors["inoise_spectrum"][band] ** 2, frequency[band])
    listed = sum(power.values())
    if abs(listed - total) > 0.03 * total:
        raise WaveError(f"devices add to {np.sqrt(listed):.3g} V, the total is {np.sqrt(total):.3g} V")
    return {group: np.sqrt(value) for group, value in power.items()}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        groups = contributions(read_ascii_raw(os.path.join(folder, "noise.raw")), 20.0, 8000.0)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    counted = sum(value ** 2 for name, value in groups.items() if name not in LEFT_OUT)
    print(f"vin_uvrms = {1e6 * np.sqrt(counted):.6g}")
    for name, _ in GROUPS:
        print(f"vin_{name}_uvrms = {1e6 * groups.get(name, 0.0):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
