import argparse
import datetime
import math
import os
import shutil
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import blocks, tone  # noqa: E402
from locsine import model, spectrum  # noqa: E402

MODEL = ROOT / "build/model/spec/model"
MODEL_COMMAND = "signoff sim signoff/locsine.toml model --corner tt,ss_hot,ss_cold,ff_cold --out build/model"
OUT = ROOT / "build/sweep"
RECORD, TABLE = ROOT / "runs/sweep.md", ROOT / "runs/sweep.csv"

# output amplitudes in mVpp, reached by scaling the reference pair; transients at three of them
TARGETS = (25, 50, 100, 150, 200, 250, 300, 400)
TRANSIENT_TARGETS = (50, 200, 300, 400)
# the largest amplitude that the datasheet states: up to it the tone must stay a tone, with every
# bin off the tone's multiples below NON_HARMONIC_DBC; the model's tone within MODEL_TRACK_DB of each target
LARGEST_MVPP = 300
NON_HARMONIC_DBC = -60.0
MODEL_TRACK_DB = 1.0
WORKERS = blocks.WORKERS
# the start-up table prints node voltages to about 1 uV
PAIR_TOLERANCE = 1e-5

COLUMNS = ("corner", "source", "code", "target_mvpp", "reference_mv", "vpp_mv", "thd_db", "sfdr_db")


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    corner: str
    source: str
    code: int
    target_mvpp: float
    reference_mv: float
    vpp_mv: float
    thd_db: float
    sfdr_db: float


@dataclass(frozen=True)
class Transient:
    corner: str
    target: int
    reference: float
    pair: float
    tone: object
    points: int
    minutes: float
    spur: tuple


def scaled_reference(reference, nominal_vpp, target_mvpp):
    """The reference pair (V) that moves the tone from nominal_vpp (V) at reference to target_mvpp."""
    values = (reference, nominal_vpp, target_mvpp)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"reference {reference!r} V, tone {nominal_vpp!r} Vpp and target {target_mvpp!r} mVpp "
                         "must be positive numbers")
    return reference * target_mvpp / (nominal_vpp * 1e3)


def pair_at_start(text):
    """vrefp - vrefn (V) from the initial transient solution that ngspice prints in its log."""
    if "Initial Transient Solution" not in text:
        raise SweepError("no initial transient solution in the log")
    lines = text.split("Initial Transient Solution", 1)[1].splitlines()
    rule = next((index for index, line in enumerate(lines) if line.split()[:1] == ["----"]), len(lines))
    nodes = {}
    for line in lines[rule + 1:]:
        words = line.split()
        if len(words) != 2:
            break
        nodes[words[0].lower()] = words[1]
    try:
        return float(nodes["vrefp"]) - float(nodes["vrefn"])
    except KeyError as error:
        raise SweepError(f"no node {error.args[0]} in the initial transient solution") from None
    except ValueError:
        raise SweepError("vrefp or vrefn is not a number in the initial transient solution") from None


def largest_spur(time, samples, frequency=tone.TONE):
    """Frequency (Hz) and level (dBc) of the highest bin other than dc and the tone, in a record of
    whole periods."""
    count = round((time[1] - time[0]) * time.size * frequency)
    power = np.abs(np.fft.rfft(samples)) ** 2
    others = power.copy()
    others[[0, count]] = 0.0
    index = int(np.argmax(others))
    return index / (time[1] - time[0]) / time.size, 10 * math.log10(others[index] / power[count])


def csv_text(rows, command, stamp):
    lines = [f"# amplitude, THD and SFDR against the reference pair at each corner's model code, {len(rows)} rows; "
             f"written by {command} on {stamp}", ",".join(COLUMNS)]
    for row in rows:
        lines.append(f"{row.corner},{row.source},{row.code},{row.target_mvpp:g},{row.reference_mv:.3f},"
                     f"{row.vpp_mv:.2f},{row.thd_db:.2f},{row.sfdr_db:.2f}")
    return "\n".join(lines) + "\n"


def start_up():
    """ngspice's start-up file for the transients: one thread and the kit's compiled devices."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / ".spiceinit").write_text("\n".join(lines) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(OUT)


def transient(corner, code, target, reference):
    folder = OUT / corner / f"{target}mvpp"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    run = tone.Run(folder, MODEL / corner / "cells.spice", "sweep", header=MODEL / corner / "header.spice",
                   corner=corner, reference=reference)
    start = time.monotonic()
    try:
        run(code)
    except SystemExit as error:
        raise SweepError(f"{corner} at {target} mVpp: {error.code}") from None
    minutes = (time.monotonic() - start) / 60

    text = (folder / f"tone_sweep_{code}.log").read_text(errors="replace")
    try:
        pair = pair_at_start(text)
    except SweepError as error:
        raise SweepError(f"{corner} at {target} mVpp: {error}") from None
    print(f"{corner} at {target} mVpp: reference pair {reference * 1e3:.3f} mV in the deck, "
          f"{pair * 1e3:.3f} mV across vrefp and vrefn at the start", flush=True)
    if abs(pair - reference) > PAIR_TOLERANCE:
        raise SweepError(f"{corner} at {target} mVpp: the pins carry {pair * 1e3:.3f} mV, "
                         f"not the {reference * 1e3:.3f} mV set in the deck")
    points = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("points = ")]
    found, _ = run.results[code]
    data = spectrum.read_wrdata(run.record(code))
    spur = largest_spur(*spectrum.window(data[:, 0], data[:, 1], tone.TONE, tone.PERIODS, start=tone.SETTLE))
    return Transient(corner, target, reference, pair, found, round(points[-1]), minutes, spur)


def parameters_of(corner):
    folder = MODEL / corner
    missing = [name for name in ("model_parameters.json", "header.spice", "cells.spice")
               if not (folder / name).is_file()]
    if missing:
        raise SweepError(f"{corner}: no {' or '.join(missing)} in {folder.relative_to(ROOT)}")
    stamp = datetime.datetime.fromtimestamp((folder / "model_parameters.json").stat().st_mtime, datetime.timezone.utc)
    return model.load(folder / "model_parameters.json"), stamp.strftime("%Y-%m-%d %H:%M UTC")


def misses(model_rows, transients):
    """Points where the tone does not stay a tone up to the largest amplitude, or the model does not
    follow its target, each as a line of the record's failures."""
    found = []
    for (corner, target), point in sorted(transients.items()):
        if point.tone.skirt_dbc >= NON_HARMONIC_DBC:
            beyond = f", above the largest amplitude of {LARGEST_MVPP} mVpp" if target > LARGEST_MVPP else ""
            found.append(f"{corner} at {target} mVpp: transistors' largest bin off the harmonics at "
                         f"{point.tone.skirt_dbc:.2f} dBc, not below {NON_HARMONIC_DBC:g} dBc{beyond}")
    for row, _ in model_rows:
        error = 20 * math.log10(row.vpp_mv / row.target_mvpp)
        if abs(error) > MODEL_TRACK_DB:
            found.append(f"{row.corner} at {row.target_mvpp:g} mVpp: the model's tone is {row.vpp_mv:.2f} mVpp, "
                         f"{error:+.2f} dB from its target")
    return found


def record(command, stamp, corners, skipped, setups, model_rows, transients, failed):
    paragraphs = [
        f"Made by `{command}` on {stamp}. The parameters are read from build/model, where `make model` runs the "
        f"model bench at each corner (`{MODEL_COMMAND}`). The transistor points use the models (header.spice) and "
        "cells (cells.spice, extracted core included) of the same runs, so both describe the same circuit.",
        "The model curve is at each corner's model code, with the reference pair scaled by each target over the "
        "model's tone at the benches' pair. The clocked step currents are scaled with it, so the time-variant "
        "transconductor's own compression at other references is not in the model figures, and neither is the "
        "change of the fold stages' pole and cubic with the signal beyond the fitted range. The unit cubic is "
        "fitted over 150 mV of differential input, and integrator swings beyond it (tones above about 250 mVpp) "
        "are extrapolated.",
        f"The transistor points are whole-circuit transients of the tone bench at the model code and at the "
        f"references of the {', '.join(map(str, TRANSIENT_TARGETS[:-1]))} and {TRANSIENT_TARGETS[-1]} mVpp "
        f"targets, measured over {tone.PERIODS} periods from {tone.SETTLE * 1e9:.0f} ns. The pair is set by a "
        "second `.param vref` after benches/reference.inc, because ngspice keeps the last definition of a name, "
        "and the start-up solution in each run's log shows it across vrefp and vrefn. The other targets have no "
        f"transient. Up to {WORKERS} transients ran at once on one ngspice thread each, and their minutes are "
        "wall time. The largest spur is the highest bin of the record other than dc and the tone, harmonics "
        "included, and the largest bin off the harmonics is the highest bin that is no multiple of the tone. Up to "
        f"{LARGEST_MVPP} mVpp, the largest amplitude, that bin must stay below {NON_HARMONIC_DBC:g} dBc, and the "
        f"model's tone must stay within {MODEL_TRACK_DB:g} dB of each target; every point that does not is listed "
        "under Failures.",
    ]
    if skipped:
        paragraphs.append(f"Not run: {', '.join(skipped)}, because the sweep was limited to {', '.join(corners)}.")
    lines = ["# sweep", ""]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, 100, break_on_hyphens=False) + [""]

    lines += ["## Parameters", "", "| corner | model code | core | parameters written | model tone at the benches' pair (mVpp) |",
              "|---|---:|---|---|---:|"]
    for corner, (code, source, written, vpp) in setups.items():
        lines.append(f"| {corner} | {code} | {source} | {written} | {vpp * 1e3:.2f} |")

    lines += ["", "## Results", "",
              "| corner | code | target (mVpp) | reference (mV) | model tone (mVpp) | model THD (dBc) | model SFDR (dB) "
              "| model SINAD (dB) | transistor tone (mVpp) | transistor THD (dBc) | transistor SFDR (dB) |",
              "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for row, sinad in model_rows:
        point = transients.get((row.corner, row.target_mvpp))
        measured = ["", "", ""] if point is None else [f"{point.tone.vpp * 1e3:.2f}", f"{point.tone.thd_db:.2f}",
                                                       f"{point.tone.sfdr_db:.2f}"]
        lines.append(f"| {row.corner} | {row.code} | {row.target_mvpp:g} | {row.reference_mv:.3f} | {row.vpp_mv:.2f} "
                     f"| {row.thd_db:.2f} | {row.sfdr_db:.2f} | {sinad:.2f} | {' | '.join(measured)} |")

    lines += ["", "## Transients", "",
              "| corner | target (mVpp) | pair in the deck (mV) | pair at the pins (mV) | largest spur (MHz) "
              "| spur (dBc) | largest bin off the harmonics (dBc) | time points | minutes | folder |",
              "|---|---:|---:|---:|---:|---:|---:|---:|---:|---|"]
    for (corner, target), point in sorted(transients.items(), key=lambda item: (corners.index(item[0][0]), item[0][1])):
        lines.append(f"| {corner} | {target} | {point.reference * 1e3:.3f} | {point.pair * 1e3:.3f} "
                     f"| {point.spur[0] / 1e6:.0f} | {point.spur[1]:.2f} | {point.tone.skirt_dbc:.2f} | {point.points} "
                     f"| {point.minutes:.1f} | build/sweep/{corner}/{target}mvpp |")

    lines += ["", "## Failures", ""]
    lines += [f"- {line}" for line in failed] if failed else ["None."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", help="corners to sweep (every corner of the limits when none)")
    parser.add_argument("--command", help="the command named in the record")
    arguments = parser.parse_args()
    known = [corner["name"] for corner in blocks.corners()]
    corners = arguments.corners or known
    unknown = [corner for corner in corners if corner not in known]
    if unknown:
        raise SystemExit(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(known)}")
    command = arguments.command or " ".join(["python3 benches/sweep.py", *arguments.corners])
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")

    # every corner's model run must be there before anything is simulated
    loaded, failed, setups, absent = {}, [], {}, []
    for corner in corners:
        try:
            loaded[corner] = parameters_of(corner)
        except SweepError as error:
            absent.append(str(error))
        except model.ParameterError as error:
            failed.append(f"{corner}: {error}")
    if absent:
        raise SystemExit("\n".join(absent + ["run `make model` first, which writes build/model"]))

    # references from the model's tone at the benches' pair
    plans = {}
    for corner, (parameters, written) in loaded.items():
        try:
            code = parameters.steps.code
            nominal = model.figures(parameters, code)
            references = {target: scaled_reference(parameters.reference, nominal.vpp, target) for target in TARGETS}
        except (model.ParameterError, ValueError) as error:
            failed.append(f"{corner}: {error}")
            continue
        plans[corner] = parameters, code, references
        setups[corner] = code, parameters.source, written, nominal.vpp
        print(f"{corner}: model code {code}, {parameters.source} core, model tone {nominal.vpp * 1e3:.2f} mVpp "
              f"at {parameters.reference * 1e3:.1f} mV", flush=True)

    # transients in the pool while the model curve is worked out here
    start_up()
    model_rows, transients = [], {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {(corner, target): pool.submit(transient, corner, code, target, references[target])
                for corner, (_, code, references) in plans.items() for target in TRANSIENT_TARGETS}
        for corner, (parameters, code, references) in plans.items():
            try:
                for target in TARGETS:
                    found = model.figures(parameters, code, reference=references[target])
                    model_rows.append((Row(corner, "model", code, target, references[target] * 1e3, found.vpp * 1e3,
                                           found.thd_db, found.sfdr_db), found.sinad_db))
            except (model.ParameterError, ValueError) as error:
                failed.append(f"{corner}: model at {target} mVpp: {error}")
        for (corner, target), job in jobs.items():
            try:
                transients[corner, target] = job.result()
            except SweepError as error:
                failed.append(str(error))
            except Exception as error:
                failed.append(f"{corner} at {target} mVpp: {type(error).__name__}: {error}")

    failed += misses(model_rows, transients)
    rows = [row for row, _ in model_rows]
    for corner, target in sorted(transients, key=lambda key: (corners.index(key[0]), key[1])):
        point = transients[corner, target]
        rows.append(Row(corner, "transistors", plans[corner][1], target, point.reference * 1e3, point.tone.vpp * 1e3,
                        point.tone.thd_db, point.tone.sfdr_db))
    skipped = [corner for corner in known if corner not in corners]
    text = record(command, stamp, corners, skipped, setups, model_rows, transients, failed)
    RECORD.write_text(text)
    TABLE.write_text(csv_text(rows, command, stamp))
    print(text)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
