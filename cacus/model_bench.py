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


def main():
    try:
        folder, header, netlist, vdd = environment()
        parameters, figures = characterize(folder, header, netlist, vdd)
        model.write_parameters(os.path.join(folder, "parameters.txt"), parameters)
        tone = dict(parameters, CLOCKS=CLOCKS, TONE_PEAK=TONE_PEAK, TONE_HZ=TONE_HZ)
        bits = model.run(tone, folder, "tone")
        analysis = tone_analysis(bits, 1.0 / CLOCK_PERIOD, TONE_HZ, BAND)
    except (WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {analysis['sndr_db']:.6g}")
    print(f"tone_amplitude_fs = {analysis['amplitude_fs']:.6g}")
    for name, value in printable(parameters).items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
