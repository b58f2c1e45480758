import argparse
import os
import sys

from cacus import model
from cacus.model_bench import FULL_SCALE, TONE_HZ
from cacus.waves import WaveError

# largest stable inputs: first-order, the loop's own full scale at slow_cold (the overload input of
# 119.1 mV); second-order, 0.8 of it
FIRST_ORDER_PEAK = 0.85 * FULL_SCALE
SECOND_ORDER_PEAK = 0.8 * FIRST_ORDER_PEAK

# four periods of the 1 kHz tone
CLOCKS = 16384

# a state within this fraction of the model's swing is taken as clipped
CLIP_MARGIN = 0.02


def peaks(parameters, folder, order2, peak, name):
    """Largest |v1| and |v2| of the model with a 1 kHz sine of this peak, in volts."""
    values = dict(parameters, ORDER2=int(order2), CLOCKS=CLOCKS, TONE_PEAK=peak, TONE_HZ=TONE_HZ)
    extremes = model.run_peaks(values, folder, name)
    v1 = max(-extremes["v1_min"], extremes["v1_max"])
    if v1 >= (1 - CLIP_MARGIN) * min(-parameters["V_LOW"], parameters["V_HIGH"]):
        raise WaveError(f"{name}: v1 reaches {v1:.4g} V, the model's swing, so {peak:g} V is past the stable range")
    v2 = 0.0
    if order2:
        v2 = max(-extremes["v2_min"], extremes["v2_max"])
        if v2 >= (1 - CLIP_MARGIN) * min(-parameters["V2_LOW"], parameters["V2_HIGH"]):
            raise WaveError(f"{name}: v2 reaches {v2:.4g} V, the model's swing, so {peak:g} V is past the stable range")
    return v1, v2


def held_states(files, folder, first_peak=FIRST_ORDER_PEAK, second_peak=SECOND_ORDER_PEAK):
    """{(corner, mode): (v1, v2)} and the largest of each over the corners, in volts."""
    states = {}
    for corner, path in files.items():
        parameters = model.read_parameters(path)
        states[corner, "first"] = peaks(parameters, folder, False, first_peak, f"{corner}_first")
        states[corner, "second"] = peaks(parameters, folder, True, second_peak, f"{corner}_second")
    largest = {}
    for mode in ("first", "second"):
        largest[mode] = tuple(max(states[key][index] for key in states if key[1] == mode) for index in (0, 1))
    return states, largest


def main(argv):
    parser = argparse.ArgumentParser(prog="cacus.held_states",
                                     description="peak integrator states of the model at the largest stable inputs")
    parser.add_argument("parameters", nargs="+", help="CORNER=FILE, a model bench's parameters.txt")
    parser.add_argument("--out", required=True, help="run folder")
    options = parser.parse_args(argv)
    files = {}
    for item in options.parameters:
        corner, equals, path = item.partition("=")
        if not equals or not corner or not path:
            parser.error(f"{item!r} is not CORNER=FILE")
        files[corner] = path
    os.makedirs(options.out, exist_ok=True)
    try:
        states, largest = held_states(files, options.out)
    except (WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"first_order_input_mv = {1e3 * FIRST_ORDER_PEAK:.4g}")
    print(f"second_order_input_mv = {1e3 * SECOND_ORDER_PEAK:.4g}")
    for (corner, mode), (v1, v2) in states.items():
        print(f"{corner}_{mode}_v1_mv = {1e3 * v1:.4g}")
        if mode == "second":
            print(f"{corner}_{mode}_v2_mv = {1e3 * v2:.4g}")
    for mode, (v1, v2) in largest.items():
        print(f"{mode}_v1_mv = {1e3 * v1:.4g}")
        if mode == "second":
            print(f"{mode}_v2_mv = {1e3 * v2:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
