import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TESTBENCH = ROOT / "benches/logic/locsine_seq_tb.sv"
RTL = ROOT / "rtl/locsine_seq.sv"
GATES = ROOT / "build/locsine_seq.v"

LEVELS = {
    "rtl": [RTL],
    "gate": [GATES, MODELS / "sg13g2_stdcell.v", MODELS / "sg13g2_udp.v"],
}
SUMMARY = ("checks", "failures", "unknown_outputs")
# three tone periods of 16 clocks at the least
MIN_CHECKS = 48
TIMEOUT = 300


class LogicError(Exception):
    pass


def summary(log):
    """The testbench's closing counts, each printed exactly once as 'name = integer'."""
    found = {}
    for line in log.splitlines():
        words = line.split("=")
        name = words[0].strip()
        if name not in SUMMARY:
            continue
        match = re.fullmatch(r"\s*(\d+)\s*", words[1]) if len(words) == 2 else None
        if not match:
            raise LogicError(f"unreadable summary line: {line.strip()}")
        if name in found:
            raise LogicError(f"{name} printed twice")
        found[name] = int(match.group(1))
    missing = [name for name in SUMMARY if name not in found]
    if missing:
        raise LogicError(f"no {', '.join(missing)} in the testbench log")
    if found["checks"] < MIN_CHECKS:
        raise LogicError(f"only {found['checks']} checks, {MIN_CHECKS} expected at the least")
    return found


def run_level(level, sources, folder):
    for source in sources:
        if not source.is_file():
            raise LogicError(f"{level}: {source} does not exist")
    image = folder / f"{level}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(TESTBENCH)]
    command += [str(source) for source in sources]

    # iverilog lists every ifnone edge path of the kit models it skips, so its log is kept in a file
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    (folder / f"{level}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        sys.stderr.write(compiled.stderr[-2000:])
        raise LogicError(f"{level}: iverilog failed with exit code {compiled.returncode}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               timeout=TIMEOUT, cwd=folder)
    (folder / f"{level}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        sys.stderr.write(simulated.stdout[-2000:] + simulated.stderr[-2000:])
        raise LogicError(f"{level}: vvp failed with exit code {simulated.returncode}")
    for line in simulated.stdout.splitlines():
        if line.startswith(("FAIL", "outputs unknown", "output glitches", "polarity changes")):
            print(f"{level}: {line}")
    return summary(simulated.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if GATES.is_file() and GATES.stat().st_mtime < RTL.stat().st_mtime:
        raise LogicError(f"{GATES} is older than {RTL}; run make seq")

    totals = {name: 0 for name in SUMMARY}
    for level, sources in LEVELS.items():
        counts = run_level(level, sources, folder)
        print(f"{level}: {counts['checks']} checks, {counts['failures']} failures, "
              f"{counts['unknown_outputs']} unknown outputs")
        for name in SUMMARY:
            totals[name] += counts[name]

    print(f"failures = {totals['failures']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic bench: {error}")
