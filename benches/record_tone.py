"""Record of one tone bench run: its trim measurements and figures in runs/tone_CORNER.md, the spectrum of
its final record in runs/tone_spectrum_CORNER.csv.

    python benches/record_tone.py RUN_FOLDER CORNER COMMAND
"""

import datetime
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.tone import FINAL_RECORD, PERIODS, SETTLE, TONE  # noqa: E402
from locsine import spectrum  # noqa: E402

MEASUREMENT = re.compile(r"^(search|final) code (\d+): ([0-9.]+) mVpp, THD (-?[0-9.]+) dBc, SFDR ([0-9.]+) dB, .*?, "
                         r"(\d+) time points, ([0-9.]+) CPU minutes$")
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$")
FIGURES = ["trim_code", "measurements", "untrimmed_error_db", "search_amplitude_error_db", "search_thd_db",
           "amplitude_error_db", "thd_db", "sfdr_db", "x_cm_mv", "y_cm_mv"]


def parse(log):
    measurements = [MEASUREMENT.match(line).groups() for line in log.splitlines() if MEASUREMENT.match(line)]
    figures = dict(FIGURE.match(line).groups() for line in log.splitlines() if FIGURE.match(line))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"the run's log has no {', '.join(missing)}")
    if sum(1 for m in measurements if m[0] == "search") != int(figures["measurements"]):
        raise ValueError("the run's log lists another number of search measurements than it counts")
    return measurements, figures


def bins(folder):
    data = spectrum.read_wrdata(folder / FINAL_RECORD)
    time, record = spectrum.window(data[:, 0], data[:, 1], TONE, PERIODS, start=SETTLE)
    spectrum.analyze(time, record, TONE)
    magnitude = np.abs(np.fft.rfft(record)) * 2 / record.size
    level = 20 * np.log10(np.maximum(magnitude, 1e-12) / magnitude[PERIODS])
    return np.arange(magnitude.size) * TONE / PERIODS, level


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    folder, corner, command = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    try:
        measurements, figures = parse((folder / "command.log").read_text())
        frequency, level = bins(folder)
    except OSError as error:
        sys.exit(f"{error.filename}: {error.strerror}")
    except ValueError as error:
        sys.exit(f"{folder}: {error}")

    stamp = datetime.datetime.fromtimestamp((folder / FINAL_RECORD).stat().st_mtime, datetime.timezone.utc)
    lines = [
        "# tone",
        "",
        f"Made by `{command}` on {stamp:%Y-%m-%d %H:%M} UTC, corner {corner}. The search runs on the",
        "schematic core, the chosen code on the configured core (extracted where the configuration draws it).",
        "",
        "| run | code | mVpp | THD (dBc) | SFDR (dB) | time points | CPU minutes |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += [f"| {' | '.join(m)} |" for m in measurements]
    lines += ["", "| figure | value |", "|---|---|"]
    lines += [f"| {name} | {figures[name]} |" for name in FIGURES]
    (ROOT / f"runs/tone_{corner}.md").write_text("\n".join(lines) + "\n")

    with open(ROOT / f"runs/tone_spectrum_{corner}.csv", "w") as stream:
        stream.write(f"# spectrum of the final record of {corner}, {PERIODS} periods from {SETTLE * 1e9:.0f} ns; "
                     f"written by benches/record_tone.py ({command}, {stamp:%Y-%m-%d %H:%M} UTC)\n")
        stream.write("frequency_hz,level_dbc\n")
        for f, dbc in zip(frequency, level):
            stream.write(f"{f:.6g},{dbc:.3f}\n")
    print(f"wrote runs/tone_{corner}.md and runs/tone_spectrum_{corner}.csv")


if __name__ == "__main__":
    main()
