import numpy as np

from cacus.waves import WaveError


def harmonic_db(time, value, frequency, harmonic, periods=1, points=4096):
    """Level of one harmonic against the fundamental, over the last whole periods of a run."""
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise WaveError(f"the run is shorter than {periods} period(s) of {frequency:g} Hz")
    grid = start + np.arange(points) * (stop - start) / points
    spectrum = np.fft.rfft(np.interp(grid, time, value))
    fundamental = abs(spectrum[periods])
    if fundamental == 0:
        raise WaveError("no fundamental")
    return 20 * np.log10(abs(spectrum[harmonic * periods]) / fundamental)
