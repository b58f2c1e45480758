import os
import sys

import numpy as np

from cacus.bitstream import crossings, longest_equal, mean_fs, sample_bits, span_and_offset
from cacus.waves import WaveError, read_table, window_mean

SETTLE_CLOCKS = 32
MEAN_CLOCKS = 256
COLUMNS = ["clk", "bs", "bsb", "idd", "cascode_p", "cascode_n", "q", "qb"]


def rising_edges(table, vdd):
    """Rising clock edges at vdd/2."""
    clk = table["clk"]
    times = crossings(table["time"], clk, vdd / 2)
    rising = [t for t in times if np.interp(t + 1e-12, table["time"], clk) > vdd / 2]
    return np.array(rising)


def half_scale_run(path, vdd):
    """Bitstream mean, supply current, least cascode current and longest q=qb time of one run."""
    table = read_table(path, COLUMNS)
    edges = rising_edges(table, vdd)
    if edges.size < SETTLE_CLOCKS + MEAN_CLOCKS + 1:
        raise WaveError(f"{path}: {edges.size} rising clock edges, at least {SETTLE_CLOCKS + MEAN_CLOCKS + 1} needed")
    period = float(np.median(np.diff(edges)))
    first = edges[SETTLE_CLOCKS]
    args = (table["time"], table["bs"], table["bsb"], vdd, first, period, MEAN_CLOCKS)
    window = (table["time"] >= first) & (table["time"] <= first + MEAN_CLOCKS * period)
    return {
        "mean_fs": mean_fs(sample_bits(*args)),
        "idd_ua": 1e6 * window_mean(table["time"], -table["idd"], first, first + MEAN_CLOCKS * period),
        "cascode_min_ua": 1e6 * min(table["cascode_p"][window].min(), table["cascode_n"][window].min()),
        "latch_equal_ns": 1e9 * longest_equal(table["time"], table["q"], table["qb"], vdd, first, period, MEAN_CLOCKS),
    }


def figures(folder, vdd):
    plus = half_scale_run(os.path.join(folder, "plus.dat"), vdd)
    minus = half_scale_run(os.path.join(folder, "minus.dat"), vdd)
    span, offset = span_and_offset(plus["mean_fs"], minus["mean_fs"])
    return {
        "mean_plus_fs": plus["mean_fs"],
        "mean_minus_fs": minus["mean_fs"],
        "span_fs": span,
        "offset_fs": offset,
        "idd_ua": (plus["idd_ua"] + minus["idd_ua"]) / 2,
        "cascode_min_ua": min(plus["cascode_min_ua"], minus["cascode_min_ua"]),
        "latch_equal_ns": max(plus["latch_equal_ns"], minus["latch_equal_ns"]),
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        print("error: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        values = figures(folder, float(os.environ["SIGNOFF_VDD"]))
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
