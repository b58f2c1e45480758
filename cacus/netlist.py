from cacus.waves import WaveError

# roles of the core's devices, by the nets on their terminals; internal nets keep the schematic's
# names with the instance path joined by underscores (xvi_s, xdac_com)
RAILS = {"vdda", "vssa"}


def subcircuit_devices(path, name):
    """Terminal nets (drain, gate, source, bulk) of each MOS of one subcircuit, by instance name."""
    try:
        lines = open(path).read().splitlines()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file")
    devices = {}
    found = False
    inside = False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == name
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and any(f.startswith("sg13_lv_") for f in fields):
            if len(fields) < 6:
                raise WaveError(f"{path}: garbled device line {line!r}")
            devices[fields[0].lower()] = [net.lower() for net in fields[1:5]]
    if not found:
        raise WaveError(f"{path}: no subcircuit {name}")
    return devices


def core_role(nets):
    """Group of one device of the extracted core, from its nets."""
    drain, gate, source, _ = nets
    channel = {drain, source}
    if set(nets) <= RAILS:
        return "dummies"
    if gate in ("dd", "ddb", "dump", "xdac_gdn", "xdac_gdp", "xdac_gdump") or channel & {"xdac_srcd", "xdac_comd"}:
        return "dither"
    if gate in ("xdac_gn", "xdac_gp"):
        return "dac_switches"
    if gate in ("d", "db", "vbpd", "vbpc"):
        return "dac"
    if gate == "vbp":
        return "tail"
    if gate in ("inp", "inn"):
        if any(net.startswith("xvi_mid") for net in channel):
            return "compensation"
        return "pair"
    raise WaveError(f"no group for a device on nets {' '.join(nets)}")
