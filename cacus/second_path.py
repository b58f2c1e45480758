import os

import numpy as np

from cacus.characterize import (CLOCK_PERIOD, COMPARATOR_FIRST_EDGE, DECKS, characterize, comparator_decisions, compose,
                                integrator_impedance, needed, read_complex, run_ngspice, side_by_side)
from cacus.waves import WaveError, read_table

GM2_SPAN = 0.3
GM2_ORDER = 3
IMPEDANCE_BAND = (1e3, 10e3)

# the swing ends where the held output current at full v1 has fallen by a tenth
SWING_SHARE = 0.9

# comparator weight: v2 nulls searched at v1 of +50, 0 and -50 mV, each after a one and after a zero
WEIGHT_V1 = 0.05
WEIGHT_RANGE = (0.6, 1.6)
OFFSET_RANGE = 0.005
SETTLE = [(0.0, 0.01), (0.0, -0.01)]
# a coarse grid of 16 steps over the widest range (60 mV) and a fine one of 16 steps over each coarse
# step bracket a null to 0.23 mV, a weight to about 0.2% and the offset to about 0.1 mV, against a
# second state that swings by hundreds of millivolts
COARSE_STEPS = 16
FINE_STEPS = 16


# gm2 transfer

def read_transfer(path):
    """v1 and i2 = ip2 - in2 from the sweep, as the currents the held outputs deliver."""
    table = read_table(path, ["ip", "in"])
    return table["time"], table["ip"] - table["in"]


def fit_gm2(v1, current, order=GM2_ORDER, span=GM2_SPAN):
    """GM2_K1 to GM2_K3 in A/V^n; the constant term is dropped."""
    v1 = np.asarray(v1, dtype=float)
    current = np.asarray(current, dtype=float)
    if v1.size != current.size or v1.size < 2 * (order + 1):
        raise WaveError(f"{v1.size} points are too few for a polynomial of order {order}")
    if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(current))):
        raise WaveError("the gm2 transfer holds a value that is not a number")
    if v1.min() > -span * 0.99 or v1.max() < span * 0.99:
        raise WaveError(f"the gm2 sweep runs from {v1.min():g} to {v1.max():g} V, not over +-{span:g} V")
    coefficients = np.polynomial.polynomial.polyfit(v1 / span, current, order)
    residual = current - np.polynomial.polynomial.polyval(v1 / span, coefficients)
    extent = np.ptp(current)
    if extent <= 0 or np.max(np.abs(residual)) > 1e-3 * extent:
        raise WaveError(f"the polynomial misses the gm2 transfer by {np.max(np.abs(residual)):.3g} A")
    terms = coefficients / span ** np.arange(order + 1)
    if terms[1] <= 0:
        raise WaveError(f"i2 falls as v1 rises (GM2_K1 = {terms[1]:.3g} A/V)")
    return {f"GM2_K{n}": float(terms[n]) for n in range(1, order + 1)}


def gm2_current(terms, v1):
    v1 = np.asarray(v1, dtype=float)
    return sum(terms[f"GM2_K{n}"] * v1 ** n for n in range(1, GM2_ORDER + 1))


# swing

def swing_limit(forced, current, share=SWING_SHARE):
    """The held v2 at which the current delivered at full v1 has fallen to share of its value at v2 = 0.

    forced runs outward from 0 or inward to 0; current keeps one sign while the integrator works.
    """
    forced = np.asarray(forced, dtype=float)
    current = np.asarray(current, dtype=float)
    if forced.size < 3 or forced.size != current.size:
        raise WaveError("the swing sweep has too few points")
    order = np.argsort(np.abs(forced))
    forced, current = forced[order], current[order]
    if abs(forced[0]) > 1e-9:
        raise WaveError("the swing sweep does not start at v2 = 0")
    start = current[0]
    if start == 0 or np.sign(forced[-1]) != np.sign(start):
        raise WaveError(f"the output delivers {start:.3g} A at v2 = 0 toward the {'high' if forced[-1] > 0 else 'low'} side")
    level = current / start
    below = np.flatnonzero(level < share)
    if below.size == 0:
        raise WaveError(f"the output still delivers {level[-1]:.1%} of its current at v2 = {forced[-1]:g} V")
    index = below[0]
    if index == 0:
        raise WaveError("the swing ends at v2 = 0")
    return float(np.interp(share, [level[index], level[index - 1]], [forced[index], forced[index - 1]]))


def swing_limits(low_sweep, high_sweep):
    """V2_LOW and V2_HIGH from the sweeps at v1 = -0.3 V and +0.3 V."""
    low = swing_limit(*low_sweep)
    high = swing_limit(*high_sweep)
    if not low < 0 < high:
        raise WaveError(f"swing limits of {low:.3g} and {high:.3g} V")
    return low, high


# comparator weight and offset

def null_searches(v1=WEIGHT_V1, weights=WEIGHT_RANGE, offset=OFFSET_RANGE):
    """Ranges [v1, previous bit, low, high] that hold the v2 nulling each v1."""
    searches = []
    for level in (v1, 0.0, -v1):
        ends = sorted([-weights[0] * level, -weights[1] * level])
        for previous in (1, 0):
            searches.append([level, previous, ends[0] - offset, ends[1] + offset])
    return searches


def volts(value):
    """A test input rounded to a nanovolt, so that grids about zero stay symmetric and a symmetric
    comparator's offset and bend come out exactly zero."""
    return round(float(value), 9)


def coarse_step(searches):
    return max(high - low for _, _, low, high in searches) / COARSE_STEPS


def coarse_inputs(searches):
    """(v1, v2) of each clock: two settling clocks, then each level's grid swept up and back down.

    Going up, every test before the first one decides after a zero, and coming down every test before
    the first zero decides after a one, so each null's transition is seen with its own last bit.
    """
    step = coarse_step(searches)
    inputs = list(SETTLE)
    for level in dict.fromkeys(search[0] for search in searches):
        low = min(search[2] for search in searches if search[0] == level)
        high = max(search[3] for search in searches if search[0] == level)
        grid = np.linspace(low, high, int(np.ceil((high - low) / step - 1e-9)) + 1)
        inputs += [(level, volts(v2)) for v2 in np.concatenate([grid, grid[::-1]])]
    return inputs


def fine_inputs(searches, brackets, step):
    """Two settling clocks, then for each search a clock at the end of its range that gives its last
    bit, and a sweep from that side through its coarse bracket in steps of step."""
    inputs = list(SETTLE)
    for level, previous, start, stop in searches:
        low, high = brackets[(level, previous)]
        count = max(1, int(np.ceil((high - low) / step - 1e-6)))
        if previous:
            grid = [stop] + list(high - (high - low) * np.arange(count) / count)
        else:
            grid = [start] + list(low + (high - low) * np.arange(count) / count)
        inputs += [(level, volts(v2)) for v2 in grid]
    return inputs


def decisions(decide, inputs):
    bits = list(decide(inputs))
    if len(bits) != len(inputs):
        raise WaveError(f"{len(bits)} decisions for {len(inputs)} clocks")
    return bits


def tests(inputs, bits):
    """(v1, previous bit, v2, bit) of every clock after the settling ones."""
    return [(inputs[index][0], bits[index - 1], inputs[index][1], bits[index])
            for index in range(len(SETTLE), len(inputs))]


def null_brackets(searches, tested):
    """{(v1, previous bit): (low, high)}, the highest v2 decided zero and the lowest decided one."""
    brackets = {}
    for level, previous, v2, bit in tested:
        low, high = brackets.get((level, previous), (-np.inf, np.inf))
        brackets[(level, previous)] = (low, min(high, v2)) if bit else (max(low, v2), high)
    for level, previous, start, stop in searches:
        low, high = brackets.get((level, previous), (-np.inf, np.inf))
        if not (np.isfinite(low) and np.isfinite(high)):
            raise WaveError(f"the v2 null at v1 = {level:g} V after a {previous} lies outside {start:.4g} to {stop:.4g} V")
        if not low < high:
            raise WaveError(f"at v1 = {level:g} V after a {previous} v2 = {high:.4g} V decides a one and "
                            f"{low:.4g} V a zero")
    return brackets


def find_nulls(decide, v1=WEIGHT_V1):
    """Each search's null from two runs of decide(inputs), which returns one bit a clock, 1 where q is high.

    The first run's grid brackets every null and the second narrows each bracket. The brackets take
    every test of both runs, so a second run that contradicts the first is an error, and a null that
    the fine sweep does not bracket to its step fails.
    """
    searches = null_searches(v1)
    inputs = coarse_inputs(searches)
    coarse = tests(inputs, decisions(decide, inputs))
    brackets = null_brackets(searches, coarse)

    step = coarse_step(searches) / FINE_STEPS
    inputs = fine_inputs(searches, brackets, step)
    brackets = null_brackets(searches, coarse + tests(inputs, decisions(decide, inputs)))
    for level, previous, _, _ in searches:
        low, high = brackets[(level, previous)]
        if high - low > step * (1 + 1e-6):
            raise WaveError(f"the v2 null at v1 = {level:g} V after a {previous} is bracketed only to "
                            f"{low:.4g} to {high:.4g} V")
    return {(level, previous): sum(brackets[(level, previous)]) / 2 for level, previous, _, _ in searches}


def weight_and_offset(nulls, v1=WEIGHT_V1):
    """A_WEIGHT, V_OS2, the bend and the hysteresis, for a decision of sign(A_WEIGHT v1 + v2 - V_OS2).

    Each null is the mean of the searches after a one and after a zero, which cancels the latch's
    memory of the last bit. The hysteresis is positive where the decision follows the last bit, and
    the bend is how far the null at v1 = 0 lies off the line through the other two.
    """
    try:
        mean = {level: (nulls[(level, 1)] + nulls[(level, 0)]) / 2 for level in (v1, 0.0, -v1)}
        hysteresis = (nulls[(0.0, 0)] - nulls[(0.0, 1)]) / 2
    except KeyError as missing:
        raise WaveError(f"no null for {missing}")
    weight = (mean[-v1] - mean[v1]) / (2 * v1)
    if not weight > 0:
        raise WaveError(f"the comparator weighs v1 by {weight:.3g} against v2")
    return {"A_WEIGHT": float(weight), "V_OS2": float(mean[0.0]),
            "bend": float((mean[v1] + mean[-v1]) / 2 - mean[0.0]), "hysteresis": float(hysteresis)}


def write_inputs(path, inputs, period=CLOCK_PERIOD, first_edge=COMPARATOR_FIRST_EDGE):
    """PWL sources vstep1 (v1) and vstep2 (v2), each value set a quarter period before its edge, and the
    run's length, stop, a quarter period after the last clock's decision is read."""
    stop = first_edge + (len(inputs) - 0.25) * period
    lines = [f".csparam stop={stop:.6e}"]
    for column, name in ((0, "vstep1 step1"), (1, "vstep2 step2")):
        points = [(0.0, inputs[0][column])]
        for index in range(1, len(inputs)):
            start = first_edge + index * period - period / 4
            points += [(start, inputs[index - 1][column]), (start + 1e-9, inputs[index][column])]
        text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
        lines.append(f"{name} 0 pwl({text})")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def transistor_decisions(folder, header, netlist, vdd):
    """decide() for find_nulls, on the comparator deck at the corner of header."""
    deck = compose(os.path.join(DECKS, "comparator2.sp"), folder, header, netlist)

    def decide(inputs):
        write_inputs(os.path.join(folder, "comparator2_steps.sp"), inputs)
        run_ngspice(deck, folder)
        table = read_table(os.path.join(folder, "comparator2.dat"), ["clk", "q", "qb"])
        if table["time"][-1] < COMPARATOR_FIRST_EDGE + (len(inputs) - 0.5) * CLOCK_PERIOD:
            raise WaveError(f"the comparator run ends at {table['time'][-1]:g} s")
        return list(comparator_decisions(table, vdd, len(inputs)))

    return decide


# whole characterization

def characterize_second(folder, header, netlist, vdd):
    """The second-order parameters at the corner of header, and the figures behind them."""
    parameters = {}
    deck = compose(os.path.join(DECKS, "second.sp"), folder, header, netlist)
    printed = run_ngspice(deck, folder)
    (v2_op_mv,) = needed(printed, "v2_op_mv")
    if abs(v2_op_mv) > 50:
        raise WaveError(f"the servo left v2 at {v2_op_mv:.3g} mV")

    parameters.update(fit_gm2(*read_transfer(os.path.join(folder, "second_transfer.dat"))))
    frequency, held = read_complex(os.path.join(folder, "second_held.dat"))
    frequency_free, free = read_complex(os.path.join(folder, "second_free.dat"))
    if frequency.size != frequency_free.size or np.any(frequency != frequency_free):
        raise WaveError("the held and free ac runs differ in frequency")
    parameters["R_OUT2"], parameters["C2"] = integrator_impedance(frequency, held, free, IMPEDANCE_BAND)
    parameters["V2_LOW"], parameters["V2_HIGH"] = swing_limits(
        read_transfer(os.path.join(folder, "second_swing_low.dat")),
        read_transfer(os.path.join(folder, "second_swing_high.dat")))

    nulls = find_nulls(transistor_decisions(folder, header, netlist, vdd))
    weight = weight_and_offset(nulls)
    parameters["A_WEIGHT"] = weight["A_WEIGHT"]
    parameters["V_OS2"] = weight["V_OS2"]

    figures = loop_coefficients(parameters)
    figures["gm2_at_0p3v_us"] = 1e6 * float(gm2_current(parameters, GM2_SPAN)) / GM2_SPAN
    figures["v2_op_mv"] = v2_op_mv
    figures["a_bend_mv"] = 1e3 * weight["bend"]
    figures["hysteresis2_mv"] = 1e3 * weight["hysteresis"]
    return parameters, figures


def characterize_both(folder, header, netlist, vdd):
    """Both characterizations side by side: the parameters of both paths, and the figures of each."""
    done = side_by_side({
        "first": lambda: characterize(folder, header, netlist, vdd),
        "second": lambda: characterize_second(folder, header, netlist, vdd),
    })
    (parameters, figures), (second, second_figures) = done["first"], done["second"]
    return parameters | second, figures, second_figures


def loop_coefficients(parameters, period=CLOCK_PERIOD):
    """g2 and the second integrator's leak per clock; both are plain ratios, so no step unit enters."""
    try:
        gm, capacitance, resistance = parameters["GM2_K1"], parameters["C2"], parameters["R_OUT2"]
    except KeyError as missing:
        raise WaveError(f"no parameter {missing}")
    if not (gm > 0 and capacitance > 0 and resistance > 0):
        raise WaveError(f"GM2_K1 {gm:.3g}, C2 {capacitance:.3g} and R_OUT2 {resistance:.3g} must be positive")
    return {"g2": gm * period / capacitance, "leak2_per_clock": period / (resistance * capacitance)}


def printable(parameters):
    return {
        "gm2_k1_us": 1e6 * parameters["GM2_K1"],
        "gm2_k2_ua_per_v2": 1e6 * parameters["GM2_K2"],
        "gm2_k3_ua_per_v3": 1e6 * parameters["GM2_K3"],
        "c2_pf": 1e12 * parameters["C2"],
        "r_out2_mohm": 1e-6 * parameters["R_OUT2"],
        "v2_low_v": parameters["V2_LOW"],
        "v2_high_v": parameters["V2_HIGH"],
        "a_weight": parameters["A_WEIGHT"],
        "v_os2_mv": 1e3 * parameters["V_OS2"],
    }

