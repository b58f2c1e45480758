import os
import sys

from cacus import model, modulator
from cacus.bitstream import mean_fs
from cacus.characterize import ROOT, characterize, compose, needed, printable, run_transients, split_runs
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


def measure():
    folder, header, netlist, vdd = environment()
    deck = compose(DECK, folder, header, netlist, modulator=True)
    (first, first_reruns), (second, second_reruns) = run_transients(split_runs(deck), folder)
    printed, reruns = first | second, first_reruns + second_reruns
    starts = dict(zip(STARTS, needed(printed, *STARTS)))
    values = modulator.figures(folder, vdd)
    values["solver_reruns"] = reruns

    parameters, _ = characterize(folder, header, netlist, vdd)
    model.write_parameters(os.path.join(folder, "parameters.txt"), parameters)
    values["model_plus_fs"] = model_mean(parameters, folder, HALF_SCALE, 0, starts["vint_start_plus_v"])
    values["model_minus_fs"] = model_mean(parameters, folder, -HALF_SCALE, 1, starts["vint_start_minus_v"])
    values["agreement_fs"] = agreement(values["mean_plus_fs"], values["mean_minus_fs"],
                                       values["model_plus_fs"], values["model_minus_fs"])
    return values, starts, printable(parameters)


if __name__ == "__main__":
    sys.exit(command(measure))
