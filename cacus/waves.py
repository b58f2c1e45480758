import numpy as np


class WaveError(ValueError):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file, one vector a name, each written with its own time column."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file")
    except ValueError as error:
        raise WaveError(f"{path}: garbled line ({error})")
    if rows.shape[0] < 2:
        raise WaveError(f"{path}: fewer than two time points")
    if rows.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: {rows.shape[1]} columns, expected {2 * len(names)} for {' '.join(names)}")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path}: value that is not a number")
    table = {"time": time}
    for index, name in enumerate(names):
        table[name] = rows[:, 2 * index + 1]
    return table


def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear waveform from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    level = np.interp(grid, time, value)
    return np.trapezoid(level, grid) / (stop - start)
