import os
import sys

from cacus.spectrum import harmonic_db
from cacus.waves import WaveError, read_table

TONE_HZ = 1000.0


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, "vi.dat"), ["ip", "in"])
        current = table["ip"] - table["in"]
        hd3 = harmonic_db(table["time"], current, TONE_HZ, 3)
        hd5 = harmonic_db(table["time"], current, TONE_HZ, 5)
        hd2 = harmonic_db(table["time"], current, TONE_HZ, 2)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"hd3_dbc = {hd3:.6g}")
    print(f"hd5_dbc = {hd5:.6g}")
    print(f"hd2_dbc = {hd2:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
