import os
import re
import sys

from cacus import model, modulator
from cacus.characterize import compose, needed, printable
from cacus.model_bench import command, environment
from cacus.modulator_bench import DECK, STARTS, model_mean, runs_and_characterization
from cacus.waves import WaveError

# past overload at slow_cold, where the span is about 1.18
LEVEL = 0.13


def set_parameter(path, name, value):
    """Sets one value on the deck's .param lines; the name must appear exactly once."""
    with open(path) as stream:
        lines = stream.read().splitlines()
    pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*[^\s]+")
    found = 0
    for index, line in enumerate(lines):
        if line.lstrip().lower().startswith(".param"):
            lines[index], count = pattern.subn(f"{name}={value:.9g}", line)
            found += count
    if found != 1:
        raise WaveError(f"{path}: {found} .param definitions of {name}, expected one")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def compare(transistors, models):
    """Model less transistor mean for each polarity."""
    return {side: models[side] - transistors[side] for side in ("plus", "minus")}


def measure(level):
    folder, header, netlist, vdd = environment()
    deck = compose(DECK, folder, header, netlist, modulator=True)
    set_parameter(deck, "level", level)
    printed, reruns, parameters = runs_and_characterization(deck, folder, header, netlist, vdd)
    starts = dict(zip(STARTS, needed(printed, *STARTS)))
    values = {"level_mv": 1e3 * level, "solver_reruns": reruns}
    values.update(modulator.figures(folder, vdd))

    model.write_parameters(os.path.join(folder, "parameters.txt"), parameters)
    values["model_plus_fs"] = model_mean(parameters, folder, level, 0, starts["vint_start_plus_v"])
    values["model_minus_fs"] = model_mean(parameters, folder, -level, 1, starts["vint_start_minus_v"])
    difference = compare({"plus": values["mean_plus_fs"], "minus": values["mean_minus_fs"]},
                         {"plus": values["model_plus_fs"], "minus": values["model_minus_fs"]})
    values["difference_plus_fs"] = difference["plus"]
    values["difference_minus_fs"] = difference["minus"]
    return values, starts, printable(parameters)


def main(argv):
    try:
        level = float(argv[1]) if len(argv) > 1 else LEVEL
    except ValueError:
        print(f"error: the level {argv[1]!r} is not a number", file=sys.stderr)
        return 2
    return command(measure, level)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
