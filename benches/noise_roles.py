"""Integrated output noise of the noise bench split by device role, at each corner's code of largest gain.

    python3 benches/noise_roles.py            every corner, record in runs/noise.md
    python3 benches/noise_roles.py FOLDER     split one finished run of the noise bench
"""

import datetime
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TERMS = "noise_terms.txt"
DENSITY = "noise_density.txt"
PREFIX = "onoise_total"
TOLERANCE = 0.01
FLICKER = re.compile(r"flicker|1/f|1overf")

# (role, block type or "" for the top level or "bench", device name within it); first match wins
ROLES = [
    ("unit pairs", "locsine_gm", r"xm[pn]$"),
    ("unit tails", "locsine_gm", r"xmt"),
    ("unit degeneration", "locsine_gm", r"xrs"),
    ("returns", "", r"x[mr]r"),
    ("fold sources", "locsine_fold", r"x[mr]s"),
    ("fold common gates", "locsine_fold", r"xmg"),
    ("fold cascodes", "locsine_fold", r"xmc"),
    ("fold pull-downs", "locsine_fold", r"xm[bf]"),
    ("phase lead", "locsine_fold", r"x(ml|mm|cl)"),
    ("CMFB", "locsine_cmfb", r""),
    ("bias", "locsine_bias", r""),
    ("input transconductor pairs", "locsine_tvt", r"xm[pn]\d"),
    ("input transconductor tails", "locsine_tvt", r"xmt"),
    ("input transconductor degeneration", "locsine_tvt", r"xrs"),
    ("input transconductor switches", "locsine_tvt", r"xs"),
    ("input transconductor decoupling", "locsine_tvt", r"xcd"),
    ("integrator series resistors", "", r"xr[xy]"),
    ("integrating capacitors", "", r"xc[xy]"),
    ("buffer", "locsine_buffer", r""),
    ("sequencer", "locsine_seq", r""),
    ("reference source resistors", "bench", r"rref[pn]$"),
    ("other bench source resistors", "bench", r"r"),
]
ORDER = list(dict.fromkeys(role for role, _, _ in ROLES)) + ["other"]


class NoiseError(Exception):
    pass


@dataclass
class Split:
    total: float
    power: dict = field(default_factory=dict)
    flicker: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    other: list = field(default_factory=list)

    @property
    def summed(self):
        return math.sqrt(sum(self.power.values()))

    @property
    def difference(self):
        return self.summed / self.total - 1


def read_terms(path):
    """{vector name: [values]} of the 'name = value' lines that ngspice's print writes."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise NoiseError(f"{path}: no such file") from None
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror})") from None
    vectors = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, value = line.rpartition(" = ")
        try:
            number_value = float(value)
        except ValueError:
            number_value = math.nan
        if not equals or not name.strip() or not math.isfinite(number_value) or number_value < 0:
            raise NoiseError(f"{path}:{number}: not a line 'name = value': {line.strip()[:80]!r}")
        vectors.setdefault(name.strip(), []).append(number_value)
    if PREFIX not in vectors:
        raise NoiseError(f"{path}: no {PREFIX}")
    return vectors


def devices(vectors):
    """{device: [(term, value)]}. An OSDI device's whole-device vector is left out for its own terms;
    a device that gives no terms counts with its one vector."""
    names = {name[len(PREFIX) + 1:] for name in vectors if name.startswith(PREFIX + "_")}
    parent = {}
    for name in names:
        for cut in reversed([index for index, character in enumerate(name) if character == "_"]):
            if name[:cut] in names:
                parent[name] = name[:cut]
                break
    wholes = set(parent.values())
    found = {}
    for name in sorted(names):
        values = vectors[f"{PREFIX}_{name}"]
        if name in parent:
            found.setdefault(parent[name], []).extend((name[len(parent[name]) + 1:], value) for value in values)
        elif name not in wholes:
            found.setdefault(name, []).extend(("", value) for value in values)
    return found


def block_types(netlist):
    """{instance in the top level: the subcircuit or device it places}."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+locsine\s.*?^\.ends", text)
    if not body:
        raise NoiseError(f"{netlist}: no .subckt locsine")
    joined = re.sub(r"\n\+", " ", body.group(0))
    types = {}
    for line in joined.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            types[words[0].lower()] = words[-1].lower()
    return types


def role(device, types):
    path = device.lower().split(".")
    if len(path) > 1 and len(path[0]) == 1:
        path = path[1:]
    if path[0] != "xdut":
        block, name = "bench", path[0]
    elif len(path) > 1 and types.get(path[1], "").startswith("locsine_"):
        block, name = types[path[1]], path[2] if len(path) > 2 else ""
    else:
        block, name = "", path[1] if len(path) > 1 else ""
    for label, where, pattern in ROLES:
        if where == block and re.match(pattern, name):
            return label
    return "other"


def split(vectors, types):
    total = vectors[PREFIX][0]
    if not total > 0:
        raise NoiseError(f"{PREFIX} is {total:g}")
    result = Split(total)
    for device, terms in devices(vectors).items():
        label = role(device, types)
        power = sum(value**2 for _, value in terms)
        result.power[label] = result.power.get(label, 0.0) + power
        result.flicker[label] = result.flicker.get(label, 0.0) + sum(value**2 for term, value in terms if FLICKER.search(term))
        result.devices[label] = result.devices.get(label, 0) + 1
        if label == "other":
            result.other.append(device)
    return result


def report(folder):
    return split(read_terms(Path(folder) / TERMS), block_types(ROOT / "netlist/locsine.spice"))


def figures(log):
    found = dict(re.findall(r"(?m)^(noise_code|noise_uvrms) = (\S+)$", log))
    if set(found) != {"noise_code", "noise_uvrms"}:
        raise NoiseError("the run printed no noise_code or noise_uvrms")
    return int(float(found["noise_code"])), float(found["noise_uvrms"])


def run_corner(corner):
    out = ROOT / "build/noise" / corner
    command = ["signoff", "sim", "signoff/locsine.toml", "noise", "--corner", corner, "--schematic", "--out", str(out.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, flush=True)
    folder = out / "spec/noise" / corner
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except OSError:
        raise NoiseError(f"{corner}: no run log in {folder}") from None
    if not re.search(rf"(?m)^noise {corner}: noise_code=", done.stdout):
        raise NoiseError(f"{corner}: the noise bench failed; see {folder}/run.log")
    return figures(log), report(folder), density(folder)


def density(folder):
    try:
        data = np.loadtxt(Path(folder) / DENSITY, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{folder}/{DENSITY}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)) or not np.all(data[:, 1] > 0):
        raise NoiseError(f"{folder}/{DENSITY}: not a noise density")
    return data


def table(results):
    corners = list(results)
    lines = ["| role | " + " | ".join(f"{name} (code {results[name][0][0]}) uVrms | share (%)" for name in corners) + " |",
             "|---|" + "---:|---:|" * len(corners)]
    for label in ORDER:
        if not any(label in split.power for _, split in results.values()):
            continue
        cells = []
        for name in corners:
            split = results[name][1]
            power = split.power.get(label, 0.0)
            cells += [f"{math.sqrt(power) * 1e6:.1f}", f"{100 * power / split.total**2:.1f}"]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("| sum of the roles | " + " | ".join(f"{results[name][1].summed * 1e6:.1f} | {100 * results[name][1].summed**2 / results[name][1].total**2:.1f}" for name in corners) + " |")
    lines.append("| onoise_total | " + " | ".join(f"{results[name][1].total * 1e6:.1f} | 100.0" for name in corners) + " |")
    return lines


def check(name, split):
    print(f"{name}: roles sum to {split.summed * 1e6:.2f} uVrms against onoise_total {split.total * 1e6:.2f} uVrms, "
          f"difference {100 * split.difference:+.3f}%")
    if split.other:
        print(f"{name}: devices that fit no role: {', '.join(split.other)}")
    if abs(split.difference) > TOLERANCE:
        raise NoiseError(f"{name}: the roles miss onoise_total by {100 * split.difference:+.2f}%, more than {100 * TOLERANCE:.0f}%")


def main():
    if len(sys.argv) == 2:
        folder = Path(sys.argv[1])
        try:
            result = report(folder)
            check(folder.name, result)
        except NoiseError as error:
            sys.exit(f"noise: {error}")
        for label in ORDER:
            if label in result.power:
                print(f"{label}: {math.sqrt(result.power[label]) * 1e6:.1f} uVrms, {100 * result.power[label] / result.total**2:.1f}%")
        return
    if len(sys.argv) != 1:
        sys.exit(__doc__)

    corners = [corner["name"] for corner in tomllib.loads((ROOT / "signoff/locsine.limits.toml").read_text())["corner"]]
    results, spectra = {}, {}
    try:
        # one signoff run a corner, each ngspice run on one thread
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            for corner, (found, result, spectrum) in zip(corners, pool.map(run_corner, corners)):
                results[corner] = found, result
                spectra[corner] = spectrum
                check(corner, result)
    except NoiseError as error:
        sys.exit(f"noise: {error}")

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# noise", "",
             f"Made by `make noise` (`python3 benches/noise_roles.py`) on {stamp}, which runs",
             "`signoff sim signoff/locsine.toml noise --corner CORNER --schematic` at each corner.", "",
             "Integrated differential output noise from 10 kHz to 200 MHz, an estimate from .noise of the",
             "schematic with the clock stopped and the sequencer held at level 4 positive, at each corner's",
             "code of largest gain at 20 MHz (the code that the trim chooses). Each device counts with its own",
             "noise terms (channel, flicker, gate and series resistances of the MOS; body and end terms of the",
             "resistors), added in power; the share is of the total noise power. Roles are read from the instance",
             "paths, and a device that fits none is counted under other.", ""]
    lines += table(results)
    lines += ["", "| corner | code | noise_uvrms (bench) | roles against onoise_total (%) | 1/f share of the power (%) |",
              "|---|---|---:|---:|---:|"]
    for name, ((code, printed), result) in results.items():
        lines.append(f"| {name} | {code} | {printed:.1f} | {100 * result.difference:+.3f} | "
                     f"{100 * sum(result.flicker.values()) / result.total**2:.1f} |")
    others = [f"{name}: {', '.join(result.other)}" for name, (_, result) in results.items() if result.other]
    lines += ["", "Devices that fit no role: " + ("; ".join(others) if others else "none") + "."]
    (ROOT / "runs").mkdir(exist_ok=True)
    (ROOT / "runs/noise.md").write_text("\n".join(lines) + "\n")
    with open(ROOT / "runs/noise_density.csv", "w") as stream:
        stream.write(f"# differential output noise density (V/sqrt(Hz)) at each corner's code; written by make noise on {stamp}\n")
        stream.write("frequency_hz," + ",".join(spectra) + "\n")
        frequency = next(iter(spectra.values()))[:, 0]
        if any(data.shape != (frequency.size, 2) or not np.allclose(data[:, 0], frequency) for data in spectra.values()):
            sys.exit("noise: the corners' density records have other frequencies")
        for row, f in enumerate(frequency):
            stream.write(f"{f:.6g}," + ",".join(f"{data[row, 1]:.5g}" for data in spectra.values()) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
