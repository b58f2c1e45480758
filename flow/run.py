import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "cacus_logic"
PLATFORM = "ihp-sg13g2"
CORES = "2"
RUN = Path(PLATFORM) / DESIGN / "base"


class FlowError(Exception):
    pass


def run(command, log, cwd, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        print("\n".join(text.splitlines()[-40:]))
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def make(flow_home, work, target, log):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", target]
    return run(command, log, cwd=work)


def metric(path, key):
    if not Path(path).is_file():
        raise FlowError(f"{path} is missing")
    metrics = json.loads(Path(path).read_text())
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    return metrics[key]


def read_violations(metrics, report):
    count = metric(metrics, "detailedroute__route__drc_errors")
    if type(count) is not int or count < 0:
        raise FlowError(f"unreadable detailed-routing violation count {count!r}")

    # the router's report lists every violation left, so it must agree with the count
    if not Path(report).is_file():
        raise FlowError(f"{report} is missing")
    listed = len(re.findall(r"^violation type", Path(report).read_text(), re.M))
    if listed != count:
        raise FlowError(f"{report} lists {listed} violations, the router counted {count}")
    return count


def read_slack(text, corner):
    # the tree's dummy loads drive no net, and every other driver needs its parasitics
    annotation = re.search(r"^Found (\d+) unannotated drivers\.\n((?:^ \S+\n)*)"
                           r"^Found (\d+) partially unannotated drivers\.", text, re.M)
    if not annotation:
        raise FlowError(f"no parasitic annotation report at the {corner} corner")
    drivers = annotation.group(2).split()
    if len(drivers) != int(annotation.group(1)):
        raise FlowError(f"unannotated drivers at the {corner} corner are not all listed")
    missing = [pin for pin in drivers if not re.fullmatch(r"clkload\d+/\w+", pin)]
    if missing or int(annotation.group(3)):
        raise FlowError(f"the spef leaves drivers unannotated at the {corner} corner: {' '.join(missing)}")

    values = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^{check}_slack = (.*)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"no single {check} slack at the {corner} corner")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable {check} slack {found[0]!r} at the {corner} corner") from None
        if not abs(value) < 1e6:
            raise FlowError(f"{check} slack at the {corner} corner is {value}, so nothing is constrained")
        values[check] = value
    return values["setup"], values["hold"]


def corner_slack(text, corner):
    return min(read_slack(text, corner))


def time_corner(corner, libraries, work):
    results = work / "results" / RUN
    env = dict(os.environ, TIMING_LIBERTY=libraries, TIMING_NETLIST=str(results / "6_final.v"),
               TIMING_SPEF=str(results / "6_final.spef"), TIMING_SDC=str(FLOW / f"{DESIGN}.sdc"),
               TIMING_TOP=DESIGN)
    command = ["sta", "-no_init", "-no_splash", "-threads", CORES, "-exit", str(FLOW / "timing.tcl")]
    text = run(command, work / f"timing_{corner}.log", cwd=work, env=env)
    if re.search(r"^(Error|\[ERROR)", text, re.M):
        raise FlowError(f"sta reported an error at the {corner} corner")
    setup, hold = read_slack(text, corner)
    print(f"{corner} corner: setup {setup:.3f} ns, hold {hold:.3f} ns")
    return corner_slack(text, corner)


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if len(sys.argv) > 1:
        work = Path(sys.argv[1]).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow"

    # every run starts from the rtl
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder / RUN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    make(flow_home, work, "finish", work / "flow.log")
    print(f"flow took {time.monotonic() - start:.0f} s")

    report = work / "logs" / RUN / "6_report.json"
    print(f"cells: {metric(report, 'finish__design__instance__count')}, "
          f"die area: {metric(report, 'finish__design__die__area'):.0f} um2, "
          f"utilization: {100 * metric(report, 'finish__design__instance__utilization'):.1f}%")

    violations = read_violations(work / "logs" / RUN / "5_2_route.json", work / "reports" / RUN / "5_route_drc.rpt")

    # one corner loaded at a time, with the flow's own liberty lists
    slack = {}
    for corner in ("slow", "fast"):
        variable = f"{corner.upper()}_LIB_FILES"
        printed = make(flow_home, work, f"print-{variable}", work / f"{variable}.log")
        found = re.findall(rf"^{variable}: (.*)$", printed, re.M)
        if len(found) != 1 or not found[0].strip():
            raise FlowError(f"the flow gives no {variable}")
        slack[corner] = time_corner(corner, found[0].strip(), work)

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
