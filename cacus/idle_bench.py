import os
import re
import sys

from cacus.bitstream import mean_fs, sample_bits
from cacus.characterize import CLOCK_PERIOD, compose, needed, printable
from cacus.model_bench import command, environment
from cacus.modulator import COLUMNS, rising_edges
from cacus.modulator_bench import DECK, STARTS, model_mean, runs_and_characterization
from cacus.overload_bench import set_parameter
from cacus.waves import WaveError, read_table

# a small dc input inside the model's dead zone; the span of the two mirrored runs resolves 0.005 fs
LEVEL = 0.35e-3
SETTLE_CLOCKS = 64
MEAN_CLOCKS = 1024


def lengthen(path, clocks):
    """Sets the stop time of every transient of the deck to cover the given clocks."""
    with open(path) as stream:
        text = stream.read()
    stop = 100e-9 + (clocks + 1) * CLOCK_PERIOD
    text, count = re.subn(r"^tran 1n \S+ 0 (\S+)$", rf"tran 1n {stop:.6g} 0 \1", text, flags=re.M)
    if count != 2:
        raise WaveError(f"{path}: {count} transient lines, expected two")
    with open(path, "w") as stream:
        stream.write(text)


def transistor_mean(path, vdd):
    table = read_table(path, COLUMNS)
    edges = rising_edges(table, vdd)
    if edges.size < SETTLE_CLOCKS + MEAN_CLOCKS + 1:
        raise WaveError(f"{path}: {edges.size} rising clock edges, too few")
    period = edges[SETTLE_CLOCKS + 1] - edges[SETTLE_CLOCKS]
    bits = sample_bits(table["time"], table["bs"], table["bsb"], vdd, edges[SETTLE_CLOCKS], period, MEAN_CLOCKS)
    return mean_fs(bits)


def measure():
    folder, header, netlist, vdd = environment()
    deck = compose(DECK, folder, header, netlist, modulator=True)
    set_parameter(deck, "level", LEVEL)
    lengthen(deck, SETTLE_CLOCKS + MEAN_CLOCKS)
    printed, reruns, parameters = runs_and_characterization(deck, folder, header, netlist, vdd)
    starts = dict(zip(STARTS, needed(printed, *STARTS)))
    values = {
        "level_fs": LEVEL / 0.14,
        "mean_plus_fs": transistor_mean(os.path.join(folder, "plus.dat"), vdd),
        "mean_minus_fs": transistor_mean(os.path.join(folder, "minus.dat"), vdd),
        "solver_reruns": reruns,
    }
    values["span_fs"] = values["mean_plus_fs"] - values["mean_minus_fs"]

    for noise in (False, True):
        suffix = "_noise" if noise else ""
        values[f"model_plus{suffix}_fs"] = model_mean(parameters, folder, LEVEL, 0, starts["vint_start_plus_v"],
                                                     SETTLE_CLOCKS, MEAN_CLOCKS, noise)
        values[f"model_minus{suffix}_fs"] = model_mean(parameters, folder, -LEVEL, 1, starts["vint_start_minus_v"],
                                                      SETTLE_CLOCKS, MEAN_CLOCKS, noise)
        values[f"model_span{suffix}_fs"] = values[f"model_plus{suffix}_fs"] - values[f"model_minus{suffix}_fs"]
    return values, starts, printable(parameters)


if __name__ == "__main__":
    sys.exit(command(measure))
