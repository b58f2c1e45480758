import os
import sys

import numpy as np

from cacus import lfsr, model, second_path
from cacus.bitstream import dithered_mean_fs, sample_bits, span_and_offset
from cacus.characterize import CLOCK_PERIOD, ROOT, compose, needed, printable, run_transients, side_by_side
from cacus.model_bench import command, environment
from cacus.modulator import MEAN_CLOCKS, rising_edges
from cacus.modulator_bench import mismatch_sample
from cacus.waves import WaveError, read_table, window_mean

DECK = os.path.join(ROOT, "benches", "modulator2.sp")
HALF_SCALE = 0.07
FIRST_EDGE = 100e-9
COLUMNS = ["clk", "bs", "bsb", "idd", "dd", "ddb", "outp", "outn", "outp2", "outn2"]
STARTS = ["bs_start_v", "vint_start_v", "vint2_start_v"]

# both integrators start railed, and the second-order loop takes about 30 clocks to leave the rails on
# transistors, where the model's clamps are not exact, so the window starts later than in first-order mode
SETTLE_CLOCKS = 64

COMPARED_CORNER = "typical"

# (name, polarity, first bit, dither complemented): the minus run mirrors the plus run
RUNS = [("plus", 1, 0, False), ("minus", -1, 1, True)]


def write_run(path, polarity, first_bit, dither, vdd, period):
    """The deck's per-run include: its input sign, starting latch state and the dither source."""
    source = lfsr.pwl_source(dither, FIRST_EDGE, period, vdd)
    lines = [
        f".param polarity={polarity} first_bit={first_bit}",
        f"Vdith dith_source 0 {source}",
        f".ic v(xdut.xretime.ds)={dither[0] * vdd:g} v(xdut.xretime.dbs)={(1 - dither[0]) * vdd:g}",
    ]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def run_deck(deck, name):
    """A copy of the composed deck for one run, with that run's include and waveform file, so that
    the two runs can go side by side."""
    with open(deck) as stream:
        text = stream.read()
    for word in ("modulator2_run.sp", "modulator2.dat"):
        if text.count(word) != 1:
            raise WaveError(f"{os.path.basename(deck)}: {word} appears {text.count(word)} times, once is needed")
    text = text.replace("modulator2_run.sp", f"modulator2_run_{name}.sp").replace("modulator2.dat", f"{name}.dat")
    path = os.path.join(os.path.dirname(deck), f"modulator2_{name}.sp")
    with open(path, "w") as stream:
        stream.write(text)
    return path


def half_scale_run(path, vdd, dither):
    """Mean of y + g d, supply current and the second state's peak of one run; the retimed dither
    must be the sequence that was fed, clock for clock."""
    table = read_table(path, COLUMNS)
    edges = rising_edges(table, vdd)
    count = SETTLE_CLOCKS + MEAN_CLOCKS
    if edges.size < count + 1:
        raise WaveError(f"{path}: {edges.size} rising clock edges, at least {count + 1} needed")
    period = float(np.median(np.diff(edges)))
    bits = sample_bits(table["time"], table["bs"], table["bsb"], vdd, edges[0], period, count)
    retimed = sample_bits(table["time"], table["dd"], table["ddb"], vdd, edges[0], period, count)
    slips = np.flatnonzero(retimed != dither[:count])
    if slips.size:
        raise WaveError(f"{path}: the retimed dither differs from the sequence fed at clock {slips[0]}")
    first = edges[SETTLE_CLOCKS]
    window = (table["time"] >= first) & (table["time"] <= first + MEAN_CLOCKS * period)
    v2 = table["outp2"] - table["outn2"]
    return {
        "mean_fs": dithered_mean_fs(bits[SETTLE_CLOCKS:], dither[SETTLE_CLOCKS:count]),
        "idd_ua": 1e6 * window_mean(table["time"], -table["idd"], first, first + MEAN_CLOCKS * period),
        "v2_peak_v": float(np.max(np.abs(v2[window]))),
    }


def model_mean(parameters, folder, name, vin, first_bit, complement, starts, dither):
    """The model's mean of y + g d over the same clocks, from the transistors' starting states, without noise."""
    values = dict(parameters, ORDER2=1, VIN_DC=vin, FIRST_BIT=first_bit, DITHER_COMPLEMENT=int(complement),
                  V_START=starts["vint_start_v"], V2_START=starts["vint2_start_v"], NOISE_UVRMS=0.0,
                  CLOCKS=SETTLE_CLOCKS + MEAN_CLOCKS)
    bits, fed = model.run_with_dither(values, folder, f"model_{name}")
    if np.any(fed != dither[:fed.size]):
        raise WaveError("the model was fed another dither sequence than the transistors")
    return dithered_mean_fs(bits[SETTLE_CLOCKS:], fed[SETTLE_CLOCKS:])


def compared_here():
    """Whether this run compares the model with the transistors: only at the typical corner, where
    the agreement row binds, and never on a mismatch sample. The second-order characterization
    takes about 15 minutes of a core, which the other corners are spared."""
    return os.environ.get("SIGNOFF_CORNER") == COMPARED_CORNER and not mismatch_sample()


def measure():
    folder, header, netlist, vdd = environment()
    deck = compose(DECK, folder, header, netlist, modulator=True)
    count = SETTLE_CLOCKS + MEAN_CLOCKS + 8
    values, starts, runs = {}, {}, {}
    decks = [run_deck(deck, name) for name, *_ in RUNS]
    for name, polarity, first_bit, complement in RUNS:
        dither = lfsr.sequence(count, complement=complement)
        write_run(os.path.join(folder, f"modulator2_run_{name}.sp"), polarity, first_bit, dither, vdd, CLOCK_PERIOD)
    # the characterization shares no file with the transients, so it runs beside them
    tasks = {"transients": lambda: run_transients(decks, folder)}
    compared = compared_here()
    if compared:
        tasks["characterization"] = lambda: second_path.characterize_both(folder, header, netlist, vdd)
    else:
        print(f"the model comparison is made at the {COMPARED_CORNER} corner alone", file=sys.stderr)
    done = side_by_side(tasks)
    finished = done["transients"]
    reruns = sum(rerun for _, rerun in finished)
    for (name, polarity, first_bit, complement), (printed, _) in zip(RUNS, finished):
        dither = lfsr.sequence(count, complement=complement)
        starts[name] = dict(zip(STARTS, needed(printed, *STARTS)))
        runs[name] = half_scale_run(os.path.join(folder, f"{name}.dat"), vdd, dither)
        values[f"mean_{name}_fs"] = runs[name]["mean_fs"]
    values["span_fs"], values["offset_fs"] = span_and_offset(values["mean_plus_fs"], values["mean_minus_fs"])
    values["idd_ua"] = (runs["plus"]["idd_ua"] + runs["minus"]["idd_ua"]) / 2
    values["solver_reruns"] = reruns
    values["v2_peak_v"] = max(runs["plus"]["v2_peak_v"], runs["minus"]["v2_peak_v"])

    printed_starts = {f"{key}_{name}": value for name in starts for key, value in starts[name].items()}
    if not compared:
        return values, printed_starts
    parameters, _, _ = done["characterization"]
    model.write_parameters(os.path.join(folder, "parameters.txt"), parameters)
    for name, polarity, first_bit, complement in RUNS:
        dither = lfsr.sequence(count, complement=complement)
        values[f"model_{name}_fs"] = model_mean(parameters, folder, name, polarity * HALF_SCALE, first_bit,
                                                complement, starts[name], dither)
    values["agreement_fs"] = max(abs(values["model_plus_fs"] - values["mean_plus_fs"]),
                                 abs(values["model_minus_fs"] - values["mean_minus_fs"]))
    return values, printed_starts, printable(parameters), second_path.printable(parameters)


if __name__ == "__main__":
    sys.exit(command(measure))
