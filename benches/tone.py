import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from locsine import spectrum, trim  # noqa: E402

TONE = 20e6
POINTS = 64
# 2Q/w0 of the biquad is about 80 ns, so 650 ns is more than 8 time constants
SETTLE = 650e-9
PERIODS = 4
STOP = SETTLE + PERIODS / TONE
TARGET_VPP = 0.2
MAX_POINTS = 40000
# the largest step, a thirty-second of the clock period; ngspice still stops at a clock edge in a few
# runs with 200 ps, so a run that stops with too small a step is run once more with the second value
MAX_STEPS = (100e-12, 50e-12)
CORE = "locsine_tvt"
FINAL_RECORD = "tone_final.txt"

DECK = """* locsine tone at code {code}, {corner}, {label} netlist
.include {header}
.include {netlist}
.include {root}/netlist/locsine.spice
.include {stdcells}
.include {root}/benches/reference.inc
{reference}.param code={code} vstart={{vdd}} tramp=1n trst=2n clockon=1 resetdc=0
.include {root}/benches/stimulus.inc
.include {root}/benches/nodeset.inc
.option method=gear reltol=1e-3
.save v(outp) v(outn) v(vcm) v(xdut.xp) v(xdut.xn) v(xdut.yp) v(xdut.yn)
.tran {step:.6g} {stop:.6g} 0 {maxstep:.6g}
.control
* the operating point by a transient from the nodesets, since gmin and source stepping fail at some
* slow, cold codes
optran 0 0 0 10n 2u 0
run
let points = length(time)
print points
linearize v(outp) v(outn) v(vcm) v(xdut.xp) v(xdut.xn) v(xdut.yp) v(xdut.yn)
wrdata {record} v(outp)-v(outn) (v(xdut.xp)+v(xdut.xn))/2-v(vcm) (v(xdut.yp)+v(xdut.yn))/2-v(vcm)
.endc
.end
"""


def subcircuit(lines, name):
    """First and last line of a subcircuit's definition, nested ones included."""
    start, depth = None, 0
    for index, line in enumerate(lines):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            if start is None and len(words) > 1 and words[1] == name:
                start = index
            if start is not None:
                depth += 1
        elif words[0] == ".ends" and start is not None:
            depth -= 1
            if depth == 0:
                return start, index
    if start is None:
        raise SystemExit(f"the netlist holds no .subckt {name}")
    raise SystemExit(f"the .subckt {name} has no .ends")


def normalized(lines):
    text = "\n".join(re.split(r"\s[$;]", line)[0] for line in lines if not line.lstrip().startswith("*"))
    joined = re.sub(r"\n\s*\+", " ", text)
    return sorted(" ".join(line.lower().split()) for line in joined.splitlines() if line.strip())


def search_netlist(given, schematic):
    """The configured cells with the core's schematic in place of whatever the configuration gives,
    and whether the two differ."""
    lines, own = given.splitlines(), schematic.splitlines()
    first, last = subcircuit(lines, CORE)
    own_first, own_last = subcircuit(own, CORE)
    drawn = normalized(lines[first:last + 1]) != normalized(own[own_first:own_last + 1])
    return "\n".join(lines[:first] + own[own_first:own_last + 1] + lines[last + 1:]) + "\n", drawn


class Run:
    """Whole-circuit transients at one code each, on one netlist, in the bench's own folder."""

    def __init__(self, folder, netlist, label, header=None, corner=None, reference=None):
        self.folder, self.netlist, self.label = folder, netlist, label
        self.header, self.corner, self.reference = header, corner, reference
        self.results = {}

    def record(self, code):
        return self.folder / f"tone_{self.label}_{code}.txt"

    def __call__(self, code):
        name = f"tone_{self.label}_{code}"
        deck, log, record = self.folder / f"{name}.sp", self.folder / f"{name}.log", self.record(code)
        # ngspice keeps the last .param of a name, so a given pair overrides the one of reference.inc
        reference = "" if self.reference is None else f".param vref={self.reference:.6g}\n"
        fields = dict(code=code, corner=self.corner or os.environ.get("SIGNOFF_CORNER", "?"), label=self.label,
                      header=self.header or os.environ["SIGNOFF_HEADER"], netlist=self.netlist, root=ROOT,
                      reference=reference,
                      stdcells=Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                      step=1 / TONE / POINTS, stop=STOP, record=record.name)
        for attempt, max_step in enumerate(MAX_STEPS):
            deck.write_text(DECK.format(maxstep=max_step, **fields))
            # the child's own usage: RUSAGE_CHILDREN would also count the runs of other threads
            with open(log, "w") as stream:
                done = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream, stderr=subprocess.STDOUT)
                _, status, usage = os.wait4(done.pid, 0)
                done.returncode = os.waitstatus_to_exitcode(status)
            minutes = (usage.ru_utime + usage.ru_stime) / 60

            text = log.read_text(errors="replace")
            stalls = [line for line in text.splitlines() if "timestep too small" in line.lower()]
            bad = [line for line in text.splitlines() if line.lstrip().lower().startswith(("error", "fatal")) or line in stalls]
            if done.returncode == 0 and not bad:
                break
            stopped = bool(stalls)
            if not stopped or attempt == len(MAX_STEPS) - 1:
                raise SystemExit(f"ngspice failed at code {code}: {(bad or ['exit code %d' % done.returncode])[0]}; see {log}")
            print(f"{self.label} code {code}: the step fell too small with steps of at most {max_step * 1e12:.0f} ps; "
                  f"run again with {MAX_STEPS[attempt + 1] * 1e12:.0f} ps", flush=True)
        points = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("points = ")]
        if not points:
            raise SystemExit(f"no time-point count in {log}")
        if points[-1] > MAX_POINTS:
            raise SystemExit(f"code {code} took {points[-1]:.0f} time points, more than {MAX_POINTS}")

        try:
            data = spectrum.read_wrdata(record)
            if data.shape[1] != 6:
                raise ValueError(f"{record}: {data.shape[1]} columns, not 6")
            time = data[:, 0]
            tone = spectrum.analyze(*spectrum.window(time, data[:, 1], TONE, PERIODS, start=SETTLE), TONE)
            common = [spectrum.window(time, data[:, column], TONE, PERIODS, start=SETTLE)[1].mean() for column in (3, 5)]
        except ValueError as error:
            raise SystemExit(f"code {code}: {error}")
        self.results[code] = tone, common
        print(f"{self.label} code {code}: {tone.vpp * 1e3:.2f} mVpp, THD {tone.thd_db:.2f} dBc, SFDR {tone.sfdr_db:.2f} dB, "
              f"x and y common mode {common[0] * 1e3:+.1f} and {common[1] * 1e3:+.1f} mV, "
              f"{points[-1]:.0f} time points, {minutes:.1f} CPU minutes", flush=True)
        return tone.vpp


def decibels(vpp):
    return 20 * math.log10(vpp / TARGET_VPP)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    given = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    netlist, drawn = search_netlist(given.read_text(), (ROOT / "netlist/tvt.spice").read_text())
    searched = folder / "search_cells.spice"
    searched.write_text(netlist)

    search = Run(folder, searched, "search")
    try:
        found = trim.search(search)
    except trim.TrimError as error:
        raise SystemExit(f"trim: {error}")
    chosen, _ = search.results[found.code]

    # the search runs on the core's schematic, the chosen code on the configured, possibly extracted, core
    if drawn:
        final = Run(folder, given, "final")
        final(found.code)
    else:
        print(f"{CORE} is its schematic in the configured netlist, so the search record at code {found.code} is final")
        final = search
    tone, (x_cm, y_cm) = final.results[found.code]
    shutil.copyfile(final.record(found.code), folder / FINAL_RECORD)

    print(f"trim_code = {found.code}")
    print(f"measurements = {found.measurements}")
    print(f"untrimmed_error_db = {decibels(search.results[8][0].vpp):.3f}")
    print(f"search_amplitude_error_db = {decibels(chosen.vpp):.3f}")
    print(f"search_thd_db = {chosen.thd_db:.2f}")
    print(f"search_sfdr_db = {chosen.sfdr_db:.2f}")
    print(f"amplitude_error_db = {decibels(tone.vpp):.3f}")
    print(f"thd_db = {tone.thd_db:.2f}")
    print(f"sfdr_db = {tone.sfdr_db:.2f}")
    print(f"skirt_dbc = {tone.skirt_dbc:.2f}")
    print(f"x_cm_mv = {x_cm * 1e3:.2f}")
    print(f"y_cm_mv = {y_cm * 1e3:.2f}")


if __name__ == "__main__":
    main()
