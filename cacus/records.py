import argparse
import csv
import os
import sys
import time
from collections import namedtuple
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from cacus import model, model_bench
from cacus.bitstream import mean_fs
from cacus.characterize import CLOCK_PERIOD, SWEEP_SPAN, operating_transfer, polynomial_current, read_figures
from cacus.sndr import LOBE_BINS, dithered_tone_analysis, lobe_amplitude, read_bits, tone_analysis, windowed_spectrum
from cacus.waves import WaveError

CORNERS = ["typical", "slow_cold", "fast_hot"]
FULL_SCALE = 0.14
HALF_SCALE = 0.07
CLOCKS = 2 ** 18
CLOCK_HZ = 1.0 / CLOCK_PERIOD
TONE_HZ = 1000.0
BAND = (20.0, 8000.0)

AMPLITUDES_DBFS = [-70, -60, -50, -45, -40, -35, -30, -25, -20, -10, -6, -4, -3, -2, -1, 0, 1]
SPECTRUM_DBFS = -6
# the points that set the low-amplitude slope, above the leak's dead zone and below compression
LOW_AMPLITUDES_DBFS = (-40, -20)
# second-order mode, with dither: no dead zone, so the slope is fitted further down
AMPLITUDES2_DBFS = [-90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -4, -3, -2, -1, 0]
LOW_AMPLITUDES2_DBFS = (-60, -20)
IDLE_OFFSETS_FS = np.round(np.linspace(-0.01, 0.01, 41), 6)
TRANSFER_LIMITS_MV = [70, 140, 160]
SPECTRUM_GROUPS = 160

STEPS = {
    "model": "signoff sim signoff/cacus.toml model --corner typical,slow_cold,fast_hot --samples 0",
    "span": "signoff sim records/cacus_records.toml span --corner typical,slow_cold,fast_hot --samples 0",
    "overload": "signoff sim records/cacus_records.toml overload near_overload --corner slow_cold --samples 0",
    "dead_zone": "signoff sim records/cacus_records.toml dead_zone --corner typical --samples 0",
}


# measurements

def _curve(amplitudes, sndr):
    amplitudes = np.asarray(amplitudes, dtype=float)
    sndr = np.asarray(sndr, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size == 0 or amplitudes.size != sndr.size:
        raise WaveError("amplitudes and SNDR values must be two sequences of one length")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(sndr))):
        raise WaveError("an amplitude or SNDR value is not a number")
    return amplitudes, sndr


def peak_sndr(amplitudes, sndr):
    """Highest SNDR and the amplitude at which it is reached."""
    amplitudes, sndr = _curve(amplitudes, sndr)
    best = int(np.argmax(sndr))
    return float(sndr[best]), float(amplitudes[best])


def dynamic_range(amplitudes, sndr, low=LOW_AMPLITUDES_DBFS):
    """Full scale less the input at which a line through the low-amplitude points reaches 0 dB SNDR."""
    amplitudes, sndr = _curve(amplitudes, sndr)
    chosen = (amplitudes >= low[0]) & (amplitudes <= low[1])
    if np.unique(amplitudes[chosen]).size < 2:
        raise WaveError(f"fewer than two amplitudes from {low[0]:g} to {low[1]:g} dBFS")
    slope, intercept = np.polyfit(amplitudes[chosen], sndr[chosen], 1)
    if not slope > 0:
        raise WaveError(f"the SNDR does not rise with the input from {low[0]:g} to {low[1]:g} dBFS "
                        f"(slope {slope:.3g})")
    zero = -intercept / slope
    return {"dynamic_range_db": float(-zero), "zero_sndr_dbfs": float(zero), "low_slope_db_per_db": float(slope)}


def _spectrum(bits):
    if np.asarray(bits).size < 64:
        raise WaveError("the bitstream must be a sequence of at least 64 bits")
    return windowed_spectrum(bits)


def largest_line(bits, clock_hz, band=BAND):
    """Level in dBFS and frequency of the largest spectral line in the band, outside the DC lobe.

    The line's power is its Blackman-Harris main lobe, so a full-scale sine reads 0 dBFS, and its
    frequency is the lobe's power-weighted centre.
    """
    spectrum, window = _spectrum(bits)
    count = window.size
    power = np.abs(spectrum) ** 2
    resolution = clock_hz / count
    low = max(int(np.ceil(band[0] / resolution)), LOBE_BINS + 1)
    high = int(np.floor(band[1] / resolution))
    if high >= power.size - LOBE_BINS or high < low:
        raise WaveError(f"{count} bits at {clock_hz:g} Hz cannot resolve the band {band[0]:g} to {band[1]:g} Hz")
    peak = low + int(np.argmax(power[low:high + 1]))
    lobe = np.arange(max(peak - LOBE_BINS, LOBE_BINS + 1), peak + LOBE_BINS + 1)
    lobe_power = power[lobe].sum()
    if not lobe_power > 0:
        raise WaveError("the band holds no power")
    amplitude = lobe_amplitude(lobe_power, window)
    frequency = resolution * np.sum(lobe * power[lobe]) / lobe_power
    return {"line_dbfs": float(20.0 * np.log10(amplitude)), "line_hz": float(frequency)}


def dead_zone(offsets, means, tolerance=1e-4):
    """Outermost offsets, either side of zero, up to which every bitstream mean stays within tolerance of zero."""
    offsets = np.asarray(offsets, dtype=float)
    means = np.asarray(means, dtype=float)
    if offsets.ndim != 1 or offsets.size != means.size or not np.all(np.isfinite(means)):
        raise WaveError("offsets and means must be two sequences of one length, all numbers")
    order = np.argsort(offsets)
    offsets, means = offsets[order], means[order]
    zero = np.flatnonzero(offsets == 0)
    if zero.size != 1:
        raise WaveError("the sweep must hold zero offset exactly once")
    idle = np.abs(means) <= tolerance
    if not idle[zero[0]]:
        return 0.0, 0.0
    low = high = zero[0]
    while low > 0 and idle[low - 1]:
        low -= 1
    while high < offsets.size - 1 and idle[high + 1]:
        high += 1
    return float(offsets[low]), float(offsets[high])


def loudest(offsets, levels, frequencies):
    """Offset, level and frequency of the loudest line over a sweep."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or levels.size != len(offsets) or levels.size != len(frequencies):
        raise WaveError("offsets, levels and frequencies must be three sequences of one length")
    if not np.all(np.isfinite(levels)):
        raise WaveError("a line level is not a number")
    index = int(np.argmax(levels))
    return float(offsets[index]), float(levels[index]), float(frequencies[index])


def spectrum(bits, clock_hz, band=BAND, groups=SPECTRUM_GROUPS):
    """Output spectrum in dBFS a bin, where a full-scale sine's peak bin reads 0 dBFS.

    Every bin of the band is kept; above it the bins are averaged in log-spaced groups up to half the clock.
    """
    transform, window = _spectrum(bits)
    count = window.size
    level = (2.0 * np.abs(transform) / window.sum()) ** 2
    resolution = clock_hz / count
    high = int(np.floor(band[1] / resolution))
    rows = [(k * resolution, 1, level[k]) for k in range(1, high + 1)]
    edges = np.unique(np.round(np.geomspace(high + 1, level.size, groups + 1)).astype(int))
    for start, stop in zip(edges[:-1], edges[1:]):
        bins = np.arange(start, stop)
        rows.append((resolution * bins.mean(), bins.size, level[bins].mean()))
    return [(frequency, size, float(10.0 * np.log10(max(power, 1e-30)))) for frequency, size, power in rows]


def overload_input(terms, idac, offset=0.0, span=SWEEP_SPAN):
    """Inputs, positive and negative, at which the V/I polynomial of input plus offset reaches the DAC current."""
    if not idac > 0:
        raise WaveError(f"the DAC current is {idac:g} A")

    def excess(x, sign):
        return sign * float(polynomial_current(terms, x)) - idac

    inputs = []
    for sign in (1, -1):
        grid = sign * np.linspace(0.0, span, 3201)
        over = np.flatnonzero(sign * polynomial_current(terms, grid) - idac >= 0)
        if over.size == 0:
            raise WaveError(f"the V/I polynomial stays below the DAC current up to {sign * span * 1e3:+g} mV")
        if over[0] == 0:
            raise WaveError("the V/I polynomial exceeds the DAC current at zero input")
        ends = sorted([grid[over[0] - 1], grid[over[0]]])
        inputs.append(brentq(excess, ends[0], ends[1], args=(sign,), xtol=1e-9) - offset)
    return inputs[0], inputs[1]


def transfer_error(vin, current, idac, half=HALF_SCALE):
    """Error of the V/I current against its chord through plus and minus half scale, in % of the DAC current."""
    vin = np.asarray(vin, dtype=float)
    current = np.asarray(current, dtype=float)
    if vin.ndim != 1 or vin.size != current.size or vin.size < 3:
        raise WaveError("the sweep must be two sequences of one length, at least three points")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(current))):
        raise WaveError("the sweep holds a value that is not a number")
    if np.any(np.diff(vin) <= 0):
        raise WaveError("the sweep's input does not rise")
    if vin[0] > -half or vin[-1] < half:
        raise WaveError(f"the sweep from {vin[0]:g} to {vin[-1]:g} V does not reach plus and minus {half:g} V")
    if not idac > 0:
        raise WaveError(f"the DAC current is {idac:g} A")
    plus = np.interp(half, vin, current)
    minus = np.interp(-half, vin, current)
    slope = (plus - minus) / (2 * half)
    if not slope > 0:
        raise WaveError("the chord falls with the input")
    return 100.0 * (current - (plus + minus) / 2 - slope * vin) / idac


def worst(vin, error, limit):
    """Largest error magnitude within plus and minus limit, kept with its sign, and its input."""
    vin = np.asarray(vin, dtype=float)
    error = np.asarray(error, dtype=float)
    inside = np.abs(vin) <= limit * (1 + 1e-9)
    if not inside.any():
        raise WaveError(f"no point within plus and minus {limit:g} V")
    index = np.flatnonzero(inside)[int(np.argmax(np.abs(error[inside])))]
    return float(error[index]), float(vin[index])


def gain_error_pct(measured, ideal):
    """Relative error of a measured mean or span, in %."""
    if not ideal:
        raise WaveError("the ideal value is zero")
    return 100.0 * (measured / ideal - 1.0)


# inputs from the signoff runs

def run_folder(runs, step, bench, corner):
    return os.path.join(runs, step, "spec", bench, corner)


def bench_figures(runs, step, bench, corner, *names):
    """Figures that a command bench printed at one corner; all the names must be there."""
    path = os.path.join(run_folder(runs, step, bench, corner), "command.log")
    try:
        with open(path) as stream:
            text = stream.read()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file")
    figures = read_figures(text)
    missing = [name for name in names if name not in figures]
    if missing:
        raise WaveError(f"{path}: no {', '.join(missing)}")
    return figures


def step_status(runs, step):
    """Exit status and seconds of one signoff step, as the make target wrote them."""
    path = os.path.join(runs, f"{step}.status")
    try:
        with open(path) as stream:
            status, seconds = stream.read().split()
        return int(status), int(seconds)
    except (FileNotFoundError, ValueError):
        return None, None


# model runs, each in its own folder

def simulate(job):
    kind, name, values, folder = job
    os.makedirs(folder, exist_ok=True)
    try:
        if kind == "dead_zone":
            low, high = model_bench.dead_zone_fs(values, folder)
            result = {"dead_zone_low_fs": low, "dead_zone_high_fs": high}
        elif kind == "tone2":
            bits, dither = model.run_with_dither(values, folder, name)
            result = dithered_tone_analysis(bits, dither, CLOCK_HZ, TONE_HZ, BAND)
        else:
            bits = model.run(values, folder, name)
            if kind == "tone":
                result = tone_analysis(bits, CLOCK_HZ, TONE_HZ, BAND)
            elif kind == "idle":
                result = dict(largest_line(bits, CLOCK_HZ, BAND), mean_fs=mean_fs(bits))
            else:
                result = {"mean_fs": mean_fs(bits)}
    except (WaveError, OSError) as error:
        return {"error": str(error)}
    return {key: float(value) for key, value in result.items()}


def jobs(parameters, runs):
    """Every model run as (kind, name, values, folder), keyed by (kind, corner, point)."""
    work = {}
    base = os.path.join(runs, "runs")
    for corner, values in parameters.items():
        for amplitude in AMPLITUDES_DBFS:
            name = f"tone_{amplitude:+d}dbfs"
            tone = dict(values, CLOCKS=CLOCKS, TONE_PEAK=FULL_SCALE * 10 ** (amplitude / 20), TONE_HZ=TONE_HZ)
            work[("tone", corner, amplitude)] = ("tone", name, tone, os.path.join(base, corner, name))
        for amplitude in AMPLITUDES2_DBFS:
            name = f"tone2_{amplitude:+d}dbfs"
            tone = dict(values, ORDER2=1, CLOCKS=CLOCKS, TONE_PEAK=FULL_SCALE * 10 ** (amplitude / 20),
                        TONE_HZ=TONE_HZ)
            work[("tone2", corner, amplitude)] = ("tone2", name, tone, os.path.join(base, corner, name))
        work[("dead_zone", corner, 0)] = ("dead_zone", "dead_zone", dict(values, ORDER2=0),
                                          os.path.join(base, corner, "dead_zone"))
        for sign in (1, -1):
            name = f"dc_{'plus' if sign > 0 else 'minus'}"
            dc = dict(values, CLOCKS=CLOCKS, VIN_DC=sign * HALF_SCALE)
            work[("dc", corner, sign)] = ("dc", name, dc, os.path.join(base, corner, name))
    if "typical" in parameters:
        for offset in IDLE_OFFSETS_FS:
            name = f"idle_{offset:+.4f}fs"
            idle = dict(parameters["typical"], CLOCKS=CLOCKS, VIN_OFFSET=offset * FULL_SCALE)
            work[("idle", "typical", offset)] = ("idle", name, idle, os.path.join(base, "typical", name))
    return work


# records

def write_record(path, source, header, rows):
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by make records from {source}; never edited by hand\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def read_record(path):
    """Rows of a record as dictionaries; the first line must be the generated-by line."""
    try:
        with open(path, newline="") as stream:
            first = stream.readline()
            if not first.startswith("# generated by make records"):
                raise WaveError(f"{path}: not a generated record")
            rows = list(csv.DictReader(stream))
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file")
    if not rows:
        raise WaveError(f"{path}: no rows")
    return rows


def failed(detail):
    return "failed: " + " ".join(str(detail).split())


@dataclass
class Making:
    """What the records of one call share: the folders, the corner parameters, the model runs and every problem."""
    runs: str
    records: str
    command: str
    processes: int = 1
    started: float = field(default_factory=time.monotonic)
    parameters: dict = field(default_factory=dict)
    sweeps: dict = field(default_factory=dict)
    results: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    def write(self, name, source, header, rows):
        write_record(os.path.join(self.records, name), source, header, rows)


# corner parameters

def corner_parameters(making):
    for corner in CORNERS:
        folder = run_folder(making.runs, "model", "model", corner)
        try:
            making.parameters[corner] = model.read_parameters(os.path.join(folder, "parameters.txt"))
            if "IDAC" not in making.parameters[corner]:
                raise WaveError(f"{folder}: parameters.txt holds no IDAC")
            making.sweeps[corner] = operating_transfer(folder)
        except WaveError as error:
            making.parameters.pop(corner, None)
            making.problems.append(("model", corner, str(error)))


# model runs

def model_runs(making, wanted):
    """The model runs whose keys the chosen records want, side by side on making.processes processes."""
    work = {key: job for key, job in jobs(making.parameters, making.runs).items() if wanted(key)}
    if making.processes > 1:
        with ProcessPoolExecutor(max_workers=making.processes) as pool:
            making.results = dict(zip(work, pool.map(simulate, work.values())))
    else:
        making.results = {key: simulate(job) for key, job in work.items()}
    for key, result in making.results.items():
        if "error" in result:
            making.problems.append(("model run", f"{key[0]} {key[1]} {key[2]}", result["error"]))


# sndr against amplitude, in both modes

def sndr_records(making):
    source = "the loop model on 2^18 clocks, 1 kHz tone, with each corner's parameters from the model bench"
    modes = [("tone", "sndr", AMPLITUDES_DBFS, LOW_AMPLITUDES_DBFS, source),
             ("tone2", "sndr2", AMPLITUDES2_DBFS, LOW_AMPLITUDES2_DBFS,
              source + ", in second-order mode with dither and y + g d added back")]
    for kind, prefix, amplitudes_dbfs, low_dbfs, source in modes:
        rows, summary = [], []
        for corner in CORNERS:
            points = [(amplitude, making.results.get((kind, corner, amplitude), {"error": "no parameters"}))
                      for amplitude in amplitudes_dbfs]
            for amplitude, result in points:
                if "error" in result:
                    rows.append([corner, float(amplitude), FULL_SCALE * 1e3 * 10 ** (amplitude / 20), "", "",
                                 failed(result["error"])])
                else:
                    rows.append([corner, float(amplitude), FULL_SCALE * 1e3 * 10 ** (amplitude / 20),
                                 result["sndr_db"], 20 * np.log10(result["amplitude_fs"]), "ok"])
            good = [(amplitude, result["sndr_db"]) for amplitude, result in points if "error" not in result]
            try:
                if len(good) != len(points):
                    raise WaveError("a run at this corner failed")
                amplitudes, sndr = zip(*good)
                best, best_at = peak_sndr(amplitudes, sndr)
                low = dynamic_range(amplitudes, sndr, low_dbfs)
                summary.append([corner, best, best_at, dict(good)[SPECTRUM_DBFS], low["dynamic_range_db"],
                                low["zero_sndr_dbfs"], low["low_slope_db_per_db"], "ok"])
            except (WaveError, ValueError) as error:
                summary.append([corner, "", "", "", "", "", "", failed(error)])
                making.problems.append((prefix, corner, str(error)))
        making.write(f"{prefix}_amplitude.csv", source,
                     ["corner", "input_dbfs", "input_peak_mv", "sndr_db", "tone_dbfs", "status"], rows)
        making.write(f"{prefix}_summary.csv", source + "; the dynamic range runs from 0 dBFS down to the input at "
                     f"which a line fitted to the SNDR from {low_dbfs[0]} to {low_dbfs[1]} dBFS reaches 0 dB",
                     ["corner", "peak_sndr_db", "peak_input_dbfs", "sndr_at_minus6_dbfs_db", "dynamic_range_db",
                      "zero_sndr_input_dbfs", "low_slope_db_per_db", "status"], summary)


# first-order dead zone, without noise

def dead_zone_model_record(making):
    rows = []
    for corner in CORNERS:
        result = making.results.get(("dead_zone", corner, 0), {"error": "no parameters"})
        if "error" in result:
            rows.append([corner, "", "", failed(result["error"])])
            making.problems.append(("dead zone", corner, result["error"]))
        else:
            rows.append([corner, result["dead_zone_low_fs"], result["dead_zone_high_fs"], "ok"])
    making.write("dead_zone_model.csv", "the loop model in first-order mode without noise: the DC inputs either "
                 f"side of zero up to which the mean of {model_bench.DEAD_ZONE_CLOCKS} clocks after "
                 f"{model_bench.DEAD_ZONE_SETTLE} stays exactly zero, found by bisection to "
                 f"{model_bench.DEAD_ZONE_RESOLUTION_FS:g} FS",
                 ["corner", "dead_zone_low_fs", "dead_zone_high_fs", "status"], rows)


# spectrum at -6 dbfs, typical

def spectrum_record(making):
    name = f"tone_{SPECTRUM_DBFS:+d}dbfs"
    try:
        if "typical" not in making.parameters:
            raise WaveError("no typical parameters")
        bits = read_bits(os.path.join(making.runs, "runs", "typical", name, f"{name}_bits.txt"), CLOCKS)
        making.write("spectrum_typical.csv", "the loop model at typical on 2^18 clocks, 1 kHz tone at -6 dBFS; "
                     "Blackman-Harris window, each bin of the band, then log-spaced groups of bins averaged",
                     ["frequency_hz", "bins", "level_dbfs"], spectrum(bits, CLOCK_HZ))
    except WaveError as error:
        making.problems.append(("spectrum", "typical", str(error)))
        making.write("spectrum_typical.csv", "the loop model at typical", ["frequency_hz", "bins", "level_dbfs"],
                     [["", "", failed(error)]])


# idle-channel tones

def idle_records(making):
    rows = []
    for offset in IDLE_OFFSETS_FS:
        result = making.results.get(("idle", "typical", offset), {"error": "no typical parameters"})
        half = abs(offset) * CLOCK_HZ / 2
        if "error" in result:
            rows.append([offset, offset * FULL_SCALE * 1e3, "", "", "", half, "", failed(result["error"])])
        else:
            rows.append([offset, offset * FULL_SCALE * 1e3, result["mean_fs"], result["line_dbfs"],
                         result["line_hz"], half, abs(result["mean_fs"]) * CLOCK_HZ, "ok"])
    making.write("idle_tones.csv", "the loop model at typical on 2^18 clocks with no input and VIN_OFFSET swept; "
                 "the largest line from 20 Hz to 8 kHz outside the DC lobe, against u0 x fs/2 of the offset "
                 "and the bitstream mean times fs",
                 ["offset_fs", "offset_mv", "bit_mean_fs", "line_dbfs", "line_hz", "offset_half_clock_hz",
                  "mean_clock_hz", "status"], rows)

    good = [row for row in rows if row[-1] == "ok"]
    try:
        if len(good) != len(rows):
            raise WaveError("a run of the sweep failed")
        low, high = dead_zone([row[0] for row in good], [row[2] for row in good], 2.0 / CLOCKS)
        offset, level, frequency = loudest([row[0] for row in good], [row[3] for row in good],
                                           [row[4] for row in good])
        summary = [[low, high, offset, level, frequency, "ok"]]
    except WaveError as error:
        summary = [["", "", "", "", "", failed(error)]]
        making.problems.append(("idle", "typical", str(error)))
    making.write("idle_summary.csv", "the idle-tone sweep: the offsets up to which the bitstream mean stays within "
                 "two bits of zero, and the loudest in-band line of the sweep",
                 ["dead_zone_low_fs", "dead_zone_high_fs", "loudest_offset_fs", "loudest_line_dbfs",
                  "loudest_line_hz", "status"], summary)


# gain error and overload input

def gain_overload_record(making):
    rows = []
    for corner in CORNERS:
        row, status = [corner], []
        try:
            if corner not in making.parameters:
                raise WaveError("no parameters")
            plus = making.results[("dc", corner, 1)]
            minus = making.results[("dc", corner, -1)]
            for result in (plus, minus):
                if "error" in result:
                    raise WaveError(result["error"])
            values = making.parameters[corner]
            high, low = overload_input(values, values["IDAC"], values.get("VIN_OFFSET", 0.0))
            row += [plus["mean_fs"], minus["mean_fs"], gain_error_pct(plus["mean_fs"], 0.5), 1e3 * high, 1e3 * low]
        except WaveError as error:
            row += ["", "", "", "", ""]
            status.append(failed(f"model: {error}"))
            making.problems.append(("gain", corner, str(error)))
        try:
            figures = bench_figures(making.runs, "span", "span", corner,
                                    "span_fs", "mean_plus_fs", "mean_minus_fs", "agreement_fs")
            row += [figures["span_fs"], gain_error_pct(figures["span_fs"], 1.0), figures["agreement_fs"]]
        except WaveError as error:
            row += ["", "", ""]
            status.append(failed(f"transistors: {error}"))
            making.problems.append(("span", corner, str(error)))
        rows.append(row + ["; ".join(status) or "ok"])
    making.write("gain_overload.csv", "the loop model's mean of 2^18 clocks at +70 and -70 mV DC with noise, "
                 "the transistors' span of the modulator bench's code run as the span bench, and the inputs at "
                 "which the V/I polynomial of the model bench reaches plus or minus the DAC current",
                 ["corner", "model_mean_plus_fs", "model_mean_minus_fs", "model_gain_error_pct",
                  "overload_plus_mv", "overload_minus_mv", "transistor_span_fs", "transistor_gain_error_pct",
                  "agreement_fs", "status"], rows)


# transistors near and past overload at slow_cold

def overload_transistors_record(making):
    names = ["level_mv", "mean_plus_fs", "model_plus_fs", "difference_plus_fs", "mean_minus_fs",
             "model_minus_fs", "difference_minus_fs", "cascode_min_ua", "latch_equal_ns"]
    rows = []
    for bench in ("overload", "near_overload"):
        try:
            figures = bench_figures(making.runs, "overload", bench, "slow_cold", *names)
            rows.append([bench, "slow_cold"] + [figures[name] for name in names] + ["ok"])
        except WaveError as error:
            rows.append([bench, "slow_cold"] + [""] * len(names) + [failed(error)])
            making.problems.append((bench, "slow_cold", str(error)))
    making.write("overload_transistors.csv", "the overload and near_overload benches: the whole modulator on "
                 "transistors, mean of 256 clocks after 32, against the loop model from the same starting states "
                 "without noise", ["bench", "corner"] + names + ["status"], rows)


# transistors inside the dead zone at typical

def dead_zone_transistors_record(making):
    names = ["level_fs", "mean_plus_fs", "mean_minus_fs", "span_fs", "model_plus_fs", "model_minus_fs",
             "model_span_fs", "model_plus_noise_fs", "model_minus_noise_fs", "model_span_noise_fs"]
    try:
        figures = bench_figures(making.runs, "dead_zone", "dead_zone", "typical", *names)
        rows = [["typical"] + [figures[name] for name in names] + ["ok"]]
    except WaveError as error:
        rows = [["typical"] + [""] * len(names) + [failed(error)]]
        making.problems.append(("dead_zone", "typical", str(error)))
    making.write("dead_zone_transistors.csv", "the dead_zone bench: the whole modulator on transistors at plus and "
                 "minus 0.35 mV DC, mean of 1024 clocks after 64 from mirrored starting states, against the loop "
                 "model from the same states without and with its noise", ["corner"] + names + ["status"], rows)


# v/i transfer error

def transfer_error_records(making):
    rows, summary = [], []
    for corner in CORNERS:
        try:
            if corner not in making.sweeps:
                raise WaveError("no DC sweep")
            vin, current = making.sweeps[corner]
            error = transfer_error(vin, current, making.parameters[corner]["IDAC"])
            rows += [[corner, 1e3 * v, e] for v, e in zip(vin, error)]
            line = [corner]
            for limit in TRANSFER_LIMITS_MV:
                value, at = worst(vin, error, 1e-3 * limit)
                line += [value, 1e3 * at]
            summary.append(line + ["ok"])
        except WaveError as error:
            summary.append([corner] + [""] * (2 * len(TRANSFER_LIMITS_MV)) + [failed(error)])
            making.problems.append(("transfer", corner, str(error)))
    source = ("the model bench's DC sweep of the core into the folding stage, ip - in less its chord through "
              "plus and minus 70 mV, in % of the DAC current")
    making.write("transfer_error.csv", source, ["corner", "input_mv", "error_pct_idac"], rows)
    header = ["corner"]
    for limit in TRANSFER_LIMITS_MV:
        header += [f"worst_within_{limit}mv_pct", f"worst_within_{limit}mv_at_mv"]
    making.write("transfer_error_summary.csv", source, header + ["status"], summary)


# the runs themselves

def runs_record(making):
    rows = []
    for step, command in STEPS.items():
        status, seconds = step_status(making.runs, step)
        rows.append([step, command, "not run" if status is None else status, "" if seconds is None else seconds])
        if status is None or status != 0:
            making.problems.append((step, "", f"exit status {status}"))
    runs_failed = sum("error" in result for result in making.results.values())
    rows.append(["model runs", making.command, f"{len(making.results) - runs_failed} of {len(making.results)} ran",
                 round(time.monotonic() - making.started)])
    for step, where, detail in making.problems:
        rows.append([step, where, failed(detail), ""])
    making.write("runs.csv", "the steps of make records, their exit status and run time in seconds, and every "
                 "problem", ["step", "command", "status", "seconds"], rows)


Record = namedtuple("Record", "make parameters model_runs")

# in the order they are made, each with whether it reads the corner parameters and which model runs
RECORDS = {
    "sndr": Record(sndr_records, True, lambda key: key[0] in ("tone", "tone2")),
    "dead_zone_model": Record(dead_zone_model_record, True, lambda key: key[0] == "dead_zone"),
    "spectrum": Record(spectrum_record, True, lambda key: key == ("tone", "typical", SPECTRUM_DBFS)),
    "idle": Record(idle_records, True, lambda key: key[0] == "idle"),
    "gain_overload": Record(gain_overload_record, True, lambda key: key[0] == "dc"),
    "overload_transistors": Record(overload_transistors_record, False, None),
    "dead_zone_transistors": Record(dead_zone_transistors_record, False, None),
    "transfer_error": Record(transfer_error_records, True, None),
    "runs": Record(runs_record, False, None),
}


def make_records(runs, records, names=tuple(RECORDS), processes=1):
    """Makes the named records from the runs folder; returns every problem as (step, where, detail)."""
    unknown = [name for name in names if name not in RECORDS]
    if unknown or not names:
        raise WaveError(f"no record {', '.join(unknown)}; the records are {', '.join(RECORDS)}")
    chosen = [name for name in RECORDS if name in names]
    command = f"python -m cacus.records --jobs {processes}"
    if chosen != list(RECORDS):
        command += f" --only {','.join(chosen)}"
    making = Making(runs, records, command, max(1, processes))
    os.makedirs(records, exist_ok=True)

    if any(RECORDS[name].parameters for name in chosen):
        corner_parameters(making)
    wanted = [RECORDS[name].model_runs for name in chosen if RECORDS[name].model_runs]
    if wanted:
        model_runs(making, lambda key: any(choose(key) for choose in wanted))

    for name in chosen:
        RECORDS[name].make(making)
    return making.problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's long records from the loop model")
    parser.add_argument("runs", help="folder of the signoff runs, e.g. build/records")
    parser.add_argument("records", help="folder of the records, e.g. doc/records")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--only", metavar="NAMES", help="these records, with commas between them, of "
                        + ", ".join(RECORDS) + "; by default every one")
    options = parser.parse_args(argv)
    names = options.only.split(",") if options.only is not None else list(RECORDS)
    if unknown := [name for name in names if name not in RECORDS]:
        parser.error(f"no record {', '.join(unknown)}; the records are {', '.join(RECORDS)}")

    problems = make_records(options.runs, options.records, names, options.jobs)
    for step, where, detail in problems:
        print(f"error: {step} {where}: {detail}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
