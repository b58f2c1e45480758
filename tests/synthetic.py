import numpy as np

VDD = 1.2
PERIOD = 244.140625e-9
FIRST_EDGE = 100e-9
DELAY = 20e-9


def clock(time):
    phase = (time - FIRST_EDGE) % PERIOD
    return np.where((time >= FIRST_EDGE) & (phase < PERIOD / 2), VDD, 0.0)


def bitstream(time, bits):
    """q after each rising edge, settled DELAY later, held for the period."""
    index = np.floor((time - FIRST_EDGE - DELAY) / PERIOD).astype(int)
    held = np.where(index >= 0, np.asarray(bits)[np.clip(index, 0, len(bits) - 1)], 0)
    return VDD * held


def timeline(clocks, steps=40):
    return FIRST_EDGE + np.arange(clocks * steps + steps) * PERIOD / steps - PERIOD / 2


def write_run(path, bits, idd=-60e-6, cascode_p=2e-6, cascode_n=3e-6, steps=40, overlap_clock=None):
    """A modulator run; the sr latch's q and qb are both held high over one time step at overlap_clock's edge."""
    time = timeline(len(bits), steps)
    bs = bitstream(time, bits)
    q, qb = bs, VDD - bs
    if overlap_clock is not None:
        start = FIRST_EDGE + overlap_clock * PERIOD
        held = (time >= start) & (time <= start + PERIOD / steps)
        q = np.where(held, VDD, q)
        qb = np.where(held, VDD, qb)
    columns = [clock(time), bs, VDD - bs, np.full_like(time, idd), np.full_like(time, cascode_p),
               np.full_like(time, cascode_n), q, qb]
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows)
