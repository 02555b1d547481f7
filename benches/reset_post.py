"""Largest excursion of a switch control that is off before and after reset entry, from reset.sp's records."""

import math
import os
import sys
from pathlib import Path

import numpy as np

# the deck's clock, its entries (16 is step 0 after a whole sequence) and its largest time step
TCLK = 3.125e-9
ENTRIES = range(1, 17)
MAX_STEP = 5e-12
CONTROLS = tuple(f"{group}{bit}" for group in ("pos", "neg", "zero") for bit in range(4))
HEADER = ["time", "v(rst_n)", *(f"v({name})" for name in CONTROLS)]

# the logic bench checks half a cycle after it asserts reset; the window opens before the edge starts
WINDOW = TCLK / 2
LEAD = 100e-12
HIGH = 0.9
LOW = 0.1


class RecordError(ValueError):
    pass


def expected(step):
    """{control: on} in a step of the logic bench's reference model."""
    position = step % 8
    units = position if position <= 4 else 8 - position
    levels = {}
    for bit in range(4):
        on = bit < units
        levels[f"pos{bit}"] = on and step < 8
        levels[f"neg{bit}"] = on and step >= 8
        levels[f"zero{bit}"] = not on
    return levels


def read_record(path):
    """(time, {node: values}) of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").split("\n")
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    if lines[0].split() != HEADER:
        raise RecordError(f"{path}: the header is not {' '.join(HEADER)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a line of numbers: {line.strip()[:60]!r}") from None
        if len(row) != len(HEADER):
            raise RecordError(f"{path}:{number}: {len(row)} columns, not {len(HEADER)}")
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise RecordError(f"{path}: no transient in the file")
    record = np.array(rows)
    if np.any(np.diff(record[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not rise from line to line")
    return record[:, 0], {name: record[:, index + 2] for index, name in enumerate(CONTROLS)} | {"rst_n": record[:, 1]}


def crossings(time, values, level):
    """Times at which values cross level, rising and falling."""
    above = values > level
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        share = (level - values[index]) / (values[index + 1] - values[index])
        moment = time[index] + share * (time[index + 1] - time[index])
        (rising if above[index + 1] else falling).append(moment)
    return rising, falling


def entry_excursion(time, signals, step, vddd):
    """(volts, control): the largest |v| over the entry window of the controls off before and after it."""
    rising, falling = crossings(time, signals["rst_n"], vddd / 2)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0]:
        raise RecordError(f"step {step}: reset is not released once and then asserted once")
    start, end = falling[0] - LEAD, falling[0] + WINDOW
    if start < rising[0] or end > time[-1]:
        raise RecordError(f"step {step}: the record does not hold the whole entry window")
    inside = (time >= start) & (time <= end)
    steps = np.diff(time[inside])
    if not steps.size or steps.max() > MAX_STEP * 1.001:
        raise RecordError(f"step {step}: time steps over {MAX_STEP * 1e12:g} ps in the entry window")

    # every control must be at the reference model's level before and in reset after
    before, after = expected(step), expected(0)
    wrong = []
    for name in CONTROLS:
        for moment, on in ((start, before[name]), (end, after[name])):
            level = np.interp(moment, time, signals[name]) / vddd
            if (level < HIGH) if on else (level > LOW):
                wrong.append(f"{name} at {level * vddd:.3f} V, {moment * 1e9:.3f} ns")
    if wrong:
        raise RecordError(f"step {step}: not the logic bench's levels: {', '.join(wrong)}")

    off = [name for name in CONTROLS if not before[name] and not after[name]]
    peaks = {name: np.abs(signals[name][inside]).max() for name in off}
    worst = max(peaks, key=peaks.get)
    return peaks[worst], worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError):
        sys.exit("SIGNOFF_VDDD does not give the sequencer's supply")
    try:
        results = [(entry % 16, *entry_excursion(*read_record(folder / f"reset_entry_{entry}"), entry % 16, vddd))
                   for entry in ENTRIES]
    except RecordError as error:
        sys.exit(str(error))

    for step, volts, name in sorted(results):
        print(f"step {step:2d}: {name} {volts * 1e3:.3f} mV")
    print(f"excursion_mv = {max(volts for _, volts, _ in results) * 1e3:.3f}")


if __name__ == "__main__":
    main()
