"""The tone bench at tt over fixed-seed mismatch samples, each with its own trim search; record in runs/mismatch.md.

    python3 benches/mismatch.py SAMPLES JOBS            run, then record
    python3 benches/mismatch.py SAMPLES JOBS --record   record a finished run again
"""

import datetime
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = "build/mismatch"
FIGURES = ["trim_code", "amplitude_error_db", "thd_db", "sfdr_db", "x_cm_mv", "y_cm_mv", "untrimmed_error_db", "measurements"]
HEADINGS = ["trim code", "amplitude after trim (dB)", "THD (dBc)", "SFDR (dB)", "x common mode (mV)", "y common mode (mV)",
            "amplitude at code 8 (dB)", "measurements"]


def figures(log):
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+|nan|inf)$", log)}
    missing = [name for name in FIGURES if name not in found]
    if missing:
        lines = [line for line in log.splitlines() if line.strip()]
        raise ValueError(f"no {', '.join(missing)}; last line: {lines[-1] if lines else 'none'}")
    return found


def row(label, found):
    return f"| {label} | " + " | ".join(f"{found[name]:g}" if name in ("trim_code", "measurements") else f"{found[name]:.2f}"
                                         for name in FIGURES) + " |"


def main():
    try:
        samples, jobs = (int(word) for word in sys.argv[1:3])
    except ValueError:
        sys.exit(__doc__)
    again = sys.argv[3:] == ["--record"]
    if samples < 2 or jobs < 1 or len(sys.argv) > 4 or len(sys.argv) == 4 and not again:
        sys.exit(__doc__)

    # signoff sim also runs the rows' own plain tt, which gives the nominal line of the record
    command = ["signoff", "sim", "signoff/locsine.toml", "tone", "--corner", "tt", "--samples", str(samples), "-j", str(jobs), "--out", OUT]
    folders = ROOT / OUT / "spec/tone"
    if again:
        try:
            first = min(path.stat().st_mtime for path in folders.glob("*/header.spice"))
        except ValueError:
            sys.exit(f"mismatch: no finished run in {folders}")
        started = datetime.datetime.fromtimestamp(first, datetime.timezone.utc)
    else:
        print(" ".join(command), flush=True)
        started = datetime.datetime.now(datetime.timezone.utc)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(done.stdout + done.stderr, flush=True)

    rows, failed = [], []
    for seed in range(1, samples + 1):
        try:
            rows.append((seed, figures((folders / f"tt_sample_{seed}/command.log").read_text(errors="replace"))))
        except (OSError, ValueError) as error:
            failed.append((seed, str(error)))
    try:
        nominal = figures((folders / "tt/command.log").read_text(errors="replace"))
    except (OSError, ValueError) as error:
        nominal = None
        failed.append(("nominal", str(error)))

    lines = ["# mismatch", "",
             f"Made by `make mismatch` (`python3 benches/mismatch.py {samples} {jobs}`), which ran",
             f"`{' '.join(command[:-2])}` from {started:%Y-%m-%d %H:%M} UTC.", "",
             "The whole circuit at tt with the kit's mismatch models, one fixed seed a sample. Each sample runs the",
             "tone bench: its own trim search from code 8, then the tone at the chosen code, 4 whole periods after",
             "650 ns. The common-mode figures are the mean of each integrator node pair less vcm over those periods.",
             "The nominal line is the same bench without mismatch.", "",
             "| seed | " + " | ".join(HEADINGS) + " |", "|---|" + "---:|" * len(HEADINGS)]
    lines += [row(seed, found) for seed, found in rows]
    if len(rows) > 1:
        for label, pick in (("least", min), ("most", max), ("mean", statistics.fmean)):
            lines.append(f"| {label} | " + " | ".join(f"{pick(found[name] for _, found in rows):.2f}" for name in FIGURES) + " |")
    if nominal:
        lines.append(row("nominal", nominal))
    lines += ["", f"{len(rows)} of {samples} samples gave figures."]
    lines += [f"Seed {seed} failed: {reason}" if seed != "nominal" else f"The nominal run failed: {reason}" for seed, reason in failed]
    (ROOT / "runs").mkdir(exist_ok=True)
    (ROOT / "runs/mismatch.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        sys.exit(f"mismatch: {len(failed)} runs failed")


if __name__ == "__main__":
    main()
