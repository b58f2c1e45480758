import math
import os
import re
import resource
import sys

from cacus.characterize import ROOT, compose, run_ngspice
from cacus.model_bench import environment, print_figures
from cacus.waves import WaveError

DECK = os.path.join(ROOT, "benches", "headroom.sp")
MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$")
PARAMETERS = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")
PRINTED = re.compile(r"^\s*@n\.(\S+)\.nsg13_lv_[np]mos\[(\w+)\]\s*=\s*(\S+)\s*$")
STATE = re.compile(r"^\s*state\s+(\d+)\s*$")
HELD = re.compile(r"^\s*held\s+(\d+)\s+(\S+)\s+(\S+)\s*$")
QUANTITIES = ("vds", "vdss", "ids")

# a held state must sit this close to its target, in volts
HOLD_TOLERANCE = 1e-3

# groups in the order printed; the second-order blocks are off, and not judged, in first-order mode
FIRST_ORDER_GROUPS = ["sinks", "folding_cascodes", "loads", "load_cascodes", "dac_units", "dac_cascodes",
                      "steering_switch", "dither_unit", "dither_cascode", "vi_tail", "cmfb_sense", "cmfb_tails"]
SECOND_ORDER_GROUPS = ["gm2_tails", "int2_loads", "int2_pmos_cascodes", "int2_nmos_cascodes", "int2_sinks",
                       "cmfb2_sense", "cmfb2_tails"]


# netlist

def logical_lines(text):
    """Lines of a spice file with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise WaveError(f"a continuation opens the file: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def read_subcircuits(lines):
    """{name: (ports, instance lines)} of every .subckt."""
    subcircuits = {}
    current = None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            if len(fields) < 2:
                raise WaveError(f"garbled line {line!r}")
            ports = [field for field in fields[2:] if "=" not in field]
            current = (fields[1], ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise WaveError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and fields[0].startswith("x"):
            current[2].append(line)
    return subcircuits


def instance(line):
    """Name, nets and subcircuit of an x line."""
    fields = [field for field in line.split() if "=" not in field]
    if len(fields) < 3:
        raise WaveError(f"garbled instance {line!r}")
    return fields[0], fields[1:-1], fields[-1]


def flatten(top, subcircuits):
    """{device path: (kind, [drain, gate, source, bulk])} of every MOS under the top-level x lines."""
    devices = {}

    def expand(lines, path, nets):
        for line in lines:
            name, pins, cell = instance(line)
            local = [nets.get(pin, path + pin) for pin in pins]
            if MOS.match(cell):
                if not cell.startswith("sg13_lv_"):
                    raise WaveError(f"{path}{name} is a {cell}, not an lv device")
                if len(local) != 4:
                    raise WaveError(f"{path}{name} has {len(local)} terminals")
                devices[path + name] = (cell[-4:], local)
            elif cell.startswith("cacus_") and cell not in subcircuits:
                raise WaveError(f"{path}{name}: no subcircuit {cell} in the netlist")
            elif cell in subcircuits:
                ports, body = subcircuits[cell]
                if len(ports) != len(local):
                    raise WaveError(f"{path}{name} gives {cell} {len(local)} nets for {len(ports)} ports")
                expand(body, path + name + ".", dict(zip(ports, local)))

    expand(top, "", {})
    return devices


def held_parameters(lines):
    values = {}
    for line in lines:
        match = PARAMETERS.match(line)
        if match:
            values.update((name, value) for name, value in ASSIGNMENT.findall(match.group(1)))
    try:
        return {name: float(values[name]) for name in ("first_v1", "second_v1", "second_v2")}
    except KeyError as error:
        raise WaveError(f"the deck gives no {error.args[0]}")
    except ValueError:
        raise WaveError("the deck's held states are not numbers")


# roles

def core_net(net):
    """A core net as the extraction names it: xdac.gn and xdac_gn are both xdac_gn."""
    return net[len("xcore."):].replace(".", "_") if net.startswith("xcore.") else net


def role(path, kind, nets):
    """Group of one device, or None for a device that is not meant to be saturated."""
    block = path.split(".", 1)[0]
    drain, gate, source, _ = nets
    channel = {drain, source}
    if block in ("xbias", "xcomp") or set(nets) <= {"vdda", "vssa"}:
        return None
    if block == "xint":
        if kind == "nmos":
            return "folding_cascodes" if channel & {"outp", "outn"} else "sinks"
        return "loads" if "vdda" in channel else "load_cascodes"
    if block == "xcore":
        gate = core_net(gate)
        channel = {core_net(net) for net in channel}
        if gate == "vbp":
            return "vi_tail"
        if gate == "vbpd":
            return "dither_unit" if "xdac_srcd" in channel else "dac_units"
        if gate == "vbpc":
            return "dither_cascode" if "xdac_comd" in channel else "dac_cascodes"
        if gate in ("xdac_gn", "xdac_gp"):
            return "steering_switch"
        if gate in ("inp", "inn", "d", "db", "dd", "ddb", "dump", "xdac_gdn", "xdac_gdp", "xdac_gdump"):
            return None
    if block in ("xcmfb", "xcmfb2"):
        suffix = "2" if block == "xcmfb2" else ""
        if kind == "pmos" or gate == "order2":
            return None
        if gate == "vbn":
            return f"cmfb{suffix}_tails"
        if gate in ("outp", "outn", "outp2", "outn2", "vcm"):
            return f"cmfb{suffix}_sense"
    if block == "xgm2":
        if gate == "vbn":
            return "gm2_tails"
        if gate in ("order2", "outp", "outn"):
            return None
    if block == "xint2":
        if gate in ("order2", "xint2.order2b"):
            return None
        if kind == "pmos":
            return "int2_loads" if "vdda" in channel else "int2_pmos_cascodes"
        if gate == "vbn":
            return "int2_sinks"
        if gate == "vbnc":
            return "int2_nmos_cascodes"
    raise WaveError(f"{path} ({kind}, drain {drain}, gate {gate}, source {source}) belongs to no group")


def oriented(kind, nets):
    """Terminals with the source on the rail where one of them is, since the extraction may list
    drain and source either way round."""
    drain, gate, source, bulk = nets
    rail = "vdda" if kind == "pmos" else "vssa"
    if drain == rail and source != rail:
        return [source, gate, drain, bulk]
    return list(nets)


def judged(devices):
    """{path: group} of the devices meant to be saturated. A device under another of its own group
    with the same gate is part of a composite stack, judged at the stack's top."""
    devices = {path: (kind, oriented(kind, nets)) for path, (kind, nets) in devices.items()}
    roles = {path: role(path, kind, nets) for path, (kind, nets) in devices.items()}
    sources = {}
    for path, (kind, nets) in devices.items():
        if roles[path]:
            sources.setdefault((roles[path], nets[1], nets[2]), []).append(nets[0])
    chosen = {}
    for path, (kind, nets) in devices.items():
        group = roles[path]
        if group is None:
            continue
        # a device in parallel with this one, listed the other way round, is not above it
        above = [drain for drain in sources.get((group, nets[1], nets[0]), []) if drain != nets[2]]
        if above:
            continue
        chosen[path] = group
    return chosen


# states and the control block

def states(held):
    """Each held state: (name, order2, v1, v2, dac into foldn, dither into foldn)."""
    result = []
    for v1 in (1, -1):
        for dacn in (1, 0):
            result.append((0, v1 * held["first_v1"], 0.0, dacn, 0))
    for v1 in (1, -1):
        for v2 in (1, -1):
            for dacn in (1, 0):
                for dithn in (1, 0):
                    result.append((1, v1 * held["second_v1"], v2 * held["second_v2"], dacn, dithn))
    return result


def describe(state):
    order2, v1, v2, dacn, dithn = state
    side = "foldn" if dacn else "foldp"
    if not order2:
        return f"first-order, v1 {1e3 * v1:+.1f} mV, dac into {side}"
    dither = "foldn" if dithn else "foldp"
    return f"second-order, v1 {1e3 * v1:+.1f} mV, v2 {1e3 * v2:+.1f} mV, dac into {side}, dither into {dither}"


def control(held_states, devices):
    lines = [".control"]
    for index, (order2, v1, v2, dacn, dithn) in enumerate(held_states):
        lines += [f"alterparam order2={order2}", f"alterparam state={v1:.6g}", f"alterparam state2={v2:.6g}",
                  f"alterparam dacn={dacn}", f"alterparam dithn={dithn}", "reset", "op",
                  f"echo \"state {index}\"",
                  "let held1 = v(outp) - v(outn)", "let held2 = v(outp2) - v(outn2)",
                  f"echo \"held {index} $&held1 $&held2\""]
        for path in devices:
            kind = devices[path]
            lines.append("print " + " ".join(f"@n.{path}.nsg13_lv_{kind}[{name}]" for name in QUANTITIES))
    lines.append(".endc")
    return lines


def write_deck(folder, header, netlist):
    composed = compose(DECK, folder, header, netlist)
    with open(DECK) as stream:
        deck_lines = logical_lines(stream.read())
    with open(netlist) as stream:
        subcircuits = read_subcircuits(logical_lines(stream.read()))
    top = [line for line in deck_lines if line.startswith("x")]
    devices = flatten(top, subcircuits)
    chosen = judged(devices)
    held = held_parameters(deck_lines)
    held_states = states(held)
    with open(composed) as stream:
        text = stream.read().splitlines()
    ends = [index for index, line in enumerate(text) if line.strip().lower() == ".end"]
    if len(ends) != 1:
        raise WaveError(f"{DECK}: one .end is needed")
    kinds = {path: devices[path][0] for path in chosen}
    text[ends[0]:ends[0]] = control(held_states, kinds)
    with open(composed, "w") as stream:
        stream.write("\n".join(text) + "\n")
    return composed, chosen, held_states


# reading the run

def read_run(text, chosen, held_states):
    """{(state, path): vds - vdss in volts}, after checking that every state held its targets."""
    values = {}
    held = {}
    state = None
    for line in text.splitlines():
        match = STATE.match(line)
        if match:
            state = int(match.group(1))
            continue
        match = HELD.match(line)
        if match:
            try:
                held[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
            except ValueError:
                raise WaveError(f"unreadable line {line.strip()!r}")
            continue
        match = PRINTED.match(line)
        if match:
            if state is None:
                raise WaveError(f"a device is printed before any state: {line.strip()!r}")
            try:
                number = float(match.group(3))
            except ValueError:
                raise WaveError(f"unreadable line {line.strip()!r}")
            if not math.isfinite(number):
                raise WaveError(f"unreadable line {line.strip()!r}")
            values[state, match.group(1), match.group(2)] = number
    margins = {}
    switches = [path for path, group in chosen.items() if group == "steering_switch"]
    for index, (order2, v1, v2, _, _) in enumerate(held_states):
        if index not in held:
            raise WaveError(f"state {index} printed no held outputs")
        reached = held[index]
        targets = (v1, v2) if order2 else (v1, None)
        for target, value, name in zip(targets, reached, ("v1", "v2")):
            if target is not None and abs(value - target) > HOLD_TOLERANCE:
                raise WaveError(f"state {index} held {name} at {1e3 * value:.2f} mV, not {1e3 * target:.2f} mV")
        for path in chosen:
            try:
                vds, vdss = (values[index, path, name] for name in ("vds", "vdss"))
            except KeyError as error:
                raise WaveError(f"state {index}: no {error.args[0][2]} of n.{path}")
            # the extraction may list source and drain either way round
            margins[index, path] = abs(vds) - vdss

        # only the steering switch that carries the dac current is a cascode
        try:
            currents = {path: abs(values[index, path, "ids"]) for path in switches}
        except KeyError as error:
            raise WaveError(f"state {index}: no ids of n.{error.args[0][1]}")
        total = sum(currents.values())
        for path, current in currents.items():
            if current <= 0.5 * total:
                del margins[index, path]
    return margins


def figures(margins, chosen, held_states):
    """The smallest margin of each group and of each mode, in mV, and where the smallest of all sits."""
    results = {}
    groups = {}
    modes = {0: None, 1: None}
    for (index, path), margin in margins.items():
        order2 = held_states[index][0]
        group = chosen[path]
        if not order2 and group in SECOND_ORDER_GROUPS:
            continue
        if group not in groups or margin < groups[group][0]:
            groups[group] = (margin, index, path)
        if modes[order2] is None or margin < modes[order2][0]:
            modes[order2] = (margin, index, path)
    missing = [group for group in FIRST_ORDER_GROUPS + SECOND_ORDER_GROUPS if group not in groups]
    if missing:
        raise WaveError(f"no device judged in {', '.join(missing)}")
    if None in modes.values():
        raise WaveError("a mode has no judged device")
    lowest = min(modes.values())
    results["headroom_mv"] = 1e3 * lowest[0]
    results["headroom_first_mv"] = 1e3 * modes[0][0]
    results["headroom_second_mv"] = 1e3 * modes[1][0]
    for group in FIRST_ORDER_GROUPS + SECOND_ORDER_GROUPS:
        results[f"{group}_mv"] = 1e3 * groups[group][0]
    places = {"all": lowest, **{group: groups[group] for group in groups}}
    return results, places


def measure():
    folder, header, netlist, _ = environment()
    deck, chosen, held_states = write_deck(folder, header, netlist)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run_ngspice(deck, folder)
    print(f"ngspice user time {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f} s")
    with open(os.path.splitext(deck)[0] + ".log") as stream:
        text = stream.read()
    margins = read_run(text, chosen, held_states)
    results, places = figures(margins, chosen, held_states)
    return results, places, held_states


def main(argv):
    try:
        results, places, held_states = measure()
    except (WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, (margin, index, path) in places.items():
        print(f"smallest of {name}: {1e3 * margin:.1f} mV, {path}, {describe(held_states[index])}")
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
