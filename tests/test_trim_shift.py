import math

import pytest

from benches import plots
from locsine.trim import TrimError, from_table, search

TONE = 20e6
SHIFTS = range(-7, 8)
LIMIT_DB = 0.5

# cases of the ac record that the search does not land, with the reason
MISSES = {
    ("ss_hot", -7): "the shifted curve peaks at code 15, which the search refuses",
}


def detuning(f0, q):
    ratio = TONE / f0
    return math.hypot(1 - ratio * ratio, ratio / q)


def ac_curves():
    """{corner: (f0 in Hz, Q, tone gain) for codes 0 to 15} from runs/ac.md."""
    text = plots.read("ac.md")
    header, rows = plots.table(text, "code", "ac.md")
    gain_header, gain_rows = plots.tone_gains(text)
    curves = {}
    for index, corner in enumerate(gain_header[1:]):
        if header[1 + 2 * index] != f"{corner} f0" or header[2 + 2 * index] != f"{corner} Q":
            raise plots.RecordError(f"runs/ac.md: the f0 and Q columns of {corner} are not where its gain is")
        curves[corner] = [(plots.number(row[1 + 2 * index], "ac.md") * 1e6, plots.number(row[2 + 2 * index], "ac.md"),
                           plots.number(gain_row[1 + index], "ac.md"))
                          for row, gain_row in zip(rows, gain_rows, strict=True)]
    if len(curves) != 4 or any(len(points) != 16 for points in curves.values()):
        raise plots.RecordError("runs/ac.md does not hold 16 codes at four corners")
    return curves


def shifted(points, shift):
    """Each code's tone gain with every f0 moved by shift, Q and the passband gain held."""
    return {code: gain * detuning(f0, q) / detuning(f0 * (1 + shift), q) for code, (f0, q, gain) in enumerate(points)}


def test_shift_of_zero_keeps_the_record():
    for points in ac_curves().values():
        assert shifted(points, 0.0) == pytest.approx({code: gain for code, (_, _, gain) in enumerate(points)})


def test_shift_moves_the_peak_to_higher_codes_as_f0_falls():
    for points in ac_curves().values():
        low, high = shifted(points, -0.07), shifted(points, 0.07)
        assert max(low, key=low.get) > max(high, key=high.get)


def cases():
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        for shift in SHIFTS:
            marks = [pytest.mark.xfail(reason=MISSES[(corner, shift)], strict=True)] if (corner, shift) in MISSES else []
            yield pytest.param(corner, shift, marks=marks, id=f"{corner}{shift:+d}%")


@pytest.mark.parametrize("corner, shift", list(cases()))
def test_search_lands_near_the_peak_of_a_shifted_curve(corner, shift):
    table = shifted(ac_curves()[corner], shift / 100)
    try:
        found = search(from_table(table, f"{corner} shifted {shift:+d}%"))
    except TrimError as error:
        pytest.fail(f"{corner}, f0 {shift:+d}%: {error}")
    assert found.measurements <= 6
    assert 20 * math.log10(table[found.code] / max(table.values())) >= -LIMIT_DB
