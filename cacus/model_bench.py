import os
import sys

from cacus import model
from cacus.characterize import CLOCK_PERIOD, characterize, printable
from cacus.sndr import tone_analysis
from cacus.waves import WaveError

CLOCKS = 2 ** 18
TONE_PEAK = 0.07
BAND = (20.0, 8000.0)

# 1 kHz is bin 64 of 2^18 clocks at 4.096 MHz
TONE_HZ = 1000.0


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


def measure():
    folder, header, netlist, vdd = environment()
    parameters, figures = characterize(folder, header, netlist, vdd)
    model.write_parameters(os.path.join(folder, "parameters.txt"), parameters)
    tone = dict(parameters, CLOCKS=CLOCKS, TONE_PEAK=TONE_PEAK, TONE_HZ=TONE_HZ)
    bits = model.run(tone, folder, "tone")
    analysis = tone_analysis(bits, 1.0 / CLOCK_PERIOD, TONE_HZ, BAND)
    return ({"sndr_db": analysis["sndr_db"], "tone_amplitude_fs": analysis["amplitude_fs"]},
            printable(parameters), figures)


if __name__ == "__main__":
    sys.exit(command(measure))
