import math
import os
import subprocess

from cacus.characterize import ROOT
from cacus.sndr import read_bits
from cacus.waves import WaveError

SOURCES = [
    os.path.join(ROOT, "model", "cacus_modulator_model_tb.sv"),
    os.path.join(ROOT, "model", "cacus_modulator_model.sv"),
    os.path.join(ROOT, "rtl", "cacus_dither.sv"),
]
TOP = "cacus_modulator_model_tb"

REAL = ["CLOCK_PERIOD", "K1", "K2", "K3", "K4", "K5", "K6", "K7", "IDAC", "C_INT", "R_OUT", "V_LOW",
        "V_HIGH", "V_OS", "TD_1MV", "TD_SLOPE", "TD_MIN", "TD_MAX", "VIN_OFFSET", "NOISE_UVRMS",
        "NOISE_BAND", "V_START", "VIN_DC", "TONE_PEAK", "TONE_HZ",
        "IDITH", "GM2_K1", "GM2_K2", "GM2_K3", "C2", "R_OUT2", "V2_LOW", "V2_HIGH", "A_WEIGHT", "V_OS2",
        "T_DAC", "T_CAPTURE", "V2_START", "OVERLOAD_V"]
INTEGER = ["SUBSTEPS", "SEED", "CLOCKS", "FIRST_BIT", "ORDER2", "DITHER_SEED", "DITHER_COMPLEMENT",
           "OVERLOAD_START", "OVERLOAD_CLOCKS"]


def read_parameters(path):
    """Parameters of a file of NAME = value lines, as the benches print them."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file")
    values = {}
    for line in lines:
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or (name not in REAL and name not in INTEGER):
            raise WaveError(f"{path}: unreadable line {line!r}")
        try:
            number = float(value)
        except ValueError:
            raise WaveError(f"{path}: {name} is not a number")
        if not math.isfinite(number):
            raise WaveError(f"{path}: {name} is not finite")
        values[name] = number
    return values


def write_parameters(path, values):
    with open(path, "w") as stream:
        for name, value in values.items():
            stream.write(f"{name} = {value:.9g}\n")


def overrides(values):
    """iverilog -P options for the testbench's parameters."""
    options = []
    for name, value in values.items():
        if name in INTEGER:
            if value != int(value):
                raise WaveError(f"{name} = {value} must be a whole number")
            text = str(int(value))
        elif name in REAL:
            if not math.isfinite(value):
                raise WaveError(f"{name} is not finite")
            text = repr(float(value))
        else:
            raise WaveError(f"the model has no parameter {name}")
        options.append(f"-P{TOP}.{name}={text}")
    return options


def simulate(values, folder, name, extra=()):
    """Compiles and runs the model with these parameters in Icarus, with more plusargs; returns the
    paths of its bits and of the dither bits it was fed."""
    if "CLOCKS" not in values:
        raise WaveError("the number of clocks is not given")
    folder = os.path.abspath(folder)
    program = os.path.join(folder, f"{name}.vvp")
    bits = os.path.join(folder, f"{name}_bits.txt")
    dither = os.path.join(folder, f"{name}_dither.txt")
    log = os.path.join(folder, f"{name}.log")
    for path in (bits, dither):
        if os.path.exists(path):
            os.remove(path)
    commands = [
        ["iverilog", "-g2012", "-o", program] + overrides(values) + SOURCES,
        ["vvp", "-n", program, f"+bits={bits}", f"+dither={dither}", *extra],
    ]
    with open(log, "w") as stream:
        for command in commands:
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise WaveError(f"{command[0]} stopped with status {result.returncode}; see {log}")
    return bits, dither


def run_with_dither(values, folder, name="model"):
    """Compiles and runs the model with these parameters in Icarus; returns its bits and the dither bits it was fed."""
    bits, dither = simulate(values, folder, name)
    count = int(values["CLOCKS"])
    return read_bits(bits, count), read_bits(dither, count)


def run(values, folder, name="model"):
    """Compiles and runs the model with these parameters in Icarus and returns its bits."""
    return run_with_dither(values, folder, name)[0]


def run_peaks(values, folder, name="peaks"):
    """The lowest and highest v1 and v2 of a model run, in volts: v1_min, v1_max, v2_min, v2_max."""
    path = os.path.join(os.path.abspath(folder), f"{name}_peaks.txt")
    if os.path.exists(path):
        os.remove(path)
    simulate(values, folder, name, [f"+peaks={path}"])
    try:
        with open(path) as stream:
            fields = stream.read().split()
    except FileNotFoundError:
        raise WaveError(f"{path}: the model wrote no peaks")
    try:
        peaks = [float(field) for field in fields]
    except ValueError:
        raise WaveError(f"{path}: unreadable peaks {' '.join(fields)!r}")
    if len(peaks) != 4 or not all(math.isfinite(peak) for peak in peaks):
        raise WaveError(f"{path}: four finite peaks expected, read {' '.join(fields)!r}")
    return dict(zip(("v1_min", "v1_max", "v2_min", "v2_max"), peaks))
