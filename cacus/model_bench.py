import argparse
import math
import os
import sys

from cacus import model
from cacus.bitstream import DITHER_GAIN, added_back
from cacus import second_path
from cacus.characterize import CLOCK_PERIOD, printable, side_by_side
from cacus.sndr import dithered_tone_analysis, tone_analysis
from cacus.waves import WaveError

CLOCKS = 2 ** 18
TONE_PEAK = 0.07
BAND = (20.0, 8000.0)
FULL_SCALE = 0.14

# 1 kHz is bin 64 of 2^18 clocks at 4.096 MHz
TONE_HZ = 1000.0

# second-order figures
SMALL_PEAK = FULL_SCALE * 1e-3
DC_SMALL_FS = 0.0005
OVERLOAD_FS = 1.2
OVERLOAD_CLOCKS = 600
RECOVERY_SETTLE = 512
RECOVERY_WAIT = 256
RECOVERY_CLOCKS = 1024

# first-order dead zone
DEAD_ZONE_CLOCKS = 2 ** 16
DEAD_ZONE_SETTLE = 256
DEAD_ZONE_SEARCH_FS = 0.01
DEAD_ZONE_RESOLUTION_FS = 1e-5

# parameters that only the second-order mode and the retimed drive bring; the characterization gives all or none
SECOND_ORDER = ("GM2_K1", "GM2_K2", "GM2_K3", "C2", "R_OUT2", "V2_LOW", "V2_HIGH", "A_WEIGHT", "V_OS2",
                "T_DAC", "T_CAPTURE", "IDITH")


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise WaveError(f"{', '.join(missing)} not set")
    return [os.environ[name] for name in names[:3]] + [float(os.environ["SIGNOFF_VDD"])]


def print_figures(*groups):
    for group in groups:
        for name, value in group.items():
            print(f"{name} = {value:.6g}")


def command(measure, *arguments):
    """Runs a bench's measurement and prints its figures; any failure is the exit status 1."""
    try:
        groups = measure(*arguments)
    except (WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(*groups)
    return 0


def has_second_order(parameters):
    present = [name for name in SECOND_ORDER if name in parameters]
    if present and len(present) < len(SECOND_ORDER):
        missing = [name for name in SECOND_ORDER if name not in parameters]
        raise WaveError(f"the second-order parameters lack {', '.join(missing)}")
    return bool(present)


def sndr(parameters, folder, peak=TONE_PEAK, name="tone"):
    """First-order SNDR at 1 kHz over 2^18 clocks, with the model's seeded noise."""
    values = dict(parameters, ORDER2=0, CLOCKS=CLOCKS, TONE_PEAK=peak, TONE_HZ=TONE_HZ)
    bits = model.run(values, folder, name)
    analysis = tone_analysis(bits, 1.0 / CLOCK_PERIOD, TONE_HZ, BAND)
    return analysis["sndr_db"], analysis["amplitude_fs"]


def sndr2(parameters, folder, peak=TONE_PEAK, name="tone2"):
    """Second-order SNDR of y + g d at 1 kHz over 2^18 clocks, with dither and the model's seeded noise."""
    values = dict(parameters, ORDER2=1, CLOCKS=CLOCKS, TONE_PEAK=peak, TONE_HZ=TONE_HZ)
    bits, dither = model.run_with_dither(values, folder, name)
    analysis = dithered_tone_analysis(bits, dither, 1.0 / CLOCK_PERIOD, TONE_HZ, BAND)
    return analysis["sndr_db"], analysis["amplitude_fs"]


def dynamic_range_db(sndr_db, amplitude_fs):
    """Full scale over the in-band noise and distortion of a tone's run: a sine of amplitude 1 FS
    over everything in the band but the tone, so the tone's SNDR raised by its distance below full scale."""
    if not 0 < amplitude_fs <= 1:
        raise WaveError(f"a tone of {amplitude_fs:g} FS gives no dynamic range")
    return sndr_db - 20 * math.log10(amplitude_fs)


def output(bits, dither, order2):
    """What the logic decimates: y + g d in second-order mode and y alone in first-order mode."""
    if order2:
        return added_back(bits, dither, DITHER_GAIN)
    return added_back(bits, dither, 0.0)


def dc_ratio(parameters, folder, order2, level=DC_SMALL_FS, clocks=CLOCKS):
    """Mean output at a small dc input over the input in full-scale units; 1 is a perfect reading."""
    values = dict(parameters, ORDER2=int(order2), CLOCKS=clocks, VIN_DC=level * FULL_SCALE)
    bits, dither = model.run_with_dither(values, folder, f"dc_small{'' if order2 else '_first'}")
    return float(output(bits, dither, order2).mean()) / level


def recovery_fs(parameters, folder):
    """Second-order mean after 1.2 FS held for 600 clocks, less the mean of the same clocks without it.

    Both runs have no other input and the same noise and dither. The mean is taken over 1,024 clocks
    that start 256 clocks after the overload ends.
    """
    clocks = RECOVERY_SETTLE + OVERLOAD_CLOCKS + RECOVERY_WAIT + RECOVERY_CLOCKS
    start = RECOVERY_SETTLE + OVERLOAD_CLOCKS + RECOVERY_WAIT
    means = []
    for level in (OVERLOAD_FS * FULL_SCALE, 0.0):
        values = dict(parameters, ORDER2=1, CLOCKS=clocks, OVERLOAD_V=level, OVERLOAD_START=RECOVERY_SETTLE,
                      OVERLOAD_CLOCKS=OVERLOAD_CLOCKS)
        bits, dither = model.run_with_dither(values, folder, "overload" if level else "no_overload")
        means.append(float(output(bits, dither, True)[start:].mean()))
    return means[0] - means[1]


def idles(parameters, folder, level):
    """Whether the first-order mean stays exactly zero over the dead zone's clocks at this dc input, without noise."""
    values = dict(parameters, ORDER2=0, NOISE_UVRMS=0.0, VIN_DC=level * FULL_SCALE,
                  CLOCKS=DEAD_ZONE_SETTLE + DEAD_ZONE_CLOCKS)
    bits = model.run(values, folder, "dead_zone")[DEAD_ZONE_SETTLE:]
    return 2 * int(bits.sum()) == bits.size


def dead_zone_fs(parameters, folder):
    """The dc inputs below and above zero up to which the first-order loop idles, found by bisection."""
    if not idles(parameters, folder, 0.0):
        raise WaveError("the loop does not idle at zero input")
    edges = []
    for sign in (-1.0, 1.0):
        if idles(parameters, folder, sign * DEAD_ZONE_SEARCH_FS):
            raise WaveError(f"the loop still idles at {sign * DEAD_ZONE_SEARCH_FS:+g} FS")
        inside, outside = 0.0, DEAD_ZONE_SEARCH_FS
        while outside - inside > DEAD_ZONE_RESOLUTION_FS:
            middle = (inside + outside) / 2
            if idles(parameters, folder, sign * middle):
                inside = middle
            else:
                outside = middle
        edges.append(sign * inside)
    return tuple(edges)


def model_figures(parameters, folder):
    """The first-order SNDR and, where the parameters hold the second path, the second-order figures.

    The model runs share no file, so they go side by side, one Icarus process each."""
    second_order = has_second_order(parameters)
    tasks = {"sndr": lambda: sndr(parameters, folder)}
    if second_order:
        tasks |= {
            "sndr2": lambda: sndr2(parameters, folder),
            "sndr2_small": lambda: sndr2(parameters, folder, SMALL_PEAK, "tone2_small"),
            "dc_small_ratio": lambda: dc_ratio(parameters, folder, True),
            "dc_small_ratio_first": lambda: dc_ratio(parameters, folder, False),
            "recovery_fs": lambda: recovery_fs(parameters, folder),
        }
    done = side_by_side(tasks)
    figures = {"sndr_db": done["sndr"][0], "tone_amplitude_fs": done["sndr"][1]}
    if second_order:
        figures |= dict(second_path.loop_coefficients(parameters), a=parameters["A_WEIGHT"])
        figures["sndr2_db"], figures["tone2_amplitude_fs"] = done["sndr2"]
        figures["dr2_db"] = dynamic_range_db(*done["sndr2"])
        figures["sndr2_small_db"] = done["sndr2_small"][0]
        for name in ("dc_small_ratio", "dc_small_ratio_first", "recovery_fs"):
            figures[name] = done[name]
    return figures


def measure():
    folder, header, netlist, vdd = environment()
    parameters, figures, second_figures = second_path.characterize_both(folder, header, netlist, vdd)
    figures.update(second_figures)
    model.write_parameters(os.path.join(folder, "parameters.txt"), parameters)
    results = model_figures(parameters, folder)
    return results, printable(parameters), second_path.printable(parameters), figures


def measure_file(path, folder, dead_zone=False):
    """The model's figures from a parameter file instead of a characterization."""
    parameters = model.read_parameters(path)
    os.makedirs(folder, exist_ok=True)
    results = model_figures(parameters, folder)
    if dead_zone:
        results["dead_zone_low_fs"], results["dead_zone_high_fs"] = dead_zone_fs(parameters, folder)
    return (results,)


def main(argv):
    if not argv:
        return command(measure)
    parser = argparse.ArgumentParser(prog="cacus.model_bench")
    parser.add_argument("--parameters", required=True, help="a file of NAME = value lines")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--dead-zone", action="store_true", help="also find the first-order dead zone")
    options = parser.parse_args(argv)
    return command(measure_file, options.parameters, options.out, options.dead_zone)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
