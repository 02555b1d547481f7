"""Spectrum of the tone bench's final record, as a PNG.

    python benches/plot_tone.py RUN_FOLDER OUTPUT.png
"""

import datetime
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.tone import FINAL_RECORD, PERIODS, SETTLE, TONE  # noqa: E402
from locsine import spectrum  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        log = (folder / "command.log").read_text()
    except OSError as error:
        sys.exit(f"{folder}/command.log: {error.strerror}")
    found = re.search(r"(?m)^trim_code = (\d+)$", log)
    if not found:
        sys.exit(f"{folder}/command.log names no trim code")
    code = int(found.group(1))

    try:
        data = spectrum.read_wrdata(folder / FINAL_RECORD)
        time, record = spectrum.window(data[:, 0], data[:, 1], TONE, PERIODS, start=SETTLE)
        result = spectrum.analyze(time, record, TONE)
    except ValueError as error:
        sys.exit(str(error))

    bins = np.abs(np.fft.rfft(record)) * 2 / record.size
    level = 20 * np.log10(np.maximum(bins, 1e-12) / bins[PERIODS])
    frequency = np.arange(bins.size) * TONE / PERIODS / 1e6
    harmonic = (np.arange(bins.size) % PERIODS == 0) & (np.arange(bins.size) > PERIODS)
    print(f"largest bin away from DC, the tone and its harmonics: {result.skirt_dbc:.1f} dBc")

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.vlines(frequency[~harmonic], -140, level[~harmonic], linewidth=1.2, color="tab:blue", label="tone, DC and other bins")
    axes.vlines(frequency[harmonic], -140, level[harmonic], linewidth=1.2, color="tab:orange", label="harmonics")
    axes.set_xlim(0, frequency[-1])
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(f"{folder.name}, code {code}: {result.vpp * 1e3:.1f} mVpp, THD {result.thd_db:.1f} dBc, "
                   f"SFDR {result.sfdr_db:.1f} dB", fontsize=9)
    stamp = datetime.datetime.fromtimestamp((folder / FINAL_RECORD).stat().st_mtime, datetime.timezone.utc)
    figure.text(0.01, 0.01, f"make tone, {stamp:%Y-%m-%d %H:%M} UTC, {PERIODS} periods from {SETTLE * 1e9:.0f} ns",
                fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
