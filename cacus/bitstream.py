import numpy as np

from cacus.waves import WaveError

# the dither unit is one of nine equal units, beside the dac's eight
DITHER_GAIN = 1.0 / 8.0


def sample_bits(time, q, qb, vdd, first_edge, period, count):
    """The bit held after each rising clock edge, read half a period later; q high is a one."""
    instants = first_edge + (np.arange(count) + 0.5) * period
    if instants[-1] > time[-1]:
        raise WaveError(f"the run ends at {time[-1]:g} s, before the last of {count} clocks")
    high = np.interp(instants, time, q) > vdd / 2
    high_b = np.interp(instants, time, qb) > vdd / 2
    undecided = np.flatnonzero(high == high_b)
    if undecided.size:
        raise WaveError(f"q equals qb at {undecided.size} sampling instants, first at clock {undecided[0]}")
    return high.astype(int)


def mean_fs(bits):
    """Bitstream mean in full-scale units: all ones is +1, all zeros is -1."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise WaveError("no bits")
    return 2.0 * bits.mean() - 1.0


def added_back(bits, dither, gain=DITHER_GAIN):
    """y + g d for each clock, with y = 2 bs - 1 and d = 2 dith - 1, pairing each bit with its period's dither bit."""
    bits = np.asarray(bits)
    dither = np.asarray(dither)
    for name, values in (("bitstream", bits), ("dither", dither)):
        if values.ndim != 1 or values.size == 0:
            raise WaveError(f"the {name} must be a non-empty sequence")
        if not np.all((values == 0) | (values == 1)):
            raise WaveError(f"the {name} holds values other than 0 and 1")
    if bits.size != dither.size:
        raise WaveError(f"{bits.size} bits against {dither.size} dither bits")
    return (2.0 * bits - 1.0) + gain * (2.0 * dither - 1.0)


def dithered_mean_fs(bits, dither, gain=DITHER_GAIN):
    """Mean of y + g d in full-scale units, the bitstream mean with the dither added back."""
    return float(added_back(bits, dither, gain).mean())


def span_and_offset(mean_plus, mean_minus):
    """Span (1.0 with no gain error) and offset of the plus and minus half-scale means."""
    return mean_plus - mean_minus, (mean_plus + mean_minus) / 2


def crossings(time, value, level):
    """Times at which a piecewise-linear waveform crosses a level."""
    above = value > level
    index = np.flatnonzero(above[:-1] != above[1:])
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def longest_equal(time, q, qb, vdd, first_edge, period, count):
    """Longest time within any clock for which q and qb sit on the same side of vdd/2."""
    start = first_edge
    stop = first_edge + count * period
    cuts = np.concatenate([crossings(time, q, vdd / 2), crossings(time, qb, vdd / 2),
                           first_edge + np.arange(count + 1) * period])
    grid = np.union1d(time, cuts)
    grid = grid[(grid >= start) & (grid <= stop)]
    middle = (grid[:-1] + grid[1:]) / 2
    equal = (np.interp(middle, time, q) > vdd / 2) == (np.interp(middle, time, qb) > vdd / 2)
    clock = np.floor((middle - first_edge) / period).astype(int)
    per_clock = np.bincount(clock[equal], weights=np.diff(grid)[equal], minlength=count)
    return float(per_clock.max())
