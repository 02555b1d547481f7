import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from locsine import model  # noqa: E402

CONFIG = "signoff/locsine.toml"
RUNS = ROOT / "build/signoff/locsine.sim.model/spec/model"
# output amplitudes of the sweep, in mVpp, reached by scaling the reference pair
TARGETS = (25, 50, 100, 150, 200, 250, 300, 400)


def corners():
    return [corner["name"] for corner in tomllib.loads((ROOT / "signoff/locsine.limits.toml").read_text())["corner"]]


def main():
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# sweep", "",
             f"Made by `make sweep` (`python3 benches/sweep.py`) on {stamp}, which runs",
             f"`signoff sim {CONFIG} model --corner CORNER` at each corner and then the model on the parameters",
             "that each run wrote.", "",
             "Model figures at each corner's model code, with the benches' reference pair scaled by each",
             "target over the model's tone at that pair. The held-state currents are scaled with it, so the",
             "time-variant transconductor's own compression at other references is not in these figures.",
             "The unit cubic is fitted over 150 mV of differential input, and integrator swings beyond it",
             "(tones above about 250 mVpp) are extrapolated. No transistor points are in this record.", "",
             "| corner | code | target (mVpp) | reference (mV) | tone (mVpp) | THD (dBc) | SFDR (dB) | SINAD (dB) |",
             "|---|---:|---:|---:|---:|---:|---:|---:|"]
    failed = []
    for corner in corners():
        done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner], cwd=ROOT)
        try:
            parameters = model.load(RUNS / corner / "model_parameters.json")
        except model.ParameterError as error:
            failed.append(f"{corner}: {error}")
            continue
        if done.returncode:
            failed.append(f"{corner}: the model bench exited with {done.returncode}; its block simulations still "
                          "wrote the parameters used here")
        code = model.peak_code(parameters)
        nominal = model.figures(parameters, code)
        for target in TARGETS:
            reference = parameters.reference * target / (nominal.vpp * 1e3)
            found = model.figures(parameters, code, reference=reference)
            lines.append(f"| {corner} | {code} | {target} | {reference * 1e3:.1f} | {found.vpp * 1e3:.1f} "
                         f"| {found.thd_db:.2f} | {found.sfdr_db:.2f} | {found.sinad_db:.2f} |")
    if failed:
        lines += ["", "Failures:", ""] + [f"- {line}" for line in failed]
    (ROOT / "runs/sweep.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
