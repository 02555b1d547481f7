import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import plots, sweep

CASES = Path(__file__).parent / "cases"


def rows_of(text):
    _, found = plots.sweep_rows(text)
    return [sweep.Row(corner, source, row.code, row.target_mvpp, row.reference_mv, row.vpp_mv, row.thd_db, row.sfdr_db)
            for corner, sources in found.items() for source, group in sources.items() for row in group]


# reference scaling

def test_reference_scales_with_the_target():
    assert sweep.scaled_reference(0.0536, 0.2, 200) == pytest.approx(0.0536)
    assert sweep.scaled_reference(0.0536, 0.2, 50) == pytest.approx(0.0134)
    assert sweep.scaled_reference(0.0536, 0.19, 400) == pytest.approx(0.0536 * 400 / 190)


@pytest.mark.parametrize("reference, vpp, target", [(0.0536, 0.0, 200), (0.0536, -0.2, 200), (0.0, 0.2, 200),
                                                    (0.0536, math.nan, 200), (0.0536, 0.2, math.inf),
                                                    (0.0536, 0.2, "200")])
def test_reference_needs_positive_numbers(reference, vpp, target):
    with pytest.raises(ValueError):
        sweep.scaled_reference(reference, vpp, target)


# reference pair in the transient's log

def test_pair_from_the_start_up_solution():
    assert sweep.pair_at_start((CASES / "sweep_start.log").read_text()) == pytest.approx(0.0536, abs=1e-9)


@pytest.mark.parametrize("name", ["sweep_start_no_vrefn.log", "sweep_start_none.log"])
def test_pair_missing_from_the_log(name):
    with pytest.raises(sweep.SweepError):
        sweep.pair_at_start((CASES / name).read_text())


# largest spur of a transient's record

def test_largest_spur_finds_a_tone_off_the_harmonics():
    time = np.arange(4 * 64) / (20e6 * 64)
    samples = 0.1 * np.sin(2 * np.pi * 20e6 * time) + 1e-3 * np.sin(2 * np.pi * 60e6 * time)
    samples += 1e-2 * np.sin(2 * np.pi * 15e6 * time) + 0.05
    frequency, level = sweep.largest_spur(time, samples)
    assert frequency == pytest.approx(15e6)
    assert level == pytest.approx(-20.0, abs=1e-6)


# csv writer and the plot's reader

def test_columns_agree():
    assert list(sweep.COLUMNS) == plots.SWEEP_COLUMNS


def test_reader_groups_by_corner_and_source():
    source, found = plots.sweep_rows((CASES / "sweep_good.csv").read_text())
    assert source == "sweep writer test, 2000-01-01 00:00 UTC"
    assert sorted(found) == ["ss_hot", "tt"]
    assert [row.target_mvpp for row in found["tt"]["model"]] == [25, 50, 100, 150, 200, 250, 300, 400]
    assert [row.vpp_mv for row in found["tt"]["transistors"]] == [50.41, 201.1, 398.7]
    assert "transistors" not in found["ss_hot"]
    assert found["ss_hot"]["model"][0].code == 11


def test_writer_gives_back_what_the_reader_read():
    text = (CASES / "sweep_good.csv").read_text()
    written = sweep.csv_text(rows_of(text), "sweep writer test", "2000-01-01 00:00 UTC")
    assert written.splitlines()[:2] == text.splitlines()[:2]
    assert sorted(written.splitlines()) == sorted(text.splitlines())


def test_writer_counts_its_rows():
    rows = rows_of((CASES / "sweep_good.csv").read_text())[:5]
    assert rows_of(sweep.csv_text(rows, "sweep writer test", "2000-01-01 00:00 UTC")) == rows


@pytest.mark.parametrize("name", ["garbled", "short", "cut", "header_only", "columns", "no_stamp", "one_model_row",
                                  "two_codes", "duplicate", "source", "negative"])
def test_reader_refuses_a_bad_record(name):
    with pytest.raises(plots.RecordError):
        plots.sweep_rows((CASES / f"sweep_{name}.csv").read_text())


def test_reader_refuses_an_empty_file():
    with pytest.raises(plots.RecordError):
        plots.sweep_rows("")


def transient_point(corner, target, skirt):
    return sweep.Transient(corner, target, 0.05, 0.05, SimpleNamespace(skirt_dbc=skirt), 1000, 1.0, (15e6, skirt))


def model_row(corner, target, vpp):
    return sweep.Row(corner, "model", 7, target, 50.0, vpp, -60.0, 60.0), 50.0


def test_misses_name_a_tone_that_does_not_stay_a_tone():
    points = {("tt", 300): transient_point("tt", 300, -59.5), ("tt", 200): transient_point("tt", 200, -75.0),
              ("ss_cold", 400): transient_point("ss_cold", 400, -18.31)}
    found = sweep.misses([], points)
    assert len(found) == 2
    assert found[0].startswith("ss_cold at 400 mVpp") and "above the largest amplitude" in found[0]
    assert found[1].startswith("tt at 300 mVpp") and "-59.50 dBc" in found[1]


def test_misses_name_a_model_tone_off_its_target():
    rows = [model_row("ss_cold", 400, 85.92), model_row("tt", 200, 201.0), model_row("tt", 50, 44.0)]
    found = sweep.misses(rows, {})
    assert [line.split(":")[0] for line in found] == ["ss_cold at 400 mVpp", "tt at 50 mVpp"]
    assert "-13.36 dB" in found[0]
