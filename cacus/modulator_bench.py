import argparse
import os
import sys

from cacus import model, modulator
from cacus.bitstream import mean_fs
from cacus.characterize import (ROOT, characterize, compose, needed, printable, run_transients, side_by_side,
                                split_runs)
from cacus.model_bench import command, environment

DECK = os.path.join(ROOT, "benches", "modulator.sp")
HALF_SCALE = 0.07
STARTS = ["bs_start_plus_v", "bsb_start_plus_v", "vint_start_plus_v",
          "bs_start_minus_v", "bsb_start_minus_v", "vint_start_minus_v"]


def model_mean(parameters, folder, vin, first_bit, start, settle=modulator.SETTLE_CLOCKS,
               mean=modulator.MEAN_CLOCKS, noise=False):
    """Model's bitstream mean over the same clocks as the transistor run, without noise unless asked."""
    values = dict(parameters, VIN_DC=vin, FIRST_BIT=first_bit, V_START=start, CLOCKS=settle + mean)
    if not noise:
        values["NOISE_UVRMS"] = 0.0
    name = ("plus" if vin > 0 else "minus") + ("_noise" if noise else "")
    return mean_fs(model.run(values, folder, name)[settle:])


def agreement(transistor_plus, transistor_minus, model_plus, model_minus):
    """The larger of the two differences between the model's and the transistors' means."""
    return max(abs(model_plus - transistor_plus), abs(model_minus - transistor_minus))


def mismatch_sample():
    """Whether this run is a sample of a mismatch run: signoff then sets a seed, and leaves it empty
    at a corner."""
    return bool(os.environ.get("SIGNOFF_SEED"))


def runs_and_characterization(deck, folder, header, netlist, vdd, compared=True):
    """The composed deck's plus and minus runs side by side, with the characterization beside them
    when the model is compared: the figures the runs echoed, their solver reruns, and the
    parameters (None when not compared)."""
    tasks = {"transients": lambda: run_transients(split_runs(deck), folder)}
    if compared:
        tasks["characterization"] = lambda: characterize(folder, header, netlist, vdd)
    done = side_by_side(tasks)
    (first, first_reruns), (second, second_reruns) = done["transients"]
    parameters = done["characterization"][0] if compared else None
    return first | second, first_reruns + second_reruns, parameters


def measure(transistors_only=False):
    """The transistors' means, supply current and offset; at a corner also the model's means from
    that corner's characterization, which runs beside the two transients. The specification
    compares the model with the transistors at corners, so a mismatch sample leaves the
    characterization and the model out and prints no agreement, as does a run for rows that hold
    the transistors alone (transistors_only)."""
    folder, header, netlist, vdd = environment()
    deck = compose(DECK, folder, header, netlist, modulator=True)
    compared = not (mismatch_sample() or transistors_only)
    if not compared:
        print("the model comparison is left out of this run", file=sys.stderr)
    printed, reruns, parameters = runs_and_characterization(deck, folder, header, netlist, vdd, compared)
    starts = dict(zip(STARTS, needed(printed, *STARTS)))
    values = modulator.figures(folder, vdd)
    values["solver_reruns"] = reruns
    if not compared:
        return values, starts

    model.write_parameters(os.path.join(folder, "parameters.txt"), parameters)
    values["model_plus_fs"] = model_mean(parameters, folder, HALF_SCALE, 0, starts["vint_start_plus_v"])
    values["model_minus_fs"] = model_mean(parameters, folder, -HALF_SCALE, 1, starts["vint_start_minus_v"])
    values["agreement_fs"] = agreement(values["mean_plus_fs"], values["mean_minus_fs"],
                                       values["model_plus_fs"], values["model_minus_fs"])
    return values, starts, printable(parameters)


def main(argv):
    parser = argparse.ArgumentParser(prog="cacus.modulator_bench")
    parser.add_argument("--transistors-only", action="store_true",
                        help="leave the characterization and the model out, for rows on the transistors' figures")
    options = parser.parse_args(argv)
    return command(measure, options.transistors_only)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
