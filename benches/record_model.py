"""Record of the model bench at every corner in runs/model.md, from one signoff sim run.

    python benches/record_model.py RUN_FOLDER COMMAND
"""

import datetime
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import blocks  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$")
FIGURES = ["model_code", "model_amplitude_db", "amplitude_db", "model_thd_db", "thd_db", "thd_agreement_db",
           "model_sfdr_db", "sfdr_db", "model_hd2_dbc", "hd2_dbc", "model_hd3_dbc", "hd3_dbc", "model_hd5_dbc",
           "hd5_dbc"]
LIMIT_DB = 3.0


def parse(log):
    figures = dict(FIGURE.match(line).groups() for line in log.splitlines() if FIGURE.match(line))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    described = [line for line in log.splitlines() if line.startswith("model at code ")]
    if len(described) != 1:
        raise ValueError("no line of the model's block parameters")
    return figures, described[0]


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder, command = Path(sys.argv[1]) / "spec/model", sys.argv[2]
    rows, notes, failed = [], [], []
    stamps = []
    for corner in [corner["name"] for corner in blocks.corners()]:
        log = folder / corner / "command.log"
        try:
            figures, described = parse(log.read_text())
        except OSError as error:
            failed.append(f"{corner}: {error.filename}: {error.strerror}")
            continue
        except ValueError as error:
            failed.append(f"{corner}: {log}: {error}")
            continue
        stamps.append(datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc))
        agreement = float(figures["thd_agreement_db"])
        rows.append(f"| {corner} | {figures['model_code']} | {figures['model_thd_db']} | {figures['thd_db']} "
                    f"| {figures['thd_agreement_db']} | {'met' if agreement <= LIMIT_DB else 'missed'} "
                    f"| {figures['model_amplitude_db']} | {figures['amplitude_db']} "
                    f"| {figures['model_hd2_dbc']} / {figures['hd2_dbc']} | {figures['model_hd3_dbc']} / {figures['hd3_dbc']} "
                    f"| {figures['model_hd5_dbc']} / {figures['hd5_dbc']} |")
        notes.append(f"- {corner}: {described}")

    end = max(stamps).strftime("%Y-%m-%d %H:%M UTC") if stamps else "no finished corner"
    lines = ["# model", "",
             f"Made by `{command}`, finished {end}: the model bench at every corner on the configured netlist",
             "(extracted time-variant transconductor, the other blocks' schematics). Each transistor figure is",
             "one whole-circuit transient at the code of the model's amplitude peak. The agreement row asks for",
             f"at most {LIMIT_DB:.0f} dB.", "",
             "| corner | code | model THD (dBc) | THD (dBc) | agreement (dB) | row | model amplitude (dB) "
             "| amplitude (dB) | HD2 model / transistors (dBc) | HD3 | HD5 |",
             "|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---:|"] + rows
    lines += ["", "Block parameters at the model's code:", ""] + notes
    if failed:
        lines += ["", "Failures:", ""] + [f"- {line}" for line in failed]
    (ROOT / "runs/model.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
