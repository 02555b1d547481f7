import json
import math
from pathlib import Path

import numpy as np
import pytest

from locsine import model

CASES = Path(__file__).parent / "cases"
TONE = model.TONE
REFERENCE = 0.0536
LINEAR = {"a1": 1.0, "a2": 0.0, "a3": 0.0}


LINEAR_FOLD = {"gamma": 0.03, "tau_s": 4e-10, "t3": 0.0}


def parameters(held=None, codes=None, buffer=None, noise=0.0, folds=None):
    held = held or model.ideal_held(5e-6)
    data = {"corner": "tt", "source": "schematic", "reference_v": REFERENCE,
            "held_state_currents_a": {str(state): value for state, value in held.items()},
            "codes": codes or [{"code": 7, "f0_hz": TONE, "q": 5.0, "gain": 0.4, "unit": LINEAR}],
            "buffer": buffer or {"gain": 0.95} | LINEAR, "noise_vrms": noise,
            "steps": {"code": 7, "full_scale_a": (held[4] - held[-4]) / 2,
                      "currents_a": [held[state] for state in model.SEQUENCE]},
            "folds": folds or {"x": LINEAR_FOLD, "y": LINEAR_FOLD}}
    return model.parse(data)


def decibels(value):
    return 20 * math.log10(abs(value))


def held_fourier(levels, order):
    """Complex Fourier coefficient of held levels, one a sixteenth of the period."""
    step = 2 * math.pi * order / model.STEPS
    hold = (1 - np.exp(-1j * step)) / (1j * step * model.STEPS)
    return hold * sum(level * np.exp(-1j * step * index) for index, level in enumerate(levels))


# stepped sine through H(s)

@pytest.mark.parametrize("f0, q", [(TONE, 5.0), (21.3e6, 4.6), (18.9e6, 5.4)])
def test_images_of_ideal_steps(f0, q):
    found = model.figures(parameters(codes=[{"code": 7, "f0_hz": f0, "q": q, "gain": 0.4, "unit": LINEAR}]), 7)
    tone = abs(model.response(f0, q, 1.0, TONE))
    for order in (15, 17):
        image = abs(model.response(f0, q, 1.0, order * TONE)) / order
        assert found.harmonics_dbc[order] == pytest.approx(decibels(image / tone), abs=0.1)
    images = 10 ** (found.harmonics_dbc[15] / 10) + 10 ** (found.harmonics_dbc[17] / 10)
    assert found.thd_db == pytest.approx(10 * math.log10(images), abs=0.1)


def test_image_at_tone_is_85_db_down():
    found = model.figures(parameters(), 7)
    assert found.harmonics_dbc[15] == pytest.approx(-84.51, abs=0.1)
    assert found.harmonics_dbc[17] == pytest.approx(-87.78, abs=0.1)


def test_amplitude_of_ideal_steps():
    f0, q, gain, buffer = 20.4e6, 4.9, 0.38, 0.957
    found = model.figures(parameters(codes=[{"code": 7, "f0_hz": f0, "q": q, "gain": gain, "unit": LINEAR}],
                                     buffer={"gain": buffer} | LINEAR), 7)
    sinc = math.sin(math.pi / 16) / (math.pi / 16)
    expected = 2 * REFERENCE * sinc * abs(model.response(f0, q, gain, TONE)) * buffer
    assert found.vpp == pytest.approx(expected, rel=1e-3)
    assert found.amplitude_db == pytest.approx(decibels(expected / 0.2), abs=0.01)


def test_amplitude_follows_reference():
    table = parameters()
    assert model.figures(table, 7, reference=2 * REFERENCE).vpp == pytest.approx(2 * model.figures(table, 7).vpp,
                                                                                    rel=1e-6)


def test_step_errors_through_h():
    held = model.ideal_held(5e-6)
    held[2] *= 1.05
    held[-3] *= 0.97
    held[0] = 0.1e-6
    table = parameters(held=held, codes=[{"code": 7, "f0_hz": 20.6e6, "q": 4.8, "gain": 0.4, "unit": LINEAR}])
    found = model.figures(table, 7)
    levels = model.steps(table.held, REFERENCE)
    tone = abs(held_fourier(levels, 1) * model.response(20.6e6, 4.8, 1.0, TONE))
    checked = 0
    for order in model.HARMONICS:
        expected = decibels(held_fourier(levels, order) * model.response(20.6e6, 4.8, 1.0, order * TONE) / tone)
        if expected > -140:
            assert found.harmonics_dbc[order] == pytest.approx(expected, abs=0.1), order
            checked += 1
    assert checked >= 10


def test_steps_scale_to_full_level():
    levels = model.steps(model.ideal_held(-3e-6), 0.05)
    assert levels[4] == pytest.approx(0.05)
    assert levels[12] == pytest.approx(-0.05)
    assert levels[2] == pytest.approx(0.05 * math.sin(math.pi / 4))


# cubic nonlinearity

@pytest.mark.parametrize("a3", [-0.8, 0.5])
def test_buffer_cubic_hd3(a3):
    f0, q, gain = TONE, 5.0, 0.4
    linear = model.figures(parameters(), 7)
    found = model.figures(parameters(buffer={"gain": 0.95, "a1": 1.0, "a2": 0.0, "a3": a3}), 7)
    node = linear.vpp / 2 / 0.95
    hd3 = a3 * node**2 / 4 / (1 + 0.75 * a3 * node**2)
    assert found.harmonics_dbc[3] == pytest.approx(decibels(hd3), abs=0.1)
    assert found.vpp / 2 == pytest.approx(0.95 * node * (1 + 0.75 * a3 * node**2), rel=1e-4)
    assert abs(model.figures(parameters(buffer={"gain": 0.95, "a1": 1.0, "a2": 0.0, "a3": -a3}), 7).vpp
               - found.vpp) > 1e-4 * found.vpp


def test_buffer_square_hd2():
    linear = model.figures(parameters(), 7)
    found = model.figures(parameters(buffer={"gain": 0.95, "a1": 2.0, "a2": 0.1, "a3": 0.0}), 7)
    node = linear.vpp / 2 / 0.95
    assert found.harmonics_dbc[2] == pytest.approx(decibels(0.05 * node / 2), abs=0.1)


# a small cubic, because its compression of the tone at Q = 5 is second order in h3 here
@pytest.mark.parametrize("h3, f0", [(-0.1, TONE), (0.08, 20.7e6), (-0.15, 19.6e6)])
def test_loop_cubic_hd3(h3, f0):
    """First-order harmonic balance of the cubic in GmB, GmC and GmD at three times the tone."""
    q, gain = 5.0, 0.4
    unit = {"a1": 2e-5, "a2": 0.0, "a3": 2e-5 * h3}
    found = model.figures(parameters(codes=[{"code": 7, "f0_hz": f0, "q": q, "gain": gain, "unit": unit}]), 7)

    levels = model.steps(model.ideal_held(), REFERENCE)
    omega0, s1, s3 = 2 * math.pi * f0, 2j * math.pi * TONE, 6j * math.pi * TONE
    y1 = 2 * held_fourier(levels, 1) * model.response(f0, q, gain, TONE)
    x1 = s1 * y1 / omega0
    drive = h3 * (s3 * x1**3 - omega0 * y1**3) / 4 / (s3 + omega0 / q + omega0**2 / s3)
    y3 = omega0 * drive / s3
    assert found.harmonics_dbc[3] == pytest.approx(decibels(y3 / y1), abs=0.1)
    assert -95 < found.harmonics_dbc[3] < -75


def test_loop_cubic_scales_with_square_of_amplitude():
    unit = {"a1": 2e-5, "a2": 0.0, "a3": -2e-6}
    table = parameters(codes=[{"code": 7, "f0_hz": TONE, "q": 5.0, "gain": 0.4, "unit": unit}])
    low = model.figures(table, 7, reference=REFERENCE / 2).harmonics_dbc[3]
    high = model.figures(table, 7).harmonics_dbc[3]
    assert high - low == pytest.approx(20 * math.log10(4), abs=0.1)


def test_sinad_with_noise():
    found = model.figures(parameters(noise=1e-3), 7)
    assert found.sinad_db == pytest.approx(10 * math.log10((found.vpp / 2) ** 2 / 2 / 1e-6), abs=0.05)
    assert found.sfdr_db == pytest.approx(-found.harmonics_dbc[15], abs=0.01)


# a factor of 2 or a swapped sign moves the figures beyond the tests' tolerances

def test_factor_two_in_gain_moves_amplitude():
    base = model.figures(parameters(), 7)
    doubled = model.figures(parameters(codes=[{"code": 7, "f0_hz": TONE, "q": 5.0, "gain": 0.8, "unit": LINEAR}]), 7)
    assert doubled.amplitude_db - base.amplitude_db == pytest.approx(6.02, abs=0.01)


def test_factor_two_in_cubic_moves_hd3():
    def hd3(a3):
        unit = {"a1": 2e-5, "a2": 0.0, "a3": a3}
        return model.figures(parameters(codes=[{"code": 7, "f0_hz": TONE, "q": 5.0, "gain": 0.4, "unit": unit}]),
                             7).harmonics_dbc[3]
    assert hd3(-4e-6) - hd3(-2e-6) == pytest.approx(6.02, abs=0.1)


# fit of the biquad and choice of code

@pytest.mark.parametrize("f0, q, gain", [(20.4e6, 5.0, 0.38), (17.1e6, 4.3, 0.41), (24.9e6, 5.8, 0.35)])
def test_fit_biquad(f0, q, gain):
    frequency = np.logspace(6, math.log10(200e6), 461)
    fitted = model.fit_biquad(frequency, np.abs(model.response(f0, q, gain, frequency)))
    assert fitted == pytest.approx((f0, q, gain), rel=2e-3)


def test_fit_biquad_refuses_bad_responses():
    frequency = np.logspace(6, 8, 50)
    with pytest.raises(ValueError, match="edge"):
        model.fit_biquad(frequency, 1 / frequency)
    with pytest.raises(ValueError):
        model.fit_biquad(frequency, np.full(50, np.nan))
    with pytest.raises(ValueError):
        model.fit_biquad(frequency[::-1], np.abs(model.response(20e6, 5, 1, frequency)))


def test_peak_code_both_orders():
    rows = [{"code": code, "f0_hz": f0, "q": 5.0, "gain": 0.4, "unit": LINEAR}
            for code, f0 in zip(range(5), (17e6, 18.5e6, 20.1e6, 21.6e6, 23e6))]
    assert model.peak_code(parameters(codes=rows)) == 2
    reversed_rows = [row | {"code": 4 - row["code"]} for row in rows]
    assert model.peak_code(parameters(codes=reversed_rows)) == 2
    rows[3]["f0_hz"], rows[2]["f0_hz"] = 20.1e6, 21.6e6
    assert model.peak_code(parameters(codes=rows)) == 3


# parameter files

def test_file_round_trip(tmp_path):
    table = model.load(CASES / "model_tt.json")
    assert table.corner == "tt" and sorted(table.codes) == [6, 7, 8]
    assert table.codes[7].unit.a3 == pytest.approx(-3.45e-5)
    assert table.held[-4] == pytest.approx(-5.603e-6)
    path = tmp_path / "again.json"
    path.write_text(model.dump(table))
    assert model.load(path) == table


@pytest.mark.parametrize("name, message", [
    ("model_garbled.json", "not JSON"),
    ("model_missing_noise.json", "no noise_vrms"),
    ("model_nan.json", "must be a number"),
    ("model_swapped_full_level.json", "opposite sign"),
    ("no_such_model.json", "no such file"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(model.ParameterError, match=message):
        model.load(CASES / name)


def good():
    return json.loads((CASES / "model_tt.json").read_text())


@pytest.mark.parametrize("change, message", [
    (lambda data: data["codes"][1].update(q=-5.0), "positive"),
    (lambda data: data["codes"][1].update(f0_hz="20e6"), "number"),
    (lambda data: data["codes"][1].pop("gain"), "no gain"),
    (lambda data: data["codes"][1].update(code=6), "twice"),
    (lambda data: data["codes"][1].update(code=16), "0 to 15"),
    (lambda data: data["codes"][1]["unit"].update(a1=0.0), "positive"),
    (lambda data: data["held_state_currents_a"].pop("-2"), "exactly the states"),
    (lambda data: data["buffer"].update(gain=True), "number"),
    (lambda data: data.update(source="nokit"), "schematic or extracted"),
    (lambda data: data.update(reference_v=0), "positive"),
    (lambda data: data.update(noise_vrms=-1e-6), "negative"),
    (lambda data: data.update(codes=[]), "no codes"),
    (lambda data: data["steps"]["currents_a"].pop(), "16 currents"),
    (lambda data: data["steps"].update(full_scale_a=-1e-6), "positive"),
    (lambda data: data["steps"]["currents_a"].__setitem__(12, 5e-6), "opposite sign"),
    (lambda data: data["folds"].pop("y"), "no y"),
    (lambda data: data["folds"]["x"].update(tau_s=0.0), "positive"),
    (lambda data: data["folds"]["x"].update(t3="big"), "number"),
    (lambda data: data.pop("steps"), "no steps"),
])
def test_bad_parameters_fail(change, message):
    data = good()
    change(data)
    with pytest.raises(model.ParameterError, match=message):
        model.parse(data)


def test_missing_code_fails():
    with pytest.raises(model.ParameterError, match="code 9"):
        model.figures(model.parse(good()), 9)


def test_clocked_steps_of_held_currents_are_the_held_levels():
    table = parameters()
    assert np.allclose(model.clocked(table), model.steps(table.held, REFERENCE))


def test_linear_folds_add_nothing():
    codes = [{"code": 7, "f0_hz": TONE, "q": 5.0, "gain": 0.4, "unit": {"a1": 1.0, "a2": 0.0, "a3": -1.0}}]
    folded = model.figures(parameters(codes=codes), 7)
    levels = model.steps(model.ideal_held(5e-6), REFERENCE)
    time, node = model.simulate(levels, TONE, 5.0, 0.4, (0.0, -1.0))
    bare = model.harmonics_dbc(time, model.buffered(node, 0.95, model.Cubic(1.0, 0.0, 0.0)))
    assert folded.harmonics_dbc[3] == pytest.approx(bare[3], abs=1e-6)


@pytest.mark.parametrize("node", ["x", "y"])
def test_fold_cubic_moves_hd3(node):
    def hd3(t3):
        folds = {"x": LINEAR_FOLD, "y": LINEAR_FOLD} | {node: LINEAR_FOLD | {"t3": t3}}
        return model.figures(parameters(folds=folds), 7).harmonics_dbc[3]
    # the fold alone distorts, so twice a small cubic is about 6 dB more HD3
    assert hd3(-1.0) - hd3(-0.5) == pytest.approx(6.02, abs=0.4)
    assert hd3(-1.0) > -90


def test_clocked_deviations_move_levels():
    table = parameters()
    deviations = {state: 0.0 for state in model.STATES} | {"2": 0.1e-6}
    moved = model.clocked(table, deviations=deviations) - model.clocked(table)
    expected = [REFERENCE * 0.1e-6 / 5e-6 if state == 2 else 0.0 for state in model.SEQUENCE]
    assert np.allclose(moved, expected)
