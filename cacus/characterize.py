import os
from concurrent.futures import ThreadPoolExecutor
import re
import subprocess

import numpy as np

from cacus import noise
from cacus.bitstream import crossings
from cacus.modulator import rising_edges
from cacus.netlist import subcircuit_devices
from cacus.rawfile import read_ascii_raw
from cacus.waves import WaveError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
MODULATOR = os.path.join(ROOT, "circuits", "cacus_modulator.spice")

CLOCK_PERIOD = 244.140625e-9
SWEEP_SPAN = 0.16
ORDER = 7

# comparator steps: two to settle the latch, then each magnitude with either sign about a centre
COMPARATOR_SETTLE_MV = [10.0, -10.0]
COMPARATOR_STEPS_MV = [0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0]
# a mismatch sample's latch offset can exceed the small steps; the steps are then centred again
# on the middle of the bracket that the decisions give, at most this many runs in all
COMPARATOR_RUNS = 3
COMPARATOR_MEASURED = 6
COMPARATOR_FIRST_EDGE = 100e-9
IMPEDANCE_BAND = (1e3, 10e3)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
# whole-modulator transients run at the loose tolerance, and one that stops runs again at the tight one
LOOSE_TOLERANCE = "reltol=1e-4"
TIGHT_TOLERANCE = "reltol=1e-5"

# ngspice's warnings (gmin stepping, a singular matrix on the way to an operating point) are not failures
FAILED = re.compile(r"\berror\b|aborted|timestep too small|could not|no such", re.IGNORECASE)


# decks and runs

def compose(template, folder, header, netlist, modulator=False):
    """Run deck in folder: the template's title, then the corner, the cells and the template's body."""
    with open(template) as stream:
        lines = stream.read().splitlines()
    if not lines:
        raise WaveError(f"{template}: empty deck")
    includes = [f".include {header}", f".include {netlist}"]
    if modulator:
        includes.append(f".include {MODULATOR}")
    body = [line for line in lines[1:] if not line.strip().lower().startswith(".include circuits/")]
    path = os.path.join(folder, os.path.basename(template))
    with open(path, "w") as stream:
        stream.write("\n".join([lines[0]] + includes + body) + "\n")
    return path


def run_ngspice(deck, folder):
    """Runs a deck in batch mode and returns the figures it echoes; any error line fails the run."""
    base = os.path.splitext(deck)[0]

    # ngspice's notes on stderr can land inside an echoed line, so the figures are read from stdout alone
    with open(base + ".log", "w") as output, open(base + ".err", "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=errors)
    with open(base + ".log") as stream:
        text = stream.read()
    with open(base + ".err") as stream:
        both = text + stream.read()
    problems = [line for line in both.splitlines()
                if FAILED.search(line) and not line.lstrip().lower().startswith(("warning", "osdi"))]
    if result.returncode != 0 or problems:
        detail = problems[0].strip() if problems else f"exit status {result.returncode}"
        raise WaveError(f"{os.path.basename(deck)}: {detail}")
    return read_figures(text)


def run_transient(deck, folder):
    """run_ngspice for the whole-modulator decks, and the number of reruns it took.

    A deck at the loose tolerance that stops with a time step too small, the Newton iterates having
    run away at a clock edge, is run once more at the tight one, its first log kept beside it; a
    second stop, or a stop of a deck that is not at the loose tolerance, fails the run.
    """
    try:
        return run_ngspice(deck, folder), 0
    except WaveError as error:
        if "timestep too small" not in str(error).lower():
            raise
        first = error
    with open(deck) as stream:
        text = stream.read()
    options = [line for line in text.splitlines() if line.lstrip().lower().startswith(".options")]
    if len(options) != 1 or options[0].count(LOOSE_TOLERANCE) != 1:
        raise first
    base = os.path.splitext(deck)[0]
    os.replace(base + ".log", base + "_stopped.log")
    with open(deck, "w") as stream:
        stream.write(text.replace(options[0], options[0].replace(LOOSE_TOLERANCE, TIGHT_TOLERANCE)))
    return run_ngspice(deck, folder), 1


def run_transients(decks, folder):
    """run_transient for several decks side by side, one ngspice process (one thread) each, and
    [(figures, reruns)] in the decks' order; the first failure is raised once all have ended."""
    with ThreadPoolExecutor(len(decks)) as pool:
        futures = [pool.submit(run_transient, deck, folder) for deck in decks]
    return [future.result() for future in futures]


def split_runs(deck):
    """The deck's two runs as two decks beside it, so that they can run side by side. The control
    block is cut at its first alterparam: the first deck keeps what comes before, the second what
    comes from there on, which sets its parameters and resets before its analysis as before."""
    with open(deck) as stream:
        lines = stream.read().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or not starts[0] < ends[0]:
        raise WaveError(f"{os.path.basename(deck)}: one .control block is needed to split its runs")
    start, end = starts[0], ends[0]
    cuts = [index for index in range(start + 1, end) if lines[index].strip().lower().startswith("alterparam")]
    if not cuts:
        raise WaveError(f"{os.path.basename(deck)}: no alterparam starts a second run")
    cut = cuts[0]
    base = os.path.splitext(deck)[0]
    paths = []
    for number, body in ((1, lines[start + 1:cut]), (2, lines[cut:end])):
        path = f"{base}_{number}.sp"
        with open(path, "w") as stream:
            stream.write("\n".join(lines[:start + 1] + body + lines[end:]) + "\n")
        paths.append(path)
    return paths


def read_figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise WaveError(f"unreadable figure: {line.strip()}")
    return values


def needed(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise WaveError(f"the run printed no {', '.join(missing)}")
    return [values[name] for name in names]


# v/i transfer and dac current

def fit_transfer(vin, current, order=ORDER):
    """Polynomial of ip - in against the input, K1 to K7 in A/V^n; the constant term is dropped."""
    vin = np.asarray(vin, dtype=float)
    current = np.asarray(current, dtype=float)
    if vin.size != current.size or vin.size < 2 * (order + 1):
        raise WaveError(f"{vin.size} points are too few for a polynomial of order {order}")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(current))):
        raise WaveError("the transfer curve holds a value that is not a number")
    scale = np.max(np.abs(vin))
    coefficients = np.polynomial.polynomial.polyfit(vin / scale, current, order)
    residual = current - np.polynomial.polynomial.polyval(vin / scale, coefficients)
    span = np.ptp(current)
    if span <= 0 or np.max(np.abs(residual)) > 1e-3 * span:
        raise WaveError(f"the polynomial misses the transfer curve by {np.max(np.abs(residual)):.3g} A")
    terms = coefficients / scale ** np.arange(order + 1)
    if terms[1] <= 0:
        raise WaveError(f"the transfer curve falls with the input (K1 = {terms[1]:.3g} A/V)")
    return {f"K{n}": float(terms[n]) for n in range(1, order + 1)}


def polynomial_current(terms, vin):
    vin = np.asarray(vin, dtype=float)
    return sum(terms[f"K{n}"] * vin ** n for n in range(1, ORDER + 1))


def dac_current(into_foldp, into_foldn):
    """Half the change of ip - in between the dac fully into foldp and fully into foldn."""
    idac = (into_foldp - into_foldn) / 2
    if not idac > 0:
        raise WaveError(f"ip - in is {into_foldp:.3g} A with the dac into foldp and {into_foldn:.3g} A into foldn")
    return idac


def read_sweep(path):
    table = read_table(path, ["ip", "in"])
    return table["time"], table["ip"] - table["in"]


def operating_transfer(folder):
    """ip - in against the input as the loop sees it: the mean of the sweeps with the dac fully into
    foldp and fully into foldn, since in operation the dac is never split."""
    vin, into_foldp = read_sweep(os.path.join(folder, "vi_sweep_p.dat"))
    vin_n, into_foldn = read_sweep(os.path.join(folder, "vi_sweep_n.dat"))
    if vin.size != vin_n.size or np.any(vin != vin_n):
        raise WaveError("the sweeps with the dac on either side differ in input")
    return vin, (into_foldp + into_foldn) / 2


# integrator

def integrator_impedance(frequency, held, free, band=IMPEDANCE_BAND):
    """R_OUT and C_INT from the folded current and the output voltage per volt of input.

    The free output over the held current is the integrator's impedance in the units of ip - in,
    so the model's equation dv/dt = i/C_INT - v/(R_OUT C_INT) holds with those currents.
    """
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise WaveError(f"fewer than two frequencies from {band[0]:g} to {band[1]:g} Hz")
    admittance = np.asarray(held)[inside] / np.asarray(free)[inside]
    conductance = admittance.real
    capacitance = admittance.imag / (2 * np.pi * frequency[inside])
    if np.any(conductance <= 0) or np.any(capacitance <= 0):
        raise WaveError("the integrator's admittance has a negative part")
    for name, value in (("conductance", conductance), ("capacitance", capacitance)):
        if np.ptp(value) > 0.02 * np.median(value):
            raise WaveError(f"the integrator's {name} moves by {np.ptp(value) / np.median(value):.1%} over the band")
    return 1.0 / float(np.median(conductance)), float(np.median(capacitance))


def read_complex(path):
    table = read_table(path, ["real", "imag"])
    return table["time"], table["real"] + 1j * table["imag"]


def dac_lag(table, vdd, idac):
    """Time by which the folded current lags the dac drive's crossing of vdd/2, from the charge
    that it misses while it settles; the mean of the two directions."""
    time = table["time"]
    current = table["ip"] - table["in"]
    edges = crossings(time, table["d"], vdd / 2)
    if edges.size != 2:
        raise WaveError(f"the dac drive crosses vdd/2 {edges.size} times, expected 2")
    lags = []
    for edge, stop in zip(edges, [edges[1], time[-1]]):
        stop = stop - 1e-9
        before = np.interp(edge - 1e-9, time, current)
        after = np.interp(stop, time, current)
        if abs(abs(after - before) - 2 * idac) > 0.05 * 2 * idac:
            raise WaveError(f"the folded current moves by {abs(after - before):.3g} A, not twice {idac:.3g} A")
        grid = np.linspace(edge, stop, 20001)
        settled = (np.interp(grid, time, current) - before) / (after - before)
        lags.append(np.trapezoid(1 - settled, grid))
    if min(lags) <= 0 or max(lags) > CLOCK_PERIOD / 4 or max(lags) > 1.5 * min(lags):
        raise WaveError(f"dac lags of {lags[0]:.3g} and {lags[1]:.3g} s")
    return float(np.mean(lags))


def swing(dac_into_foldn, dac_into_foldp):
    """V_LOW and V_HIGH: the railed differential output with the dac on either side."""
    if not dac_into_foldn < 0 < dac_into_foldp:
        raise WaveError(f"the output reads {dac_into_foldn:.3g} V with the dac into foldn and "
                        f"{dac_into_foldp:.3g} V into foldp")
    return dac_into_foldn, dac_into_foldp


# comparator

def comparator_steps(center=0.0):
    """Differential inputs in volts, one a clock; the sign alternates about center (volts) so that
    every decision toggles once center lies near the latch's offset."""
    steps = list(COMPARATOR_SETTLE_MV)
    for magnitude in COMPARATOR_STEPS_MV:
        steps += [magnitude, -magnitude]
    return center + 1e-3 * np.array(steps)


def decision_bracket(steps, decisions):
    """(low, high): the highest input decided 0 and the lowest decided 1; the offset lies between."""
    steps = np.asarray(steps, dtype=float)
    decisions = np.asarray(decisions)
    below = steps[decisions == 0]
    above = steps[decisions == 1]
    return (below.max() if below.size else -np.inf), (above.min() if above.size else np.inf)


def next_center(low, high):
    """The middle of the bracket; an open side is taken at the largest step beyond the known one."""
    reach = 2e-3 * max(COMPARATOR_STEPS_MV)
    if not np.isfinite(low) and not np.isfinite(high):
        raise WaveError("the comparator made no decision")
    if not np.isfinite(low):
        low = high - reach
    if not np.isfinite(high):
        high = low + reach
    if not low < high:
        raise WaveError("the decisions do not follow the input's sign about any one offset")
    return 0.5 * (low + high)


def write_steps(path, steps, period=CLOCK_PERIOD, first_edge=COMPARATOR_FIRST_EDGE):
    """PWL source vstep: each step is set a quarter period before its rising edge."""
    points = [(0.0, steps[0])]
    for index in range(1, len(steps)):
        start = first_edge + index * period - period / 4
        points += [(start, steps[index - 1]), (start + 1e-9, steps[index])]
    text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    with open(path, "w") as stream:
        stream.write(f"Vstep step 0 pwl({text})\n")


def comparator_decisions(table, vdd, count, period=CLOCK_PERIOD):
    """The bit of each of the first count clocks, read half a period after its rising edge.

    A decision near the null can glitch q or qb across vdd/2 before it settles, which the retiming
    flip-flop, clocked several nanoseconds later, never sees, so only the settled level counts here.
    """
    time = table["time"]
    rising = rising_edges(table, vdd)
    if rising.size < count:
        raise WaveError(f"{rising.size} rising clock edges for {count} steps")
    decisions = []
    for edge in rising[:count]:
        late = edge + period / 2
        q_level = np.interp(late, time, table["q"]) > vdd / 2
        qb_level = np.interp(late, time, table["qb"]) > vdd / 2
        if q_level == qb_level:
            raise WaveError(f"q equals qb half a period after the edge at {edge:.4g} s")
        decisions.append(1 if q_level else 0)
    return np.array(decisions)


def comparator_delays(table, vdd, steps, period=CLOCK_PERIOD, settle=0):
    """Decision and clock-to-bit delay at each step; the delay runs from the clock's rise at vdd/2
    to the mean of the q and qb crossings at vdd/2, and is nan where the bit did not change and on
    the first settle clocks, where the latch leaves the state of the operating point."""
    time = table["time"]
    decisions = comparator_decisions(table, vdd, len(steps), period)
    q_cross = crossings(time, table["q"], vdd / 2)
    qb_cross = crossings(time, table["qb"], vdd / 2)
    delays = []
    for index, edge in enumerate(rising_edges(table, vdd)[:len(steps)]):
        if index < settle:
            delays.append(np.nan)
            continue
        late = edge + period / 2
        q_here = q_cross[(q_cross > edge) & (q_cross < late)]
        qb_here = qb_cross[(qb_cross > edge) & (qb_cross < late)]
        if q_here.size == 1 and qb_here.size == 1:
            delays.append((q_here[0] + qb_here[0]) / 2 - edge)
        elif q_here.size == 0 and qb_here.size == 0:
            delays.append(np.nan)
        else:
            raise WaveError(f"q or qb crosses more than once after the edge at {edge:.4g} s")
    return decisions, np.array(delays)


def comparator_runs(folder, header, netlist, vdd):
    """Decisions, delays, steps and the number of runs of the comparator deck. A run whose steps
    leave fewer than COMPARATOR_MEASURED decisions that change the bit is repeated with the steps
    centred on the bracket of its decisions."""
    settle = len(COMPARATOR_SETTLE_MV)
    center = 0.0
    for run in range(1, COMPARATOR_RUNS + 1):
        steps = comparator_steps(center)
        write_steps(os.path.join(folder, "comparator_steps.sp"), steps)
        deck = compose(os.path.join(DECKS, "comparator.sp"), folder, header, netlist)
        run_ngspice(deck, folder)
        table = read_table(os.path.join(folder, "comparator.dat"), ["clk", "q", "qb"])
        decisions, delays = comparator_delays(table, vdd, steps, settle=settle)
        if np.isfinite(delays).sum() >= COMPARATOR_MEASURED:
            return decisions, delays, steps, run
        center = next_center(*decision_bracket(steps[settle:], decisions[settle:]))
    raise WaveError(f"{COMPARATOR_RUNS} runs of the comparator left fewer than {COMPARATOR_MEASURED} "
                    "decisions that changed the bit")


def fit_delay(steps, decisions, delays, period=CLOCK_PERIOD):
    """V_OS and t_d = TD_1MV - TD_SLOPE ln(|v - V_OS| / 1 mV), with TD_MIN and TD_MAX.

    V_OS is searched over the values that the decisions allow, by the least residual of the fit.
    """
    steps = np.asarray(steps, dtype=float)
    decisions = np.asarray(decisions)
    delays = np.asarray(delays, dtype=float)
    if not (steps.size == decisions.size == delays.size):
        raise WaveError("steps, decisions and delays differ in length")
    low, high = decision_bracket(steps, decisions)
    if not low < high:
        raise WaveError("the decisions do not follow the input's sign about any one offset")
    measured = np.isfinite(delays)
    if measured.sum() < COMPARATOR_MEASURED:
        raise WaveError(f"only {measured.sum()} decisions changed the bit")
    if np.any(delays[measured] <= 0) or np.any(delays[measured] > period / 2):
        raise WaveError("a clock-to-bit delay lies outside half a clock")
    span = 0.5 * np.abs(steps).max()
    candidates = np.linspace(max(low, -span), min(high, span), 2001)[1:-1]
    if candidates.size == 0:
        raise WaveError("no offset lies between the decisions")
    best = None
    for offset in candidates:
        logs = np.log(np.abs(steps[measured] - offset) / 1e-3)
        matrix = np.column_stack([np.ones_like(logs), -logs])
        solution, *_ = np.linalg.lstsq(matrix, delays[measured], rcond=None)
        error = np.sum((matrix @ solution - delays[measured]) ** 2)
        if best is None or error < best[0]:
            best = (error, offset, solution)
    _, offset, (td_1mv, td_slope) = best
    if td_slope <= 0:
        raise WaveError(f"the delay does not fall as the input grows (slope {td_slope:.3g} s)")
    td_max = min(td_1mv - td_slope * np.log(1e-6 / 1e-3), period / 2)
    return {
        "V_OS": float(offset),
        "TD_1MV": float(td_1mv),
        "TD_SLOPE": float(td_slope),
        "TD_MIN": float(delays[measured].min()),
        "TD_MAX": float(td_max),
    }


def retimed_drive(retime, lag, comparator_slowest, period=CLOCK_PERIOD):
    """T_DAC and T_CAPTURE from the retiming block's delays (ns) and the dac's lag (s).

    The dac and the dither unit move when the flip-flop's output has crossed and the folded current
    has followed it, so T_DAC is clkd, the flip-flop and the lag together. A decision that comes
    after capture_ns leaves the flip-flop's bit as it was.
    """
    clkd, flipflop, capture = (1e-9 * retime[name] for name in ("clkd_ns", "flipflop_ns", "capture_ns"))
    if not (0 < flipflop < clkd and 0 < capture < clkd + flipflop):
        raise WaveError(f"clkd {clkd:.3g} s, flip-flop {flipflop:.3g} s and capture {capture:.3g} s are out of order")
    if capture <= comparator_slowest:
        raise WaveError(f"the flip-flop takes decisions up to {capture:.3g} s, before the comparator's slowest "
                        f"of {comparator_slowest:.3g} s")
    t_dac = clkd + flipflop + lag
    if t_dac >= period / 2:
        raise WaveError(f"the dac moves {t_dac:.3g} s after the edge, more than half a clock")
    return {"T_DAC": t_dac, "T_CAPTURE": capture}


def dither_current(idac, dither_ratio):
    """IDITH from the dither unit's step against the dac's, where dither_ratio is 1 for exactly an eighth."""
    if not 0 < dither_ratio < 8:
        raise WaveError(f"the dither unit carries {dither_ratio:.3g} of an eighth of the dac's current")
    return idac * dither_ratio / 8


# offset and noise

def input_offset(vos_mv):
    """VIN_OFFSET: the model adds it to the input, so it is the nulling input with its sign turned."""
    return -1e-3 * vos_mv


def noise_uvrms(folder, netlist):
    core = subcircuit_devices(netlist, "cacus_core")
    split = noise.read_state(folder, "noise.raw", core)
    side = noise.read_state(folder, "noise_side.raw", core)
    return 1e6 * noise.figures(split, side)["vin"]


# whole characterization

def run_deck(name, folder, header, netlist, decks=DECKS):
    """run_ngspice on one characterization deck, composed into folder."""
    return run_ngspice(compose(os.path.join(decks, name), folder, header, netlist), folder)


def side_by_side(tasks):
    """{name: result} of the functions of tasks, one thread each, side by side; the first failure,
    in the tasks' order, is raised once all have ended. The tasks must share no file."""
    with ThreadPoolExecutor(len(tasks)) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
    return {name: future.result() for name, future in futures.items()}


def characterize(folder, header, netlist, vdd):
    """Every model parameter at the corner and sample of header, with the figures behind them.

    The block decks run one after another, so that a characterization is one ngspice process at a
    time beside whatever else the bench runs."""
    figures = {}
    parameters = {"CLOCK_PERIOD": CLOCK_PERIOD}
    benches = os.path.join(ROOT, "benches")
    printed = {
        "vi": run_deck("vi.sp", folder, header, netlist),
        "integrator": run_deck("integrator.sp", folder, header, netlist),
        "comparator": comparator_runs(folder, header, netlist, vdd),
        "retime": run_deck("retime.sp", folder, header, netlist),
        "dither_ratio": run_deck("dither_ratio.sp", folder, header, netlist, benches),
        "offset": run_deck("offset.sp", folder, header, netlist, benches),
        "noise": run_deck("noise.sp", folder, header, netlist, benches),
    }

    vin, current = operating_transfer(folder)
    if vin.min() > -SWEEP_SPAN * 0.99 or vin.max() < SWEEP_SPAN * 0.99:
        raise WaveError(f"the sweep runs from {vin.min():g} to {vin.max():g} V")
    parameters.update(fit_transfer(vin, current))
    into_foldn, into_foldp = needed(printed["vi"], "ifold_dac_n_ua", "ifold_dac_p_ua")
    parameters["IDAC"] = dac_current(1e-6 * into_foldp, 1e-6 * into_foldn)
    table = read_table(os.path.join(folder, "vi_dac_step.dat"), ["ip", "in", "d"])
    lag = dac_lag(table, vdd, parameters["IDAC"])

    frequency, held = read_complex(os.path.join(folder, "integrator_held.dat"))
    frequency_free, free = read_complex(os.path.join(folder, "integrator_free.dat"))
    if frequency.size != frequency_free.size or np.any(frequency != frequency_free):
        raise WaveError("the held and free ac runs differ in frequency")
    parameters["R_OUT"], parameters["C_INT"] = integrator_impedance(frequency, held, free)
    parameters["V_LOW"], parameters["V_HIGH"] = swing(*needed(printed["integrator"], "vout_dac_n_v", "vout_dac_p_v"))

    decisions, delays, steps, runs = printed["comparator"]
    comparator = fit_delay(steps, decisions, delays)
    parameters.update(comparator)

    retime = needed(printed["retime"], "clkd_ns", "flipflop_ns", "capture_ns")
    retime = dict(zip(("clkd_ns", "flipflop_ns", "capture_ns"), retime))
    parameters.update(retimed_drive(retime, lag, float(np.nanmax(delays))))

    (ratio,) = needed(printed["dither_ratio"], "dither_ratio")
    parameters["IDITH"] = dither_current(parameters["IDAC"], ratio)

    (vos_mv,) = needed(printed["offset"], "vos_mv")
    parameters["VIN_OFFSET"] = input_offset(vos_mv)

    parameters["NOISE_UVRMS"] = noise_uvrms(folder, netlist)

    figures["vi_at_70mv_ua"] = 1e6 * float(polynomial_current(parameters, 0.07))
    figures["vi_to_idac_at_70mv"] = figures["vi_at_70mv_ua"] * 1e-6 / parameters["IDAC"]
    figures["step_per_clock_mv"] = 1e3 * parameters["IDAC"] * CLOCK_PERIOD / parameters["C_INT"]
    figures["dac_lag_ns"] = 1e9 * lag
    figures["comparator_td_1mv_ns"] = 1e9 * comparator["TD_1MV"]
    figures["comparator_delay_max_ns"] = 1e9 * float(np.nanmax(delays))
    figures["comparator_delay_min_ns"] = 1e9 * float(np.nanmin(delays))
    figures["comparator_runs"] = runs
    figures.update(retime)
    figures["dither_ratio"] = ratio
    return parameters, figures


def printable(parameters):
    """The parameters as figures in the units that a reader expects."""
    scaled = {}
    for n in range(1, ORDER + 1):
        scaled[f"k{n}_ua_per_v{n if n > 1 else ''}"] = 1e6 * parameters[f"K{n}"]
    scaled["idac_ua"] = 1e6 * parameters["IDAC"]
    scaled["c_int_pf"] = 1e12 * parameters["C_INT"]
    scaled["r_out_mohm"] = 1e-6 * parameters["R_OUT"]
    scaled["v_low_v"] = parameters["V_LOW"]
    scaled["v_high_v"] = parameters["V_HIGH"]
    scaled["v_os_mv"] = 1e3 * parameters["V_OS"]
    scaled["td_1mv_ns"] = 1e9 * parameters["TD_1MV"]
    scaled["td_slope_ns"] = 1e9 * parameters["TD_SLOPE"]
    scaled["td_min_ns"] = 1e9 * parameters["TD_MIN"]
    scaled["td_max_ns"] = 1e9 * parameters["TD_MAX"]
    scaled["t_dac_ns"] = 1e9 * parameters["T_DAC"]
    scaled["t_capture_ns"] = 1e9 * parameters["T_CAPTURE"]
    scaled["idith_ua"] = 1e6 * parameters["IDITH"]
    scaled["vin_offset_mv"] = 1e3 * parameters["VIN_OFFSET"]
    scaled["noise_uvrms"] = parameters["NOISE_UVRMS"]
    return scaled
