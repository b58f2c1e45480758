import numpy as np

from cacus.waves import WaveError


def read_ascii_raw(path):
    """Vectors of the first plot in an ngspice ASCII raw file, by name."""
    try:
        lines = open(path).read().splitlines()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file")
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise WaveError(f"{path}: no variable or point count")
    if "complex" in header.get("Flags", ""):
        raise WaveError(f"{path}: complex data")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise WaveError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:":
        raise WaveError(f"{path}: no values")
    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise WaveError(f"{path}: garbled value line {line!r}")
    if len(numbers) != count * points:
        raise WaveError(f"{path}: {len(numbers)} values, expected {count * points}")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}
