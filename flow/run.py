#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

WORK = Path("build/flow")
CONFIG = "flow/config.mk"
SDC = "flow/locsine_seq.sdc"

# the extraction rules are nominal only, so slow takes 12% more capacitance and fast 12% less
CORNERS = {"slow": 1.12, "fast": 0.88}


class FlowError(Exception):
    pass


def make(*targets, log=None):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    command = ["make", "-f", f"{flow_home}/Makefile", f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", "NUM_CORES=2", *targets]
    if log is None:
        done = subprocess.run([*command, "-s"], capture_output=True, text=True)
        if done.returncode:
            raise FlowError(f"make {' '.join(targets)} failed: {done.stderr.strip()}")
        return done.stdout
    with open(log, "w") as out:
        done = subprocess.run(["nice", *command], stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow failed; end of {}:\n{}".format(log, "\n".join(tail)))


def flow_variables(*names):
    text = make(*(f"print-{name}" for name in names))
    found = dict(re.findall(r"^(\w+): ?(.*)$", text, re.M))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow does not define {', '.join(missing)}")
    return {name: found[name].split() for name in names}


def read_route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"can't read {path}: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{path} has no final violation count")
    return count


def read_slack(text, corner):
    found = re.findall(r"^slack (\S+) setup (\S+) hold (\S+)$", text, re.M)
    if len(found) != 1 or found[0][0] != corner:
        raise FlowError(f"no single slack line for {corner}")
    try:
        setup, hold = (float(value) for value in found[0][1:])
    except ValueError:
        raise FlowError(f"unreadable slack at {corner}: {' '.join(found[0][1:])}") from None
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise FlowError(f"unbounded slack at {corner}: {' '.join(found[0][1:])}")
    return setup, hold


def corner_slack(corner, libraries, results, openroad):
    log = WORK / f"sta_{corner}.log"
    environment = dict(os.environ, FLOW_CORNER=corner, FLOW_LIBERTY=" ".join(libraries),
                       FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_SCALE=str(CORNERS[corner]), FLOW_SDC=SDC)
    with open(log, "w") as out:
        done = subprocess.run([openroad, "-no_init", "-exit", "-threads", "1", "flow/sta.tcl"],
                              stdout=out, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        raise FlowError(f"timing at {corner} failed; see {log}")
    try:
        return read_slack(log.read_text(errors="replace"), corner)
    except FlowError as error:
        raise FlowError(f"{log}: {error}") from None


def figures(slacks, violations):
    if set(slacks) != set(CORNERS):
        raise FlowError(f"slack of {', '.join(sorted(slacks))} against corners {', '.join(CORNERS)}")
    return [f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}",
            f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}",
            f"route_violations = {violations}"]


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    make("finish", log=WORK / "flow.log")

    variables = flow_variables("RESULTS_DIR", "LOG_DIR", "OPENROAD_EXE", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    results = Path(variables["RESULTS_DIR"][0])
    violations = read_route_violations(Path(variables["LOG_DIR"][0]) / "5_2_route.json")

    slacks = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"]
        slacks[corner] = corner_slack(corner, libraries, results, variables["OPENROAD_EXE"][0])
        print(f"{corner}: setup slack {slacks[corner][0]:.4f} ns, hold slack {slacks[corner][1]:.4f} ns",
              file=sys.stderr)

    print("\n".join(figures(slacks, violations)))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
