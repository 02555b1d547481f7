import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from locsine import model  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LEAST = 1000
SEED = 1
JOBS = 2
# samples simulated at once; a chunk's record takes about 33 MB
CHUNK = 1000
LIMITS = ROOT / "signoff/locsine.limits.toml"
STEPS_OUT = "build/montecarlo/steps"
PARAMETERS = "build/model/spec/model/{corner}/model_parameters.json"
RECORD = "runs/montecarlo.md"
HELD = tuple(f"held_{index}" for index in range(len(model.STATES)))
PRINTED = re.compile(r"^(step_error_pct|held_\d+)\b")
VALUE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
WHERE = re.compile(r"^(\S+) sample (\d+)$")
SEED_OPTION = re.compile(r"(?im)^\.option\b.*\bseed=(\d+)\b")
HEADER = ["row", "where", "value", "unit", "netlist"]


class MonteCarloError(Exception):
    pass


@dataclass(frozen=True)
class Rows:
    samples: int
    amplitude: tuple
    sfdr: float


@dataclass(frozen=True)
class Mismatch:
    corner: str
    held: np.ndarray
    seeds: tuple
    netlists: tuple


@dataclass(frozen=True)
class Result:
    code: int
    nominal: model.Figures
    amplitude: np.ndarray
    thd: np.ndarray
    sfdr: np.ndarray


def rows(path=LIMITS):
    """The steps row's sample count and the amplitude and SFDR bars of the locked limits."""
    try:
        specs = {row.get("name"): row for row in tomllib.loads(Path(path).read_text())["spec"]}
        amplitude = specs["amplitude"]
        return Rows(int(specs["steps"]["samples"]), (float(amplitude["min"]), float(amplitude["max"])),
                    float(specs["sfdr"]["min"]))
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"{path}: no steps samples, amplitude or sfdr bars ({error!r})") from None


def sample_log(folder):
    """step_error_pct and the nine held currents printed in one sample's run.log."""
    path = folder / "run.log"
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MonteCarloError(f"{path}: cannot read ({error.strerror})") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if not PRINTED.match(line):
            continue
        matched = VALUE.match(line)
        if not matched or not math.isfinite(float(matched.group(2))):
            raise MonteCarloError(f"{path}:{number}: unparsed line {line[:60]!r}")
        name = matched.group(1)
        if name in found:
            raise MonteCarloError(f"{path}:{number}: {name} printed twice")
        found[name] = float(matched.group(2))
    missing = [name for name in ("step_error_pct",) + HELD if name not in found]
    if missing:
        raise MonteCarloError(f"{path}: no {', '.join(missing)}")
    return found


def sample_seed(folder):
    path = folder / "run.sp"
    try:
        seeds = SEED_OPTION.findall(path.read_text(errors="replace"))
    except OSError as error:
        raise MonteCarloError(f"{path}: cannot read ({error.strerror})") from None
    if len(seeds) != 1:
        raise MonteCarloError(f"{path}: {len(seeds)} seed options, not one")
    return int(seeds[0])


def read_mismatch(out, corner, samples):
    """Every mismatch sample of the steps bench at one corner, from the folder signoff sim wrote."""
    out = Path(out)
    table = out / "spec/values.csv"
    try:
        with open(table, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise MonteCarloError(f"{table}: cannot read ({error.strerror})") from None
    if not lines or lines[0] != HEADER:
        raise MonteCarloError(f"{table}: header is not {','.join(HEADER)}")

    judged = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise MonteCarloError(f"{table}:{number}: unparsed line {','.join(line)[:60]!r}")
        row, where, value, _, netlist = line
        if row != "steps":
            continue
        matched = WHERE.match(where)
        try:
            value = float(value)
        except ValueError:
            raise MonteCarloError(f"{table}:{number}: unparsed line {','.join(line)[:60]!r}") from None
        if not matched or not math.isfinite(value):
            raise MonteCarloError(f"{table}:{number}: unparsed line {','.join(line)[:60]!r}")
        if matched.group(1) != corner:
            continue
        sample = int(matched.group(2))
        if sample in judged:
            raise MonteCarloError(f"{table}:{number}: {corner} sample {sample} appears twice")
        judged[sample] = (value, netlist)
    if sorted(judged) != list(range(1, samples + 1)):
        missing = sorted(set(range(1, samples + 1)) - set(judged))
        raise MonteCarloError(f"{table}: {len(judged)} steps samples at {corner}, not {samples}"
                              + (f" (missing {', '.join(map(str, missing[:5]))})" if missing else ""))

    held, seeds = [], []
    for sample in range(1, samples + 1):
        folder = out / f"spec/steps/{corner}_sample_{sample}"
        found = sample_log(folder)
        value = judged[sample][0]
        if not math.isclose(found["step_error_pct"], value, rel_tol=1e-8, abs_tol=1e-12):
            raise MonteCarloError(f"{folder}/run.log: step_error_pct {found['step_error_pct']:g} against {value:g} "
                                  f"in {table}")
        held.append([found[name] for name in HELD])
        seeds.append(sample_seed(folder))
    return Mismatch(corner, np.array(held), tuple(seeds), tuple(sorted({netlist for _, netlist in judged.values()})))


def spread(held):
    """Covariance of the held currents' deviations from their mean over the samples."""
    held = np.asarray(held, float)
    if held.ndim != 2 or held.shape[1] != len(model.STATES) or held.shape[0] < 2:
        raise MonteCarloError(f"held currents must have shape (samples, {len(model.STATES)}), got {held.shape}")
    deviations = held - held.mean(axis=0)
    return deviations.T @ deviations / (held.shape[0] - 1)


def draw(covariance, count, seed=SEED):
    """count sets of deviations from a zero-mean multivariate normal."""
    if isinstance(count, bool) or not isinstance(count, int) or count < LEAST:
        raise MonteCarloError(f"the Monte Carlo needs at least {LEAST} samples, got {count!r}")
    covariance = np.asarray(covariance, float)
    size = len(model.STATES)
    if covariance.shape != (size, size) or not np.all(np.isfinite(covariance)):
        raise MonteCarloError(f"covariance must be a finite {size} x {size} matrix")
    if not np.allclose(covariance, covariance.T, rtol=1e-12, atol=0.0):
        raise MonteCarloError("covariance is not symmetric")
    if np.linalg.eigvalsh(covariance).min() < -1e-9 * max(np.abs(covariance).max(), np.finfo(float).tiny):
        raise MonteCarloError("covariance is not positive semidefinite")
    generator = np.random.default_rng(seed)
    return generator.multivariate_normal(np.zeros(size), covariance, size=count, method="eigh")


def parameters_path(corner, root=None):
    return Path(root or ROOT) / PARAMETERS.format(corner=corner)


def load_parameters(corner, root=None):
    path = parameters_path(corner, root)
    if not path.is_file():
        raise MonteCarloError(f"{path}: no model parameters at {corner}; run make model first")
    parameters = model.load(path)
    if parameters.corner != corner:
        raise MonteCarloError(f"{path}: parameters of corner {parameters.corner}, not {corner}")
    return parameters


def transistor_thd(corner, code):
    """The model bench's whole-circuit THD at the model code, from its log beside the parameters."""
    path = parameters_path(corner).with_name("command.log")
    try:
        found = dict(re.findall(r"(?m)^(model_code|thd_db) = ([-+0-9.eE]+)$", path.read_text(errors="replace")))
        if int(float(found["model_code"])) == code:
            return float(found["thd_db"])
    except (OSError, KeyError, ValueError):
        pass
    return None


def run(parameters, deviations):
    """The model at its amplitude-peak code, on the held currents plus each set of deviations."""
    deviations = np.asarray(deviations, float)
    if deviations.ndim != 2 or deviations.shape[1] != len(model.STATES):
        raise MonteCarloError(f"deviations must have shape (samples, {len(model.STATES)}), got {deviations.shape}")
    code = parameters.steps.code
    nominal = model.figures(parameters, code)
    levels = model.clocked(parameters, deviations={state: deviations[:, index] for index, state in enumerate(model.STATES)})
    found = []
    for start in range(0, levels.shape[0], CHUNK):
        found += model.sampled_figures(parameters, code, levels[start:start + CHUNK])
    return Result(code, nominal, np.array([item.amplitude_db for item in found]),
                  np.array([item.thd_db for item in found]), np.array([item.sfdr_db for item in found]))


def statistics(values, worst):
    return {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)), "worst": float(worst(values)),
            "low": float(np.percentile(values, 0.13)), "high": float(np.percentile(values, 99.87))}


def farthest(values):
    return values[np.argmax(np.abs(values))]


def utc(seconds):
    return datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def seed_span(seeds):
    if list(seeds) == list(range(seeds[0], seeds[0] + len(seeds))):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(map(str, seeds))


def corner_lines(corner, mismatch, result, bars, count):
    sigma = np.sqrt(np.diag(spread(mismatch.held)))
    full = (mismatch.held[:, 4] - mismatch.held[:, 8]) / 2
    inside = (result.amplitude >= bars.amplitude[0]) & (result.amplitude <= bars.amplitude[1])
    clean = result.sfdr >= bars.sfdr
    full_sigma = np.std(full, ddof=1) / np.mean(full)
    table = [("amplitude (dB against 200 mVpp)", result.nominal.amplitude_db, statistics(result.amplitude, farthest), 3),
             ("THD (dBc)", result.nominal.thd_db, statistics(result.thd, np.max), 2),
             ("SFDR (dB)", result.nominal.sfdr_db, statistics(result.sfdr, np.min), 2)]
    transistors = transistor_thd(corner, result.code)
    if transistors is None:
        against = "The model bench's log gives no transistor THD at this code to compare with."
    else:
        against = (f"The model bench's transient of the whole circuit at this code gave a THD of {transistors:.2f} dBc, "
                   f"{transistors - result.nominal.thd_db:+.2f} dB from the nominal model.")
    lines = [f"## {corner}", "",
             f"The model code is {result.code}. {against} The held currents of the {len(mismatch.seeds)} mismatch samples "
             f"have a sigma of {sigma.min() * 1e9:.0f} to {sigma.max() * 1e9:.0f} nA, and the full-level current "
             f"varies by {full_sigma * 100:.2f}% ({20 * math.log10(1 + full_sigma):.3f} dB) sigma.", "",
             "| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |", "|---|---:|---:|---:|---:|---:|---:|"]
    for name, nominal, found, places in table:
        lines.append(f"| {name} | {nominal:.{places}f} | " + " | ".join(
            f"{found[key]:.{places}f}" for key in ("mean", "sigma", "worst", "low", "high")) + " |")
    lines += ["", f"{np.count_nonzero(inside):,} of {count:,} samples are inside the amplitude row "
              f"({bars.amplitude[0]:+g} to {bars.amplitude[1]:+g} dB) at code {result.code}, "
              f"{np.count_nonzero(clean):,} have an SFDR of {bars.sfdr:g} dB or more, and "
              f"{np.count_nonzero(inside & clean):,} meet both.", ""]
    return lines


def record(command, started, steps_command, steps_started, steps_note, corners, count, bars, done, failures):
    lines = ["# Step-error Monte Carlo on the model", "",
             f"Made by `{command}` from {started}. The steps bench's mismatch run was",
             f"`{steps_command}` from {steps_started}." + (f" signoff sim noted: {steps_note}." if steps_note else ""),
             "",
             "The model runs at each corner's model code, the code of its amplitude peak, with the nine held currents "
             "of the time-variant transconductor drawn from that corner's mismatch samples of the steps bench. Each "
             "state's deviation from the mean of the samples gives a 9 x 9 covariance, and "
             f"{count:,} sets of deviations are drawn from a multivariate normal with that covariance (numpy "
             f"default_rng, seed {SEED}). Each step of the period takes its state's deviation, added to the clocked "
             f"step currents of the model bench's parameters ({PARAMETERS.format(corner='CORNER')}, which make model "
             "writes), and the code is not searched again for each sample. Nominal is the model on the parameters alone. The percentiles of 0.13% and 99.87% "
             "are the 3 sigma points of a normal distribution.", "",
             "| corner | mismatch samples | seeds | netlist in signoff's values | parameters written |",
             "|---|---:|---|---|---|"]
    for corner in corners:
        if corner in done:
            mismatch, written, _ = done[corner]
            lines.append(f"| {corner} | {len(mismatch.seeds)} | {seed_span(mismatch.seeds)} | "
                         f"{', '.join(mismatch.netlists)} | {written} |")
    lines.append("")
    for corner in corners:
        if corner in done:
            mismatch, _, result = done[corner]
            lines += corner_lines(corner, mismatch, result, bars, count)

    lines += ["## Left out", "",
              "The draws hold the step currents of the time-variant transconductor, with the offset that the "
              "fold stage, the returns and the other units add on its node. The mismatch of the units as parts of "
              "the biquad (their gm, and with it f0, Q and gain, and their cubic terms), of the integrating "
              "capacitors and of the buffer is not drawn, and neither is noise, so every sample keeps the corner's "
              "nominal filter and buffer.",
              "",
              "The levels are scaled by the nominal full-level current, so a gain error of the held currents "
              "reaches the amplitude, and an offset common to every state moves only the output's dc level.", ""]
    missing = [corner for corner in corners if corner not in done]
    if missing:
        lines += ["## Not run", "", f"No figures at {', '.join(missing)}.", ""]
    if failures:
        lines += ["## Failures", ""] + [f"- {failure}" for failure in failures] + [""]
    path = ROOT / RECORD
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/montecarlo.py")
    parser.add_argument("--samples", type=int, default=LEAST, help=f"at least {LEAST}")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners")
    parser.add_argument("--jobs", type=int, default=JOBS, help="cores for the steps bench")
    options = parser.parse_args(argv)
    if options.samples < LEAST:
        parser.error(f"--samples must be at least {LEAST}, got {options.samples}")
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    corners = options.corners.split(",")
    if not all(corners) or len(set(corners)) != len(corners):
        parser.error(f"--corners must name each corner once, got {options.corners!r}")
    try:
        bars = rows()
    except MonteCarloError as error:
        sys.exit(f"montecarlo: {error}")

    command = f"python3 benches/montecarlo.py --samples {options.samples} --corners {','.join(corners)}"
    started = utc(datetime.datetime.now(datetime.timezone.utc).timestamp())
    steps_command = ["signoff", "sim", "signoff/locsine.toml", "steps", "--corner", ",".join(corners),
                     "--out", STEPS_OUT, "-j", str(options.jobs)]
    print(" ".join(steps_command), flush=True)
    steps_started = utc(datetime.datetime.now(datetime.timezone.utc).timestamp())
    finished = subprocess.run(steps_command, cwd=ROOT, capture_output=True, text=True)
    print(finished.stdout + finished.stderr, flush=True)

    failures, done = [], {}
    if finished.returncode:
        failures.append(f"`{' '.join(steps_command)}` exited with {finished.returncode}")
    for corner in corners:
        try:
            mismatch = read_mismatch(ROOT / STEPS_OUT, corner, bars.samples)
            parameters = load_parameters(corner)
            written = utc(parameters_path(corner).stat().st_mtime)
            deviations = draw(spread(mismatch.held), options.samples)
            done[corner] = (mismatch, written, run(parameters, deviations))
        except (MonteCarloError, model.ParameterError, ValueError) as error:
            failures.append(f"{corner}: {error}")
        print(f"{corner}: {'done' if corner in done else failures[-1]}", flush=True)

    note = re.search(r"(?m)(Schematic of [\w, ]+)", finished.stdout + finished.stderr)
    print("\n".join(record(command, started, " ".join(steps_command), steps_started, note and note.group(1), corners,
                           options.samples, bars, done, failures)))
    if failures:
        sys.exit(f"montecarlo: {len(failures)} failed, listed in {RECORD}")


if __name__ == "__main__":
    main()
