import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from cacus.records import CORNERS, read_record
from cacus.waves import WaveError

SIZE = (8, 5)
DPI = 100
SILENT_DBFS = -140
COLORS = {"typical": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}


def number(row, name):
    """One field of a record row; a failed row or an empty field is an error."""
    if row.get("status", "ok") != "ok":
        raise WaveError(f"the record holds a failed row: {row['status']}")
    try:
        return float(row[name])
    except (KeyError, TypeError, ValueError):
        raise WaveError(f"field {name} reads {row.get(name)!r}")


def by_corner(rows, x, y):
    curves = {}
    for row in rows:
        curves.setdefault(row["corner"], ([], []))
        curves[row["corner"]][0].append(number(row, x))
        curves[row["corner"]][1].append(number(row, y))
    missing = [corner for corner in CORNERS if corner not in curves]
    if missing:
        raise WaveError(f"the record has no rows at {', '.join(missing)}")
    return curves


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def sndr_plot(records, path):
    first = by_corner(read_record(os.path.join(records, "sndr_amplitude.csv")), "input_dbfs", "sndr_db")
    second = by_corner(read_record(os.path.join(records, "sndr2_amplitude.csv")), "input_dbfs", "sndr_db")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axes.plot(*first[corner], marker="o", markersize=4, color=COLORS[corner], label=f"first order, {corner}")
        axes.plot(*second[corner], marker="s", markersize=4, linestyle="--", color=COLORS[corner],
                  label=f"second order, {corner}")
    axes.axhline(60, color="gray", linestyle="--", linewidth=1)
    axes.axhline(68, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("input amplitude (dBFS, 0 dBFS = 140 mV peak)")
    axes.set_ylabel("SNDR in 20 Hz to 8 kHz (dB)")
    axes.set_title("SNDR against input amplitude, 1 kHz, loop model")
    axes.set_ylim(bottom=-10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    save(figure, path)


def spectrum_plot(records, path):
    rows = read_record(os.path.join(records, "spectrum_typical.csv"))
    frequency = [number(row, "frequency_hz") for row in rows]
    level = [number(row, "level_dbfs") for row in rows]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency, level, color=COLORS["typical"], linewidth=0.8)
    axes.axvspan(20, 8000, color="gray", alpha=0.1)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("frequency (Hz); band shaded, bins above 8 kHz averaged")
    axes.set_ylabel("level (dBFS a bin)")
    axes.set_title("Output spectrum at -6 dBFS and 1 kHz, typical, loop model, 2^18 clocks")
    axes.grid(True, which="both", alpha=0.3)
    save(figure, path)


def transfer_plot(records, path):
    curves = by_corner(read_record(os.path.join(records, "transfer_error.csv")), "input_mv", "error_pct_idac")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axes.plot(*curves[corner], color=COLORS[corner], label=corner)
    for edge in (-140, -70, 70, 140):
        axes.axvline(edge, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("error against the chord through +-70 mV (% of IDAC)")
    axes.set_title("V/I transfer error, core into the folding stage")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, path)


def idle_plot(records, path):
    rows = read_record(os.path.join(records, "idle_tones.csv"))
    offset = [number(row, "offset_fs") for row in rows]
    mean = [number(row, "bit_mean_fs") for row in rows]
    level = [number(row, "line_dbfs") for row in rows]
    frequency = [number(row, "line_hz") / 1e3 for row in rows]
    half_clock = [number(row, "offset_half_clock_hz") / 1e3 for row in rows]
    mean_clock = [number(row, "mean_clock_hz") / 1e3 for row in rows]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=SIZE, sharex=True)
    top.set_title("Idle channel against input offset, typical, loop model", fontsize=11)
    top.plot(offset, mean, marker="o", markersize=3, color=COLORS["typical"])
    top.plot(offset, offset, color="gray", linestyle="--", linewidth=1)
    top.set_ylabel("bit mean (FS)", fontsize=9)
    middle.plot(offset, level, marker="o", markersize=3, color=COLORS["typical"])
    middle.set_ylabel("largest line\nin band (dBFS)", fontsize=9)
    # a pure fs/2 pattern leaves only rounding in the band, so those points have no line to place
    heard = [index for index, value in enumerate(level) if value > SILENT_DBFS]
    bottom.plot([offset[index] for index in heard], [frequency[index] for index in heard], marker="o",
                markersize=3, linestyle="none", color=COLORS["typical"], label="largest line")
    bottom.plot(offset, half_clock, color="gray", linestyle="--", label="u0 x fs/2 of the offset")
    bottom.plot(offset, mean_clock, color="gray", linestyle=":", label="bit mean x fs")
    bottom.set_ylim(0, 8.5)
    bottom.set_xlabel("input offset (FS)")
    bottom.set_ylabel("frequency (kHz)", fontsize=9)
    bottom.legend(fontsize=7, loc="upper center")
    for axes in (top, middle, bottom):
        axes.grid(True, alpha=0.3)
    save(figure, path)


PLOTS = {
    "cacus_sndr_amplitude.png": sndr_plot,
    "cacus_spectrum.png": spectrum_plot,
    "cacus_transfer_error.png": transfer_plot,
    "cacus_idle_tones.png": idle_plot,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from the records")
    parser.add_argument("records", help="folder of the records, e.g. doc/records")
    parser.add_argument("out", help="folder of the pictures, e.g. doc")
    options = parser.parse_args(argv)
    failures = 0
    for name, plot in PLOTS.items():
        try:
            plot(options.records, os.path.join(options.out, name))
        except WaveError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
