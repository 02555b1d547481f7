"""The datasheet's curves, as small PNGs in doc/, from the records in runs/.

    python benches/plots.py
"""

import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS, DOC = ROOT / "runs", ROOT / "doc"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
TARGET_VPP = 0.2
# fundamental of a 16-step sinewave against the sine it stands for
STEPPED = math.sin(math.pi / 16) / (math.pi / 16)


class RecordError(Exception):
    pass


def read(name):
    try:
        return (RUNS / name).read_text()
    except OSError as error:
        raise RecordError(f"runs/{name}: {error.strerror}") from None


def made(text, name):
    found = re.search(r"(?m)^Made by (.+?) on (\d{4}-\d\d-\d\d \d\d:\d\d) UTC", text)
    if not found:
        raise RecordError(f"runs/{name} does not say what made it")
    return f"{found.group(1).strip('`').split('`')[0]}, {found.group(2)} UTC"


def table(text, first, name):
    """Rows of the markdown table whose header starts with the given cell."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == first:
            rows = []
            for row in lines[index + 2:]:
                if not row.startswith("|"):
                    break
                rows.append([cell.strip() for cell in row.strip().strip("|").split("|")])
            if not rows or any(len(row) != len(cells) for row in rows):
                raise RecordError(f"runs/{name}: the table under '{first}' is ragged or empty")
            return cells, rows
    raise RecordError(f"runs/{name} has no table under '{first}'")


def number(cell, name):
    try:
        return float(cell)
    except ValueError:
        raise RecordError(f"runs/{name}: '{cell}' is not a number") from None


def stamp(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))


def reference_vpp():
    text = (ROOT / "benches/reference.inc").read_text()
    found = re.search(r"vref=([0-9.eE+-]+)", text)
    if not found:
        raise RecordError("benches/reference.inc sets no vref")
    return float(found.group(1))


def spectrum_plot():
    text = read("tone_spectrum_tt.csv")
    source = text.splitlines()[0].lstrip("# ")
    data = np.loadtxt(RUNS / "tone_spectrum_tt.csv", delimiter=",", skiprows=2, ndmin=2)
    record = read("tone_tt.md")
    _, rows = table(record, "figure", "tone_tt.md")
    figures = {row[0]: row[1] for row in rows}
    periods = int(round(20e6 / data[1, 0]))
    frequency, level = data[:, 0] / 1e6, data[:, 1]
    index = np.arange(frequency.size)
    harmonic = (index % periods == 0) & (index > periods)
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.vlines(frequency[~harmonic], -140, level[~harmonic], linewidth=1.2, color="tab:blue", label="tone and other bins")
    axes.vlines(frequency[harmonic], -140, level[harmonic], linewidth=1.2, color="tab:orange", label="harmonics 2 to 17")
    axes.set_xlim(0, frequency[-1])
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(f"trimmed tone at tt, extracted core, code {figures['trim_code']}: THD {figures['thd_db']} dBc, "
                   f"SFDR {figures['sfdr_db']} dB", fontsize=9)
    stamp(figure, source)
    figure.savefig(DOC / "tone_spectrum.png")


def tone_gains(text):
    """Header and rows of the ac record's tone gain for every code, the table under "code" whose
    columns are the corners alone."""
    for index, line in enumerate(text.splitlines()):
        if line.startswith("| code | ") and "f0" not in line:
            return table("\n".join(text.splitlines()[index:]), "code", "ac.md")
    raise RecordError("runs/ac.md has no tone gain for every code")


def amplitude_plot():
    text = read("ac.md")
    header, rows = tone_gains(text)
    vref = reference_vpp()
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    notes = [made(text, "ac.md")]
    for column, corner in enumerate(header[1:], start=1):
        codes = [number(row[0], "ac.md") for row in rows]
        vpp = [2 * STEPPED * vref * number(row[column], "ac.md") for row in rows]
        line, = axes.plot(codes, [20 * math.log10(v / TARGET_VPP) for v in vpp], marker=".", label=f"{corner}, ac")
        record = read(f"tone_{corner}.md")
        _, measured = table(record, "run", f"tone_{corner}.md")
        search = [row for row in measured if row[0] == "search"]
        axes.plot([number(row[1], "tone") for row in search],
                  [20 * math.log10(number(row[2], "tone") / 1e3 / TARGET_VPP) for row in search],
                  linestyle="none", marker="o", markerfacecolor="none", color=line.get_color(),
                  label=f"{corner}, trim search")
        notes.append(made(record, f"tone_{corner}.md"))
    axes.axhspan(-0.5, 0.5, color="0.9")
    axes.set_xlabel("trim code")
    axes.set_ylabel("amplitude (dB re 200 mVpp)")
    axes.set_ylim(-12, 3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(f"20 MHz tone against code, schematic, reference pair {vref * 1e3:.1f} mV", fontsize=9)
    stamp(figure, "; ".join(notes))
    figure.savefig(DOC / "amplitude_code.png")


def tuning_plot():
    text = read("ac.md")
    header, rows = table(text, "code", "ac.md")
    corners = [cell[:-3] for cell in header[1::2]]
    codes = [number(row[0], "ac.md") for row in rows]
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100)
    for index, corner in enumerate(corners):
        left.plot(codes, [number(row[1 + 2 * index], "ac.md") for row in rows], marker=".", label=corner)
        right.plot(codes, [number(row[2 + 2 * index], "ac.md") for row in rows], marker=".", label=corner)
    left.axhline(20, color="0.6", linewidth=0.8)
    right.axhspan(4.8, 5.2, color="0.9")
    left.set_xlabel("trim code")
    left.set_ylabel("f0 (MHz)")
    right.set_xlabel("trim code")
    right.set_ylabel("Q")
    left.legend(fontsize=7)
    stamp(figure, made(text, "ac.md") + ", schematic")
    figure.savefig(DOC / "f0_q_code.png")


def noise_plot():
    text = read("noise_density.csv")
    source = text.splitlines()[0].lstrip("# ")
    header = text.splitlines()[1].split(",")
    data = np.loadtxt(RUNS / "noise_density.csv", delimiter=",", skiprows=2, ndmin=2)
    if data.shape[1] != len(header):
        raise RecordError("runs/noise_density.csv: columns differ from its header")
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for column, corner in enumerate(header[1:], start=1):
        axes.loglog(data[:, 0], data[:, column] * 1e9, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("nV/sqrt(Hz), differential")
    axes.legend(fontsize=7)
    axes.set_title("output noise density, .noise estimate, schematic", fontsize=9)
    stamp(figure, source)
    figure.savefig(DOC / "noise_density.png")


SWEEP_COLUMNS = ["corner", "source", "code", "target_mvpp", "reference_mv", "vpp_mv", "thd_db", "sfdr_db"]
SWEEP_SOURCES = ("model", "transistors")
SweepRow = namedtuple("SweepRow", SWEEP_COLUMNS[2:])


def sweep_rows(text, name="sweep.csv"):
    """The run named on the first line, and the rows of the sweep record by corner and source."""
    lines = text.splitlines()
    if len(lines) < 3:
        raise RecordError(f"runs/{name}: no rows")
    found = re.fullmatch(r"# .*, (\d+) rows; written by (.+) on (\d{4}-\d\d-\d\d \d\d:\d\d) UTC", lines[0])
    if not found:
        raise RecordError(f"runs/{name} does not say what made it and how many rows it holds")
    if len(lines) - 2 != int(found.group(1)):
        raise RecordError(f"runs/{name}: {len(lines) - 2} rows, not the {found.group(1)} it was written with")
    if lines[1].split(",") != SWEEP_COLUMNS:
        raise RecordError(f"runs/{name}: the header is not {','.join(SWEEP_COLUMNS)}")
    rows, seen = {}, set()
    for index, line in enumerate(lines[2:], start=3):
        cells = line.split(",")
        if len(cells) != len(SWEEP_COLUMNS):
            raise RecordError(f"runs/{name} line {index}: {len(cells)} fields, not {len(SWEEP_COLUMNS)}")
        corner, source, code = cells[:3]
        if not corner or source not in SWEEP_SOURCES:
            raise RecordError(f"runs/{name} line {index}: no corner, or a source other than model and transistors")
        if not code.isdigit() or int(code) > 15:
            raise RecordError(f"runs/{name} line {index}: code '{code}' is not 0 to 15")
        values = [number(cell, name) for cell in cells[3:]]
        if not all(math.isfinite(value) for value in values) or min(values[:3]) <= 0:
            raise RecordError(f"runs/{name} line {index}: target, reference and tone must be positive and finite")
        if (corner, source, values[0]) in seen:
            raise RecordError(f"runs/{name} line {index}: {corner} {source} at {values[0]:g} mVpp appears twice")
        seen.add((corner, source, values[0]))
        rows.setdefault(corner, {}).setdefault(source, []).append(SweepRow(int(code), *values))
    for corner, sources in rows.items():
        if len(sources.get("model", [])) < 2:
            raise RecordError(f"runs/{name}: {corner} has fewer than two model rows")
        if len({row.code for group in sources.values() for row in group}) != 1:
            raise RecordError(f"runs/{name}: {corner} has rows at more than one code")
    return f"{found.group(2)}, {found.group(3)} UTC", rows


def thd_amplitude_plot():
    source, rows = sweep_rows(read("sweep.csv"))
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ordered = [corner for corner in CORNERS if corner in rows] + [corner for corner in rows if corner not in CORNERS]
    for corner in ordered:
        # a point whose largest spur is above the tone has lost the tone, and is marked apart
        model_rows = sorted(rows[corner]["model"], key=lambda row: row.target_mvpp)
        curve = [row for row in model_rows if row.sfdr_db > 0]
        lost = [row for row in model_rows if row.sfdr_db <= 0]
        line, = axes.plot([row.vpp_mv for row in curve], [row.thd_db for row in curve], marker=".",
                          label=f"{corner}, model (code {model_rows[0].code})")
        if lost:
            axes.plot([row.vpp_mv for row in lost], [row.thd_db for row in lost], linestyle="none", marker="x",
                      color=line.get_color(), label=f"{corner}, model, spur above the tone")
        points = rows[corner].get("transistors", [])
        if points:
            axes.plot([row.vpp_mv for row in points], [row.thd_db for row in points], linestyle="none", marker="o",
                      markerfacecolor="none", color=line.get_color(), label=f"{corner}, transistors")
    axes.axvline(TARGET_VPP * 1e3, color="0.6", linewidth=0.8)
    axes.set_xlim(0, None)
    axes.set_ylim(-95, -20)
    axes.set_xlabel("output amplitude (mVpp)")
    axes.set_ylabel("THD (dBc)")
    axes.legend(fontsize=6, ncol=2, loc="lower right")
    axes.set_title("THD against amplitude at each corner's model code, reference pair scaled", fontsize=9)
    stamp(figure, source)
    figure.savefig(DOC / "thd_amplitude.png")


def main():
    plots = [spectrum_plot, amplitude_plot, tuning_plot, noise_plot, thd_amplitude_plot]
    failed = []
    for plot in plots:
        try:
            plot()
            print(f"{plot.__name__}: written")
        except (RecordError, ValueError, KeyError, IndexError) as error:
            failed.append(f"{plot.__name__}: {error}")
    if failed:
        sys.exit("\n".join(failed))


if __name__ == "__main__":
    main()
