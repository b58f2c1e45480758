import os
import re
import subprocess
import sys

SOURCES = ["rtl/tb/cacus_logic_tb.sv", "rtl/cacus_logic.sv", "rtl/cacus_dither.sv", "rtl/cacus_sinc3.sv",
           "model/cacus_modulator_model.sv"]
FIGURES = ("failures", "outputs_checked", "unknown_outputs")


class BenchError(RuntimeError):
    pass


def read_figures(text):
    """The testbench's three counts; each must be printed exactly once as NAME = INTEGER."""
    found = {}
    for line in text.splitlines():
        start = re.match(rf"({'|'.join(FIGURES)})\b", line.strip())
        if not start:
            continue
        name = start.group(1)
        match = re.fullmatch(rf"{name}\s*=\s*(\d+)", line.strip())
        if not match:
            raise BenchError(f"garbled line: {line.strip()}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(match.group(1))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    return found


def run(command, log):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from None
    with open(log, "a") as file:
        file.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(folder, root="."):
    log = os.path.join(folder, "icarus.log")
    image = os.path.join(folder, "cacus_logic_tb.vvp")
    if os.path.exists(log):
        os.remove(log)
    sources = [os.path.join(root, name) for name in SOURCES]
    run(["iverilog", "-g2012", "-o", image] + sources, log)
    return read_figures(run(["vvp", "-n", image], log))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no output folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        figures = simulate(folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
