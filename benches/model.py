import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import blocks, tone  # noqa: E402
from locsine import model, spectrum  # noqa: E402

JOBS = 2
# unit and buffer transfers are fitted over +-150 mV of differential input
SPAN = 0.15
PARAMETERS = "model_parameters.json"

BUFFER_DECK = """* locsine buffer transfer, {corner}
{header}
.param code=8
{supplies}vvcm vcm 0 {vcm}
xbias iref trim0 trim1 trim2 trim3 vcm vbp vbr vbps vbcg vbnc vbnb vbpt vbpb vdda 0 locsine_bias
vin inp 0 dc {vcm} ac 0.5
ein inn 0 vol='{twice}-v(inp)'
xbuf inp inn outp outn vbpb vdda 0 locsine_buffer
cload outp outn 1p
cloadp outp 0 50f
cloadn outn 0 50f
.control
dc vin {low} {high} 0.001
wrdata buffer.txt v(outp)-v(outn)
ac lin 1 {tone} {tone}
let tone_gain = abs(v(outp)-v(outn))
print tone_gain
.endc
.end
"""

# the fold benches drive the units over +-110 mV, about the net current's peak at a 200 mVpp tone;
# the reference unit's drains sit at the fold nodes' level
FOLD_SPAN = 0.11
FOLD_LEVEL = 0.62

FOLD_DECK = """* locsine fold stages, {corner}, code {code}
{header}
.include {root}/benches/reference.inc
.param code={code}
{supplies}vvcm vcm 0 {{vcmv}}
vrefp vrefp 0 {{vcmv+vref/2}}
vrefn vrefn 0 {{vcmv-vref/2}}
xbias iref trim0 trim1 trim2 trim3 vcm vbp vbr vbps vbcg vbnc vbnb vbpt vbpb vdda 0 locsine_bias

* time-variant transconductor at level 0
vzero zero 0 {{vdd}}
voff off 0 0
xtvt vrefp vrefn vcm off off off off off off off off zero zero zero zero fxp fxn vbp vdda 0 locsine_tvt

* gmd drives node x and gmc node y, gmb idle as x is held
vin inp 0 dc {{vcmv}} ac 0.5
ein inn 0 vol='2*vcmv-v(inp)'
xgb0 vcm vcm fxp fxn vbp vdda 0 locsine_gm
xgb1 vcm vcm fxp fxn vbp vdda 0 locsine_gm
{units}
* reference unit, drains held at the fold level
xgr inp inn rp rn vbp vdda 0 locsine_gm
vrp rp 0 {level}
vrn rn 0 {level}

* returns, fold stages, common-mode loops
xmrxp fxp vbr rxp 0 sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmrxn fxn vbr rxn 0 sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xrrxp rxp 0 0 rppd w=1e-6 l=5.58e-6
xrrxn rxn 0 0 rppd w=1e-6 l=5.58e-6
xmryp fyp vbr ryp 0 sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmryn fyn vbr ryn 0 sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xrryp ryp 0 0 rppd w=1e-6 l=8.92e-6
xrryn ryn 0 0 rppd w=1e-6 l=8.92e-6
xfx fxp fxn xp xn vcm vcm vcmx vbps vbcg vbnc vbnb vdda 0 locsine_fold
xfy fyp fyn yp yn vcm vcm vcmy vbps vbcg vbnc vbnb vdda 0 locsine_fold
xcx xp xn vcm vcmx vbpt vbnb vdda 0 locsine_cmfb
xcy yp yn vcm vcmy vbpt vbnb vdda 0 locsine_cmfb
cw_fxp fxp 0 20f
cw_fxn fxn 0 20f
cw_fyp fyp 0 15f
cw_fyn fyn 0 15f

* integrator nodes held at vcm; the sources take the common gates' current
vxp xp vcm 0
vxn xn vcm 0
vyp yp vcm 0
vyn yn vcm 0
.control
dc vin {low} {high} 0.001
wrdata fold.txt i(vxp)-i(vxn) i(vyp)-i(vyn) i(vrp)-i(vrn) v(fxp)-v(fxn) v(fyp)-v(fyn)
ac lin 1 {tone} {tone}
let out_x = i(vxp)-i(vxn)
let out_y = i(vyp)-i(vyn)
let out_unit = i(vrp)-i(vrn)
print out_x out_y out_unit
.endc
.end
"""

# the clocked transconductor: the steps bench with the sequencer in place of the held states
HELD_SOURCES = ("vpos", "vneg", "vzero", "rpos", "rneg", "rzero")
CLOCKED = """.include {sequencer}
.include {stdcells}
.param tclk=3.125n tedge=50p
vclk clkd 0 pulse(0 {{vddd}} {{tclk/2}} {{tedge}} {{tedge}} {{tclk/2-tedge}} {{tclk}})
rclk clkd clk 100
vrst rstd 0 pwl(0 0 2n 0 {{2n+tedge}} {{vddd}})
rrst rstd rst_n 100
xseq vddd 0 clk rst_n pos0 pos1 pos2 pos3 neg0 neg1 neg2 neg3 zero0 zero1 zero2 zero3 locsine_seq
.option method=gear reltol=1e-4
.save i(vxp) i(vxn) v(vddd) v(pos0) v(pos1) v(pos2) v(pos3) v(neg0) v(neg1) v(neg2) v(neg3)
.tran 10p {stop} 0 20p
.control
run
let level = (v(pos0)+v(pos1)+v(pos2)+v(pos3)-v(neg0)-v(neg1)-v(neg2)-v(neg3))/v(vddd)
wrdata clocked.txt i(vxp)-i(vxn) level
.endc
.end
"""
CLOCK = 3.125e-9
EDGE = 50e-12
# two periods after the first whole one, the sequence starting 2 ns after reset
CLOCKED_FROM = 50e-9
CLOCKED_STOP = 210e-9

NOISE = """op
noise v(outp,outn) vrefp dec 20 10k 200meg 1
print onoise_total
"""


def steps_deck(head, code):
    """The steps bench's own deck at a code, with this run's models and cells."""
    title, body = (ROOT / "benches/steps.sp").read_text().split("\n", 1)
    body = body.replace(".include reference.inc", f".include {ROOT}/benches/reference.inc")
    if body.count(".param code=8\n") != 1 or body.count(".endc") != 1:
        raise SystemExit("benches/steps.sp: expected one .param code=8 and one .endc")
    return title, body.replace(".param code=8\n", f".param code={code}\n")


def held_deck(head, code):
    title, body = steps_deck(head, code)
    return f"{title}\n{head}{body}"


def held_states(folder, head, code):
    where, text = blocks.simulate(f"held_{code}", held_deck(head, code), folder)
    found = blocks.values(text)
    currents = blocks.need(found, [f"held_{index}" for index in range(len(model.STATES))], where)
    return dict(zip(model.STATES, currents))


def clocked_deck(head, code):
    title, body = steps_deck(head, code)
    lines = body[:body.index(".control")].splitlines()
    kept = [line for line in lines if not (line.split() and line.split()[0].rstrip("0123") in HELD_SOURCES)]
    if len(lines) - len(kept) != 24:
        raise SystemExit(f"benches/steps.sp: expected 24 held-state sources, found {len(lines) - len(kept)}")
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return f"{title}\n{head}" + "\n".join(kept) + "\n" + CLOCKED.format(
        sequencer=ROOT / "build/locsine_seq.spice", stdcells=stdcells, stop=CLOCKED_STOP)


def step_currents(time, current, level, where):
    """Mean current over each clock step of two periods, starting at the zero step before the positive
    half; level is the sequencer's signed thermometer count."""
    starts = CLOCK / 2 + EDGE / 2 + CLOCK * np.arange(math.ceil(CLOCKED_FROM / CLOCK), int(CLOCKED_STOP / CLOCK) - 1)
    levels = np.rint(np.interp(starts + CLOCK / 2, time, level)).astype(int)
    first = next((index for index in range(len(levels) - 1) if levels[index] == 0 and levels[index + 1] == 1), None)
    if first is None or first + 2 * model.STEPS > len(levels):
        raise SystemExit(f"{where}: fewer than two whole periods of the sequence")
    if tuple(levels[first:first + 2 * model.STEPS]) != 2 * model.SEQUENCE:
        raise SystemExit(f"{where}: the sequencer's steps {levels[first:first + 2 * model.STEPS].tolist()} "
                         "are not two periods of the sequence")
    means = []
    for start in starts[first:first + 2 * model.STEPS]:
        inside = (time > start) & (time < start + CLOCK)
        points = np.concatenate(([start], time[inside], [start + CLOCK]))
        means.append(np.trapezoid(np.interp(points, time, current), points) / CLOCK)
    return np.array(means).reshape(2, model.STEPS).mean(axis=0)


def clocked_steps(folder, head, code):
    where, _ = blocks.simulate(f"clocked_{code}", clocked_deck(head, code), folder)
    data = spectrum.read_wrdata(where / "clocked.txt")
    if data.shape[1] != 4:
        raise SystemExit(f"{where}/clocked.txt: {data.shape[1]} columns, not 4")
    return step_currents(data[:, 0], data[:, 1], data[:, 3], where)


def fold_stages(folder, head, code):
    """Fold node of each integrator from its stage's dc transfer and its response at the tone."""
    gmd = "".join(f"xgd{index} inp inn fxp fxn vbp vdda 0 locsine_gm\n" for index in range(10))
    gmc = "".join(f"xgc{index} inp inn fyp fyn vbp vdda 0 locsine_gm\n" for index in range(10))
    deck = FOLD_DECK.format(corner=os.environ["SIGNOFF_CORNER"], code=code, header=head, root=ROOT,
                            supplies=blocks.SUPPLIES, units=gmd + gmc, level=FOLD_LEVEL, low=blocks.VCM - FOLD_SPAN / 2,
                            high=blocks.VCM + FOLD_SPAN / 2, tone=model.TONE)
    where, text = blocks.simulate(f"fold_{code}", deck, folder)
    data = np.loadtxt(where / "fold.txt", ndmin=2)
    if data.shape[1] != 10:
        raise SystemExit(f"{where}/fold.txt: {data.shape[1]} columns, not 10")
    out_x, out_y, out_unit = blocks.need(blocks.complex_values(text), ["out_x", "out_y", "out_unit"], where)
    drive = 2 * (data[:, 0] - blocks.VCM)
    driven = 10 * data[:, 5]
    transconductance = np.polynomial.polynomial.polyfit(drive, driven, 1)[1]
    folds = {}
    for node, current, voltage, response in (("x", data[:, 1], data[:, 7], out_x), ("y", data[:, 3], data[:, 9], out_y)):
        _, c1, _, c3 = np.polynomial.polynomial.polyfit(voltage, current, 3)
        loss = np.polynomial.polynomial.polyfit(voltage, driven - current, 1)[1]
        inverse = 10 * out_unit / response
        if not (c1 > 0 and transconductance > 0 and inverse.imag > 0):
            raise SystemExit(f"{where}: fold {node} has no positive common-gate slope, drive or lag")
        folds[node] = {"gamma": float(loss / c1), "tau_s": float(inverse.imag / (2 * math.pi * model.TONE)),
                       "t3": float(c3 / c1 * (transconductance / c1) ** 2)}
    return folds


def cubic(voltage, value, where):
    inside = np.abs(voltage) <= SPAN * (1 + 1e-9)
    if inside.sum() < 20 or voltage[inside].min() > -SPAN * 0.99 or voltage[inside].max() < SPAN * 0.99:
        raise SystemExit(f"{where}: the sweep does not cover +-{SPAN * 1e3:.0f} mV")
    _, a1, a2, a3 = np.polynomial.polynomial.polyfit(voltage[inside], value[inside], 3)
    # the sign of a1 is only the bench's current direction
    if a1 < 0:
        a1, a2, a3 = -a1, -a2, -a3
    return {"a1": float(a1), "a2": float(a2), "a3": float(a3)}


def biquad(job):
    folder, head, code = job
    where, text = blocks.simulate(f"ac_{code}", blocks.ac_deck({"name": os.environ["SIGNOFF_CORNER"]}, code, head=head),
                                  folder)
    data = np.loadtxt(where / "ac.txt", ndmin=2)
    if data.shape[1] != 3:
        raise SystemExit(f"{where}/ac.txt: {data.shape[1]} columns, not 3")
    try:
        f0, q, gain = model.fit_biquad(data[:, 0], np.hypot(data[:, 1], data[:, 2]))
    except ValueError as error:
        raise SystemExit(f"{where}: {error}")
    out, node = blocks.need(blocks.complex_values(text), ["out", "node"], where)
    return {"code": code, "f0_hz": f0, "q": q, "gain": gain, "tone_gain": abs(node)}


def unit(job):
    folder, head, code = job
    deck = blocks.GM_DECK.format(name=os.environ["SIGNOFF_CORNER"], code=code, header=head, vcm=blocks.VCM,
                                 twice=2 * blocks.VCM, supplies=blocks.SUPPLIES, low=blocks.VCM - SPAN / 2,
                                 high=blocks.VCM + SPAN / 2)
    where, _ = blocks.simulate(f"gm_{code}", deck, folder)
    data = np.loadtxt(where / "gm.txt", ndmin=2)
    # current into one output against differential input
    return cubic(2 * (data[:, 0] - blocks.VCM), -data[:, 1] / 2, where)


def buffer(folder, head):
    deck = BUFFER_DECK.format(corner=os.environ["SIGNOFF_CORNER"], header=head, supplies=blocks.SUPPLIES,
                              vcm=blocks.VCM, twice=2 * blocks.VCM, low=blocks.VCM - SPAN / 2,
                              high=blocks.VCM + SPAN / 2, tone=model.TONE)
    where, text = blocks.simulate("buffer", deck, folder)
    data = np.loadtxt(where / "buffer.txt", ndmin=2)
    fit = cubic(2 * (data[:, 0] - blocks.VCM), data[:, 1], where)
    (gain,) = blocks.need(blocks.values(text), ["tone_gain"], where)
    return {"gain": gain} | fit


def noise(folder, head, code):
    where, text = blocks.simulate(f"noise_{code}", blocks.ac_deck({"name": os.environ["SIGNOFF_CORNER"]}, code,
                                                                   control=NOISE, head=head), folder)
    (total,) = blocks.need(blocks.values(text), ["onoise_total"], where)
    return total


def transistor_harmonics(run, code):
    data = spectrum.read_wrdata(run.record(code))
    time, record = spectrum.window(data[:, 0], data[:, 1], tone.TONE, tone.PERIODS, start=tone.SETTLE)
    return model.harmonics_dbc(time, record)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    given = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    head = f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}\n.include {given}\n"
    _, drawn = tone.search_netlist(given.read_text(), (ROOT / "netlist/tvt.spice").read_text())
    source = "extracted" if drawn else "schematic"

    # block simulations
    jobs = [(folder, head, code) for code in model.CODES]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        held = pool.submit(held_states, folder, head, 8)
        output = pool.submit(buffer, folder, head)
        rows = list(pool.map(biquad, jobs))
        units = list(pool.map(unit, jobs))
        held, output = held.result(), output.result()
    for row, fit in zip(rows, units):
        row["unit"] = fit

    # the code of the model's amplitude peak from the held levels at code 8, then the clocked steps,
    # the folds and the noise there
    data = {"corner": os.environ["SIGNOFF_CORNER"], "source": source, "reference_v": blocks.VREF,
            "held_state_currents_a": held, "codes": rows, "buffer": output, "noise_vrms": 0.0}
    try:
        code = model.peak_code(model.parse(data, complete=False))
    except model.ParameterError as error:
        raise SystemExit(f"model: {error}")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        full = pool.submit(held_states, folder, head, code)
        clocked = pool.submit(clocked_steps, folder, head, code)
        folds = pool.submit(fold_stages, folder, head, code)
        data["noise_vrms"] = pool.submit(noise, folder, head, code).result()
        full, clocked, folds = full.result(), clocked.result(), folds.result()
    data["steps"] = {"code": code, "full_scale_a": (full["4"] - full["-4"]) / 2, "currents_a": clocked.tolist()}
    data["folds"] = folds

    path = folder / PARAMETERS
    try:
        path.write_text(model.dump(model.parse(data)))
        parameters = model.load(path)
    except model.ParameterError as error:
        raise SystemExit(f"model: {error}")
    predicted = model.figures(parameters, code)
    row = parameters.codes[code]
    fitted = abs(model.response(row.f0, row.q, row.gain, model.TONE))
    measured = next(item["tone_gain"] for item in rows if item["code"] == code)
    unit_hd3 = 20 * math.log10(abs(row.unit.a3) * (2 * 0.056) ** 2 / 4 / row.unit.a1)
    print(f"model at code {code}: f0 {row.f0 / 1e6:.2f} MHz, Q {row.q:.3f}, gain {row.gain:.4f}, "
          f"fitted H at the tone {fitted:.4f} against {measured:.4f} simulated, "
          f"unit a3/a1 {row.unit.a3 / row.unit.a1:+.3f} /V^2 (HD3 {unit_hd3:.1f} dB at 112 mV peak), "
          f"buffer gain {parameters.buffer_gain:.4f}, a3/a1 {parameters.buffer.a3 / parameters.buffer.a1:+.3f} /V^2, "
          f"noise {parameters.noise_vrms * 1e6:.1f} uVrms", flush=True)
    levels = model.clocked(parameters, 1.0)
    print(f"clocked steps at code {code} over the held full scale: "
          + " ".join(f"{level:+.4f}" for level in levels)
          + "; folds " + ", ".join(f"{node} gamma {fold.gamma:.4f} tau {fold.tau * 1e12:.0f} ps t3 {fold.t3:+.3f} /V^2"
                                     for node, fold in parameters.folds.items()), flush=True)

    # one whole-circuit transient at that code, on the configured netlist
    run = tone.Run(folder, given, "model")
    run(code)
    measured_tone, _ = run.results[code]
    harmonics = transistor_harmonics(run, code)

    print(f"model_code = {code}")
    print(f"model_amplitude_db = {predicted.amplitude_db:.3f}")
    print(f"amplitude_db = {tone.decibels(measured_tone.vpp):.3f}")
    print(f"model_thd_db = {predicted.thd_db:.2f}")
    print(f"thd_db = {measured_tone.thd_db:.2f}")
    print(f"thd_agreement_db = {abs(predicted.thd_db - measured_tone.thd_db):.2f}")
    print(f"model_sfdr_db = {predicted.sfdr_db:.2f}")
    print(f"sfdr_db = {measured_tone.sfdr_db:.2f}")
    print(f"model_sinad_db = {predicted.sinad_db:.2f}")
    for order in (2, 3, 5, 15, 16, 17):
        print(f"model_hd{order}_dbc = {predicted.harmonics_dbc[order]:.2f}")
        print(f"hd{order}_dbc = {harmonics[order]:.2f}")


if __name__ == "__main__":
    main()
