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

NOISE = """op
noise v(outp,outn) vrefp dec 20 10k 200meg 1
print onoise_total
"""


def held_deck(head):
    """The steps bench's own deck, with this run's models and cells and every held current printed."""
    title, body = (ROOT / "benches/steps.sp").read_text().split("\n", 1)
    body = body.replace(".include reference.inc", f".include {ROOT}/benches/reference.inc")
    printed = "".join(f"let held_{index} = step[{index}]\nprint held_{index}\n" for index in range(len(model.STATES)))
    if body.count(".endc") != 1:
        raise SystemExit("benches/steps.sp: expected one .endc")
    return f"{title}\n{head}{body.replace('.endc', printed + '.endc')}"


def held_states(folder, head):
    where, text = blocks.simulate("held", held_deck(head), folder)
    found = blocks.values(text)
    currents = blocks.need(found, [f"held_{index}" for index in range(len(model.STATES))], where)
    return dict(zip(model.STATES, currents))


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
        held = pool.submit(held_states, folder, head)
        output = pool.submit(buffer, folder, head)
        rows = list(pool.map(biquad, jobs))
        units = list(pool.map(unit, jobs))
        held, output = held.result(), output.result()
    for row, fit in zip(rows, units):
        row["unit"] = fit

    # the code of the model's amplitude peak, and the noise there
    data = {"corner": os.environ["SIGNOFF_CORNER"], "source": source, "reference_v": blocks.VREF,
            "held_state_currents_a": held, "codes": rows, "buffer": output, "noise_vrms": 0.0}
    try:
        code = model.peak_code(model.parse(data))
    except model.ParameterError as error:
        raise SystemExit(f"model: {error}")
    data["noise_vrms"] = noise(folder, head, code)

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
