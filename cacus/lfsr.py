import numpy as np

# x^23 + x^18 + 1, shifted towards the high end, with the oldest stage as the output
LENGTH = 23
TAP = 18
SEED = 0x3A5C96

# the modulator's retiming flip-flop takes dith 6 to 16 ns after the edge, so the logic changes it earlier
EDGE_DELAY = 2e-9
EDGE_TIME = 1e-9


def sequence(count, seed=SEED, complement=False):
    """Dither bits of periods 0 to count - 1: bit 0 is the output held in reset, then one bit per advance."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"the bit count must be a positive whole number, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 1 << LENGTH:
        raise ValueError(f"the seed must be a non-zero {LENGTH}-bit number, not {seed!r}")
    state = int(seed)
    mask = (1 << LENGTH) - 1
    bits = np.empty(count, dtype=int)
    for n in range(count):
        bits[n] = state >> (LENGTH - 1)
        feedback = (state >> (LENGTH - 1) ^ state >> (TAP - 1)) & 1
        state = (state << 1 | feedback) & mask
    return 1 - bits if complement else bits


def pwl(bits, first_edge, period, high, delay=EDGE_DELAY, rise=EDGE_TIME):
    """Corner points of dith for a transient: bit n from delay after rising edge n, bit 0 from time 0."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("the dither bits must be a non-empty sequence of 0 and 1")
    if not (period > 0 and high > 0 and 0 <= delay and 0 < rise and delay + rise < period and first_edge >= 0):
        raise ValueError("the edge times must fit inside one clock period")
    points = [(0.0, high * bits[0])]
    for n in range(1, bits.size):
        if bits[n] != bits[n - 1]:
            start = first_edge + n * period + delay
            points.append((start, high * bits[n - 1]))
            points.append((start + rise, high * bits[n]))
    return points


def pwl_source(bits, first_edge, period, high, delay=EDGE_DELAY, rise=EDGE_TIME):
    """The same points as the text of an ngspice pwl() source."""
    points = pwl(bits, first_edge, period, high, delay, rise)
    return "pwl(" + " ".join(f"{time:.10g} {value:.6g}" for time, value in points) + ")"
