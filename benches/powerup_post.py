"""Tone, SINAD and settling time of the power-up run, from the record that powerup.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from locsine import spectrum  # noqa: E402

# the deck's tone, tramp, settle and periods
TONE = 20e6
SUPPLY_UP = 100e-9
SETTLE = 650e-9
PERIODS = 4
WINDOW_DB = 1.0


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "powerup.txt"
    try:
        record = spectrum.read_wrdata(path)
        if record.shape[1] != 2:
            raise ValueError(f"{path}: {record.shape[1]} columns, not 2")
        time, signal = record[:, 0], record[:, 1]
        final = spectrum.analyze(*spectrum.window(time, signal, TONE, PERIODS, start=SUPPLY_UP + SETTLE), TONE)

        # period by period after the supply is up, settled once it stays within 1 dB of the final tone
        pieces = spectrum.periods(time, signal, TONE, start=SUPPLY_UP)
        amplitudes = np.array([spectrum.analyze(times, samples, TONE).amplitude for times, samples in pieces])
    except ValueError as error:
        raise SystemExit(str(error))

    inside = np.abs(20 * np.log10(np.maximum(amplitudes, 1e-12) / final.amplitude)) <= WINDOW_DB
    outside = np.flatnonzero(~inside)
    if outside.size and outside[-1] >= len(pieces) - PERIODS:
        raise SystemExit("the tone is still moving in the analysed periods")
    settled = 0 if not outside.size else outside[-1] + 1
    times = pieces[settled][0]
    settled_at = times[-1] + (times[1] - times[0])

    print(f"tone_mvpp = {final.vpp * 1e3:.3f}")
    print(f"sinad_db = {final.sinad_db:.2f}")
    print(f"settle_ns = {(settled_at - SUPPLY_UP) * 1e9:.1f}")


if __name__ == "__main__":
    main()
