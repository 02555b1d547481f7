"""Block benches that no row locks: gm (Gu, tuning exponent, HD3), ac (f0 and Q for every code, the
trimmed code's Q, integrator gains and tone gain), op (the stack table and the supply current by block)
and crossings (the shortest benches at the crossings that the ranges allow, then the trimmed tone there).
Each writes its record to runs/ with the command and date that made it.

    python3 benches/blocks.py ac|gm|op|crossings
"""

import datetime
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELLS = ["bias", "gm", "tvt", "fold", "cmfb", "buffer"]
TONE = 20e6
# ngspice runs at once, one thread each; LOCSINE_WORKERS sets another count
WORKERS = int(os.environ.get("LOCSINE_WORKERS", "3"))

# bench inputs, from the benches' one reference file: the integrator common mode, and the reference
# pair for k = GmA/GmD = 31/80 at 200 mVpp
REFERENCE = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", (ROOT / "benches/reference.inc").read_text().split(".param", 1)[1]))
VCM = float(REFERENCE["vcmv"])
VREF = float(REFERENCE["vref"])

# the trim search refuses a peak at code 0 or 15; the design keeps every peak inside codes 2 to 13
PEAK_CODES = range(2, 14)

# the crossings that the ranges allow beside the locked corners
CROSSINGS = [
    {"name": "ss_cold_fastpassives", "process": "ss", "vdd": 1.14, "temp": 0, "res": "bcs", "cap": "bcs"},
    {"name": "ff_hot_slowpassives", "process": "ff", "vdd": 1.14, "temp": 105, "res": "wcs", "cap": "wcs"},
    {"name": "ss_hot_fastpassives", "process": "ss", "vdd": 1.14, "temp": 105, "res": "bcs", "cap": "bcs"},
    {"name": "tt_slowpassives", "process": "tt", "vdd": 1.2, "temp": 27, "res": "wcs", "cap": "wcs"},
    {"name": "tt_fastpassives", "process": "tt", "vdd": 1.2, "temp": 27, "res": "bcs", "cap": "bcs"},
    {"name": "sf_hot", "process": "sf", "vdd": 1.14, "temp": 105},
    {"name": "fs_hot", "process": "fs", "vdd": 1.14, "temp": 105},
    {"name": "ff_hot_highsupply", "process": "ff", "vdd": 1.26, "temp": 105, "res": "bcs", "cap": "bcs"},
    {"name": "tt_hot_highsupply", "process": "tt", "vdd": 1.26, "temp": 105},
    {"name": "ss_hot_highsupply", "process": "ss", "vdd": 1.26, "temp": 105, "res": "wcs", "cap": "wcs"},
]

# devices meant to run in triode, switch fully or hold no current: switches, logic, and the phase-lead
# gate capacitors with their charging diodes
NOT_SATURATED = re.compile(r"\.(xs\w+|xi[bt]\w+|xmm[pn]|xml[pn])$")


def corners(crossings=False):
    limits = tomllib.loads((ROOT / "signoff/locsine.limits.toml").read_text())
    return CROSSINGS if crossings else limits["corner"]


def header(corner):
    models = KIT / "libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
             f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']} vddd={corner['vdd']}"]
    lines += [f".include {ROOT}/netlist/{name}.spice" for name in CELLS]
    return "\n".join(lines) + "\n"


def simulate(name, deck, base=None):
    """Run a deck in a folder of its own under base; without base, under build/blocks with a
    start-up file of its own."""
    folder = (base or ROOT / "build/blocks") / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    environment = os.environ
    if base is None:
        (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(
            f"osdi {path}\n" for path in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))))
        environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    bad = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I) or "too small" in line]
    if done.returncode or bad:
        sys.exit(f"ngspice failed in {folder}: {(bad or ['exit %d' % done.returncode])[0]}")
    return folder, text


def values(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\S+)\s*=\s*([-+0-9.e]+)\s*$", text)}


def complex_values(text):
    return {name: complex(float(real), float(imag))
            for name, real, imag in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.e]+),\s*([-+0-9.e]+)\s*$", text)}


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"{where}: no {', '.join(missing)} in the ngspice output")
    return [found[name] for name in names]


def pool_map(function, jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(function, jobs))


# trim pins, supply and ptat reference shared by the block decks
SUPPLIES = """.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
vdda vdda 0 {vdd}
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}
vtrim3 trim3 0 {b3*vdd}
biref vdda iref i=10u tc1=3.3317e-3
riref vdda iref 10meg
"""


# ac: the biquad with the sequencer outputs held at level 4, one run a code

AC_DECK = """* locsine ac, {name}, code {code}
{header}
.include {root}/build/locsine_loops.inc
.param code={code} held=4
{supplies}vddd vddd 0 {{vddd}}
vvcm vcmd 0 {vcm}
rvcm vcmd vcm 1k
vrefp refpd 0 {refp} ac {acref}
vrefn refnd 0 {refn} ac {acrefn}
rrefp refpd vrefp 200
rrefn refnd vrefn 200
xdut vdda 0 vddd trim0 trim1 trim2 trim3 iref vcm vrefp vrefn outp outn cmx cmx cmy cmy xp xn yp yn locsine_loops
{hold}cload outp outn 1p
cloadp outp 0 50f
cloadn outn 0 50f
.nodeset v(xp)={vcm} v(xn)={vcm} v(yp)={vcm} v(yn)={vcm} v(xdut.fxp)=0.64 v(xdut.fxn)=0.64
+ v(xdut.fyp)=0.64 v(xdut.fyn)=0.64 v(xdut.xfx.qp)=0.17 v(xdut.xfx.qn)=0.17 v(xdut.xfy.qp)=0.17 v(xdut.xfy.qn)=0.17
+ v(cmx)=0.25 v(cmy)=0.25 v(outp)=0.88 v(outn)=0.88
.control
{control}.endc
.end
"""

SWEEP = """op
print v(xp) v(xn) v(yp) v(yn) v(vcm)
ac dec 200 1meg 200meg
wrdata ac.txt v(yp)-v(yn)
ac lin 1 {tone} {tone}
let out = v(outp)-v(outn)
let node = v(yp)-v(yn)
print out node
"""

# node admittances: the integrator nodes held at their operating point, one pair driven differentially
HOLD = """vhxp xp 0 dc {xp} ac {ax}
vhxn xn 0 dc {xn} ac {axn}
vhyp yp 0 dc {yp} ac {ay}
vhyn yn 0 dc {yn} ac {ayn}
"""

ADMITTANCE = """ac lin 1 1k 1k
let injx = (i(vhxp)-i(vhxn))/2
let injy = (i(vhyp)-i(vhyn))/2
print injx injy
"""


def ac_deck(corner, code, hold="", control=SWEEP, reference=True, head=None):
    return AC_DECK.format(name=corner["name"], code=code, header=head or header(corner), root=ROOT, vcm=VCM,
                          supplies=SUPPLIES, refp=VCM + VREF / 2, refn=VCM - VREF / 2,
                          acref=0.5 if reference else 0, acrefn=-0.5 if reference else 0,
                          hold=hold, control=control.format(tone=TONE))


def ac_point(job):
    corner, code = job
    folder, text = simulate(f"ac_{corner['name']}_{code}", ac_deck(corner, code))
    found = values(text)
    nodes = dict(zip(("xp", "xn", "yp", "yn"), need(found, ["v(xp)", "v(xn)", "v(yp)", "v(yn)"], folder)))
    # the bias returns its fold-node divider current into vcm, which the bench feeds through 1 kohm
    (pin,) = need(found, ["v(vcm)"], folder)
    out, node = need(complex_values(text), ["out", "node"], folder)
    data = np.loadtxt(folder / "ac.txt")
    frequency, magnitude = data[:, 0], np.hypot(data[:, 1], data[:, 2])
    peak = int(np.argmax(magnitude))
    if not 0 < peak < magnitude.size - 1:
        sys.exit(f"{folder}: the response peaks at the edge of the sweep")
    # parabola through the three points around the peak, on a log frequency axis
    low, mid, high = np.log(magnitude[peak - 1:peak + 2])
    shift = 0.5 * (low - high) / (low - 2 * mid + high)
    step = math.log(frequency[peak + 1] / frequency[peak])
    f0 = frequency[peak] * math.exp(shift * step)
    top = math.exp(mid - 0.25 * (low - high) * shift)
    return {"code": code, "f0": f0, "q": top / magnitude[0], "out": abs(out), "node": abs(node),
            "nodes": nodes, "cm_x": (nodes["xp"] + nodes["xn"]) / 2 - pin, "cm_y": (nodes["yp"] + nodes["yn"]) / 2 - pin}


def admittances(corner, point):
    """Injected current per differential volt, at 1 kHz, with the other node pair held."""
    found = {}
    for driven in "xy":
        hold = HOLD.format(**point["nodes"], ax=0.5 * (driven == "x"), axn=-0.5 * (driven == "x"),
                           ay=0.5 * (driven == "y"), ayn=-0.5 * (driven == "y"))
        folder, text = simulate(f"adm_{corner['name']}_{driven}", ac_deck(corner, point["code"], hold, ADMITTANCE, False))
        injx, injy = need(complex_values(text), ["injx", "injy"], folder)
        found[driven] = (injx.real, injy.real)
    (yxx, yyx), (yxy, yyy) = found["x"], found["y"]
    gmc, gmd = yyx, -yxy
    # damping gmb is 2 of the 10 units of gmc; the rest of the x-node conductance is loss
    loss_x, loss_y = -yxx - gmc / 5, -yyy
    return {"gmc": gmc, "gmd": gmd, "gain_x": gmd / loss_x, "gain_y": gmc / loss_y}


def ac_sweep(corner):
    rows = pool_map(ac_point, [(corner, code) for code in range(16)])
    trimmed = max(rows, key=lambda row: row["out"])
    return rows, trimmed, admittances(corner, trimmed)


def ac_lines(sweeps):
    lines = ["f0 (MHz) and Q of the biquad at node y for every code, schematic, sequencer outputs held at",
             f"level 4, reference pair {VREF * 1e3:.1f} mV, vcm {VCM:.2f} V. Q is the peak over the response at 1 MHz.", "",
             "| code | " + " | ".join(f"{name} f0 | {name} Q" for name in sweeps) + " |",
             "|---|" + "---|---|" * len(sweeps)]
    for code in range(16):
        lines.append(f"| {code} | " + " | ".join(f"{rows[code]['f0'] / 1e6:.2f} | {rows[code]['q']:.3f}"
                                                  for rows, _, _ in sweeps.values()) + " |")
    lines += ["", "Tone gain at 20 MHz, the differential output over the reference pair's differential voltage, for",
              "every code.", "",
              "| code | " + " | ".join(sweeps) + " |", "|---|" + "---|" * len(sweeps)]
    for code in range(16):
        lines.append(f"| {code} | " + " | ".join(f"{rows[code]['out']:.4f}" for rows, _, _ in sweeps.values()) + " |")
    lines += ["", "The trimmed code is the amplitude peak at 20 MHz at the buffer output, as the trim search",
              "finds it. Tone gain is the 20 MHz output over the reference pair's differential voltage; the",
              "buffer gain is the output over node y. Integrator gain is Gm over the node's loss conductance",
              "at 1 kHz (gmc over y's, gmd over x's less the damping units). Common mode is each node pair's",
              "operating point against vcm.", "",
              "| corner | trimmed code | inside 2 to 13 | f0 (MHz) | Q | Q error (%) | tone gain | buffer gain "
              "| gain x | gain y | x cm (mV) | y cm (mV) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, (rows, trimmed, found) in sweeps.items():
        lines.append(f"| {name} | {trimmed['code']} | {'yes' if trimmed['code'] in PEAK_CODES else 'NO'} "
                     f"| {trimmed['f0'] / 1e6:.2f} | {trimmed['q']:.3f} | {100 * (trimmed['q'] / 5 - 1):+.1f} "
                     f"| {trimmed['out']:.3f} | {trimmed['out'] / trimmed['node']:.3f} "
                     f"| {found['gain_x']:.0f} | {found['gain_y']:.0f} "
                     f"| {1e3 * trimmed['cm_x']:+.1f} | {1e3 * trimmed['cm_y']:+.1f} |")
    return lines


# gm: one unit with its bias, outputs held at the fold-node voltage, dc sweep of the input

GM_DECK = """* locsine gm unit, {name}, code {code}
{header}
.param code={code}
{supplies}vvcm vcm 0 {vcm}
xbias iref trim0 trim1 trim2 trim3 vcm vbp vbr vbps vbcg vbnc vbnb vbpt vbpb vdda 0 locsine_bias
vin inp 0 {vcm}
ein inn 0 vol='{twice}-v(inp)'
xgm inp inn outp outn vbp vdda 0 locsine_gm
vop outp 0 0.63
von outn 0 0.63
.control
dc vin {low} {high} 0.002
wrdata gm.txt i(vop)-i(von)
op
let tail = -@n.xgm.xmp.nsg13_lv_pmos[ids]
print tail
.endc
.end
"""


def gm_point(job):
    corner, code = job
    deck = GM_DECK.format(name=corner["name"], code=code, header=header(corner), vcm=VCM, twice=2 * VCM,
                          supplies=SUPPLIES, low=VCM - 0.1, high=VCM + 0.1)
    folder, text = simulate(f"gm_{corner['name']}_{code}", deck)
    data = np.loadtxt(folder / "gm.txt")
    differential = 2 * (data[:, 0] - VCM)
    current = -data[:, 1]
    slope = np.gradient(current, differential)
    unit = float(np.interp(0.0, differential, slope)) / 2
    phase = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    wave = np.interp(0.112 * np.sin(phase), differential, current)
    spectrum = np.abs(np.fft.rfft(wave))
    (tail,) = need(values(text), ["tail"], folder)
    return abs(unit), abs(tail), 20 * math.log10(spectrum[3] / spectrum[1])


def gm_lines(places, sweeps):
    jobs = [(corner, code) for corner in places
            for code in sorted({max(sweeps[corner["name"]][1]["code"] + step, 0) for step in (-1, 0, 1)} & set(range(16)))]
    points = dict(zip([(corner["name"], code) for corner, code in jobs], pool_map(gm_point, jobs)))
    lines = ["One unit transconductor (8 cells) with the bias block, outputs held at 0.63 V, schematic. Gu is",
             "the current into one output per volt of differential input; the side current is one pair device's at",
             "balance; alpha = d ln Gu / d ln I between neighbouring codes; HD3 at 112 mV peak differential input.", "",
             "| corner | trimmed code | side current (uA) | Gu (uS) | alpha | HD3 (dB) |", "|---|---|---|---|---|---|"]
    for corner in places:
        code = sweeps[corner["name"]][1]["code"]
        unit, tail, hd3 = points[(corner["name"], code)]
        after, tail_after, _ = points[(corner["name"], min(code + 1, 15))]
        before, tail_before, _ = points[(corner["name"], max(code - 1, 0))]
        alpha = math.log(after / before) / math.log(tail_after / tail_before)
        lines.append(f"| {corner['name']} | {code} | {tail * 1e6:.2f} | {unit * 1e6:.2f} | {alpha:.3f} | {hd3:.1f} |")
    return lines


# op: every device's margin beyond vdss over the settled periods of a whole-circuit transient

OP_DECK = """* locsine stack table, {name}, code {code}
{header}
.include {root}/netlist/locsine.spice
.include {stdcells}
.param code={code} vstart={{vdd}} tramp=1n trst=2n clockon=1 resetdc=0 vcmv={vcm} vref={vref}
.include {root}/benches/stimulus.inc
{start}
.option method=gear reltol=1e-3
.save {saves}
.tran 0.5n {stop}
.control
run
linearize {saves}
wrdata margins.txt {saves}
.endc
.end
"""
OP_START, OP_STOP, OP_LATE = 500e-9, 700e-9, 1e-6


def devices():
    bodies = {}
    for path in [ROOT / "netlist/locsine.spice"] + [ROOT / f"netlist/{name}.spice" for name in CELLS]:
        for match in re.finditer(r"(?ms)^\.subckt (\S+)(.*?)^\.ends", path.read_text()):
            bodies[match.group(1)] = match.group(2)
    found = []

    def walk(name, path):
        for line in bodies[name].replace("\n+", " ").splitlines():
            words = [word for word in line.split() if "=" not in word]
            if not words or not words[0].startswith("x"):
                continue
            if words[-1].startswith("sg13_lv_"):
                found.append((f"{path}.{words[0]}", words[-1]))
            elif words[-1] in bodies:
                walk(words[-1], f"{path}.{words[0]}")

    walk("locsine", "xdut")
    return found


def analog_start(corner, code):
    """Every analog node of the macro from the operating point with the sequencer outputs held, as
    a nodeset: the whole circuit's own operating point fails to converge at some corners and codes
    without one."""
    folder, text = simulate(f"opstart_{corner['name']}", ac_deck(corner, code, control="op\nprint all\n"))
    rename = {"cmx": "xdut.vcmx", "cmy": "xdut.vcmy", "outp": "outp", "outn": "outn"}
    nodes = []
    for name, value in re.findall(r"(?m)^(\S+)\s*=\s*([-+0-9.e]+)\s*$", text):
        if name.startswith("xdut.") and not re.search(r"#|\.(pos|neg|zero)\d$", name):
            nodes.append((name, float(value)))
        elif re.fullmatch(r"[xy][pn]", name):
            nodes.append((f"xdut.{name}", float(value)))
        elif name in rename:
            nodes.append((rename[name], float(value)))
    if len(nodes) < 50:
        sys.exit(f"{folder}: only {len(nodes)} analog nodes in the operating point")
    settings = [f"v({name})={value:.4f}" for name, value in nodes]
    return ".nodeset " + "\n+ ".join(" ".join(settings[start:start + 6]) for start in range(0, len(settings), 6))


def op_table(job):
    corner, code = job
    mos = devices()
    saves = " ".join(f"@n.{path}.n{model}[{item}]" for path, model in mos for item in ("vds", "vdss"))
    start = analog_start(corner, code)
    deck = OP_DECK.format(name=corner["name"], code=code, header=header(corner), root=ROOT, vcm=VCM, vref=VREF,
                          stdcells=KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", saves=saves,
                          stop=f"{OP_STOP:g}", start=start)
    try:
        folder, _ = simulate(f"op_{corner['name']}", deck)
    except SystemExit as failure:
        # the nodeset does not always carry the operating point through; start the transient from
        # the held operating point instead, and give the phase-lead gate nodes a microsecond to settle
        print(f"{failure}; starting from the held operating point", file=sys.stderr)
        deck = deck.replace(start, start.replace(".nodeset", ".ic", 1)).replace(
            f".tran 0.5n {OP_STOP:g}", f".tran 0.5n {OP_STOP + OP_LATE:g} uic")
        folder, _ = simulate(f"op_{corner['name']}", deck)
    data = np.loadtxt(folder / "margins.txt")
    stop = data[-1, 0] if data.ndim == 2 else 0
    if data.ndim != 2 or data.shape[1] != 4 * len(mos) or stop < OP_STOP * 0.999:
        sys.exit(f"{folder}: margins.txt does not hold every device over the whole run")
    settled = data[:, 0] >= stop - (OP_STOP - OP_START)
    rows = []
    for index, (path, _) in enumerate(mos):
        vds = np.abs(data[settled, 4 * index + 1])
        vdss = np.abs(data[settled, 4 * index + 3])
        rows.append((float(np.min(vds - vdss)), path))
    start_ns = (stop - (OP_STOP - OP_START)) * 1e9
    return sorted(rows), f"{start_ns:.0f} to {stop * 1e9:.0f} ns"


# supply current of each block at its own zero-volt sense source, from the held operating point
BLOCK_SUPPLIES = [("bias", "bias", r"xbias"), ("tvt", "input transconductor", r"xtvt"),
                  ("units", "units", r"xg[bcd]\d+"), ("fold", "fold stages", r"xf[xy]"),
                  ("cmfb", "common-mode loops", r"xc[xy]"), ("buffer", "buffer", r"xbuf")]


def split_supplies(text):
    """locsine_loops with each block's vdda pin on a sense source of its own."""
    lines = []
    for line in text.splitlines():
        for key, _, pattern in BLOCK_SUPPLIES:
            if re.match(rf"{pattern} ", line) and " vdda " in line:
                line = line.replace(" vdda ", f" vdda_{key} ")
                break
        lines.append(line)
        if line.startswith(".subckt locsine_loops"):
            lines += [f"vsense_{key} vdda vdda_{key} 0" for key, _, _ in BLOCK_SUPPLIES]
    return "\n".join(lines) + "\n"


def block_currents(corner, code):
    """Current from vdda into each block, and the total with the bench's reference current."""
    split = ROOT / "build/blocks/locsine_loops_split.inc"
    split.parent.mkdir(parents=True, exist_ok=True)
    split.write_text(split_supplies((ROOT / "build/locsine_loops.inc").read_text()))
    names = [f"i(v.xdut.vsense_{key})" for key, _, _ in BLOCK_SUPPLIES]
    control = "op\nprint i(vdda) @biref[i] " + " ".join(names) + "\n"
    deck = ac_deck(corner, code, control=control).replace(f"{ROOT}/build/locsine_loops.inc", str(split))
    folder, text = simulate(f"currents_{corner['name']}", deck)
    found = need(values(text), ["i(vdda)", "@biref[i]"] + names, folder)
    total, reference, currents = -found[0], found[1], found[2:]
    # what is left is the 10 Mohm beside the reference source
    if abs(sum(currents) + reference - total) > 0.5e-6:
        sys.exit(f"{folder}: the blocks' currents and the reference sum to {sum(currents) + reference:.4g} A "
                 f"against {total:.4g} A on vdda")
    return total, reference, dict(zip([name for _, name, _ in BLOCK_SUPPLIES], currents))


def return_drop(corner):
    """Largest drop over a return's degeneration at code 15, sequencer held at level 4."""
    names = [f"v(xdut.{node})" for node in ("rxp", "rxn", "ryp", "ryn")]
    deck = ac_deck(corner, 15, control="op\nprint " + " ".join(names) + "\n")
    folder, text = simulate(f"returns_{corner['name']}", deck)
    return max(need(values(text), names, folder))


def vcm_current(corner):
    """Current that the macro returns into vcm at code 8, sequencer held at level 4."""
    folder, text = simulate(f"vcm_{corner['name']}", ac_deck(corner, 8, control="op\nprint i(vvcm)\n"))
    return need(values(text), ["i(vvcm)"], folder)[0]


def return_lines():
    places = corners() + CROSSINGS
    drops = pool_map(return_drop, places)
    lines = ["## Return degeneration at code 15", "",
             "The largest drop over the four returns' rppd at the operating point at code 15, sequencer held at",
             "level 4. The aim is at most 0.2 V with slow passives.", "", "| corner | drop (V) |", "|---|---|"]
    lines += [f"| {corner['name']} | {drop:.3f} |" for corner, drop in zip(places, drops)]
    currents = pool_map(vcm_current, places)
    lines += ["", "## Current into vcm", "",
              "The current that the fold-node divider returns into the vcm pin at the operating point at code 8,",
              "sequencer held at level 4, from the bench's source through 1 kohm.", "", "| corner | current (uA) |", "|---|---|"]
    return lines + [f"| {corner['name']} | {current * 1e6:.2f} |" for corner, current in zip(places, currents)]


def op_lines(jobs, tables):
    lines = ["Least margin vds - vdss of each device over 200 ns of a whole-circuit transient at the corner's",
             f"trimmed code (schematic, sequencer running, reference pair {VREF * 1e3:.1f} mV), so the signal peaks are",
             "included. The aim is 50 mV. Switches, logic and the phase-lead gate capacitors with their charging",
             "diodes are left out.", ""]
    for (corner, code), (rows, window) in zip(jobs, tables):
        held = [(margin, path) for margin, path in rows if not NOT_SATURATED.search(path)]
        short = [row for row in held if row[0] < 0.05]
        lines += [f"## {corner['name']} (code {code}, {window})", "",
                  f"{len(short)} of {len(held)} devices below 50 mV.", "", "| device | margin (mV) |", "|---|---|"]
        lines += [f"| {path} | {margin * 1e3:.1f} |" for margin, path in held[:max(len(short), 5)]] + [""]
    return lines


# tone: the tone bench's trim search and chosen code at a crossing, on the configuration's cells with
# the drawn core extracted, which a short signoff run of the noise bench at tt writes

TONE_FIGURES = ["trim_code", "measurements", "untrimmed_error_db", "amplitude_error_db", "thd_db", "sfdr_db",
                "x_cm_mv", "y_cm_mv"]


def configured_cells():
    folder = ROOT / "build/blocks/cells"
    done = subprocess.run(["signoff", "sim", "signoff/locsine.toml", "noise", "--corner", "tt", "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    cells = folder / "spec/noise/tt/cells.spice"
    if not cells.is_file():
        sys.exit(f"signoff sim of the noise bench wrote no cells.spice (exit {done.returncode}): {done.stdout[-400:]}")
    if "extracted" not in cells.read_text()[:400]:
        sys.exit(f"{cells} does not hold the extracted core")
    return cells


def tone_point(job):
    corner, cells = job
    folder = ROOT / f"build/blocks/tone_{corner['name']}"
    if folder.exists():
        for stale in folder.iterdir():
            stale.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    models = KIT / "libs.tech/ngspice/models"
    (folder / "header.spice").write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}", f".param vddd={corner['vdd']}"]) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi {path}\n" for path in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))))
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                                "SIGNOFF_NETLIST": str(cells), "SIGNOFF_CORNER": corner["name"],
                                "SPICE_USERINIT_DIR": str(folder), "PDK_ROOT": str(KIT.parent)}
    done = subprocess.run([sys.executable, "benches/tone.py"], cwd=ROOT, capture_output=True, text=True, env=environment)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        return {"failure": (done.stderr.strip().splitlines() or [f"exit {done.returncode}"])[-1]}
    return dict(zip(TONE_FIGURES, need(values(done.stdout), TONE_FIGURES, folder)))


def tone_lines(places, results):
    lines = ["The tone bench at each crossing: the trim search on the schematic from code 8, then the chosen",
             "code on the cells with the drawn core extracted; amplitudes against 200 mVpp, the untrimmed one at",
             "code 8 of the search.", "",
             "| corner | trimmed code | measurements | before trim (dB) | after trim (dB) | THD (dBc) | SFDR (dB) "
             "| x cm (mV) | y cm (mV) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in places:
        found = results[corner["name"]]
        if "failure" in found:
            lines.append(f"| {corner['name']} | failed: {found['failure']} |" + " |" * 7)
            continue
        lines.append(f"| {corner['name']} | {found['trim_code']:.0f} | {found['measurements']:.0f} "
                     f"| {found['untrimmed_error_db']:+.3f} | {found['amplitude_error_db']:+.3f} | {found['thd_db']:.2f} "
                     f"| {found['sfdr_db']:.2f} | {found['x_cm_mv']:+.1f} | {found['y_cm_mv']:+.1f} |")
    return lines


def record(name, lines):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = [f"# {name}", "", f"Made by `python3 benches/blocks.py {name}` (make {name}) on {stamp}.", ""] + lines
    (ROOT / "runs").mkdir(exist_ok=True)
    (ROOT / f"runs/{name}.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))


def main():
    what = sys.argv[1] if len(sys.argv) == 2 else ""
    if what not in ("ac", "gm", "op", "crossings"):
        sys.exit(__doc__)
    subprocess.run(["make", "-s", "build/locsine_loops.inc", "build/locsine_seq.spice"], cwd=ROOT, check=True)
    places = corners(crossings=what == "crossings")
    sweeps = {corner["name"]: ac_sweep(corner) for corner in places}

    if what == "ac":
        record("ac", ac_lines(sweeps))

    if what == "gm":
        record("gm", gm_lines(places, sweeps))

    if what in ("op", "crossings"):
        jobs = [(corner, sweeps[corner["name"]][1]["code"]) for corner in places]
        tables = pool_map(op_table, jobs)

    if what == "op":
        typical = next(corner for corner, _ in jobs if corner["name"] == "tt")
        code = sweeps["tt"][1]["code"]
        total, reference, currents = block_currents(typical, code)
        lines = op_lines(jobs, tables) + [
            f"## Supply current by block, tt (code {code})", "",
            f"From vdda at the operating point with the sequencer outputs held at level 4: {total * 1e6:.1f} uA in all",
            f"({total * typical['vdd'] * 1e3:.3f} mW), of which {reference * 1e6:.1f} uA is the bench's reference current",
            "into iref. The sequencer's own supply, vddd, is not counted.", "",
            "| block | current (uA) | share (%) |", "|---|---:|---:|"]
        lines += [f"| {name} | {value * 1e6:.1f} | {100 * value / total:.1f} |" for name, value in currents.items()]
        record("op", lines + [""] + return_lines())

    if what == "crossings":
        lines = ["The block benches at the crossings that the ranges allow: slow transistors cold with fast",
                 "passives, fast transistors hot at 1.14 V with slow passives, slow transistors hot with fast",
                 "passives, typical transistors with slow and with fast passives, the kit's sf and fs at 1.14 V",
                 "and 105 C, and typical, slow and fast transistors at 105 C and 1.26 V with their corners'",
                 "passives. ac, gm and op on the schematic, the tone as its section says.", "", "## ac"] + ac_lines(sweeps)[-(len(places) + 3):]
        lines += ["", "## gm", ""] + gm_lines(places, sweeps)[-(len(places) + 2):]
        lines += ["", "## op", ""] + op_lines(jobs, tables)[5:]
        cells = configured_cells()
        tones = dict(zip([corner["name"] for corner in places], pool_map(tone_point, [(corner, cells) for corner in places])))
        lines += ["## tone", ""] + tone_lines(places, tones)
        record("crossings", lines)
        failed = [name for name, found in tones.items() if "failure" in found]
        if failed:
            sys.exit(f"the tone bench failed at {', '.join(failed)}; the record says so")


if __name__ == "__main__":
    main()
