import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import montecarlo
from locsine import model

CASES = Path(__file__).parent / "cases"
PARAMETERS = CASES / "montecarlo_parameters_tt.json"


def steps(name):
    return CASES / f"montecarlo_steps_{name}"


def common_and_own(common, own):
    """Covariance of a common offset plus an independent part in each state."""
    own = np.asarray(own, float)
    return np.full((own.size, own.size), common**2) + np.diag(own**2)


# zero spread

def test_zero_spread_gives_the_nominal_figures():
    parameters = model.load(PARAMETERS)
    deviations = montecarlo.draw(np.zeros((9, 9)), montecarlo.LEAST)
    assert deviations.shape == (montecarlo.LEAST, 9) and not deviations.any()

    result = montecarlo.run(parameters, deviations)
    assert result.code == model.peak_code(parameters) == 7
    assert result.nominal == model.figures(parameters, 7)
    assert np.all(result.amplitude == result.nominal.amplitude_db)
    assert np.all(result.thd == result.nominal.thd_db)
    assert np.all(result.sfdr == result.nominal.sfdr_db)

    # the model bench printed these for the same parameters
    assert round(result.nominal.amplitude_db, 3) == -0.011
    assert round(result.nominal.thd_db, 2) == -53.40
    assert round(result.nominal.sfdr_db, 2) == 53.41


def test_sampled_figures_match_figures_one_by_one():
    parameters = model.load(PARAMETERS)
    deviations = {state: 0.0 for state in model.STATES} | {"2": 0.08e-6, "-3": -0.15e-6}
    levels = np.array([model.clocked(parameters), model.clocked(parameters, deviations=deviations)])
    found = model.sampled_figures(parameters, 7, levels)
    assert found[0] == model.figures(parameters, 7)
    assert found[1] == model.figures(parameters, 7, levels=levels[1])


# sampler

def test_sampler_reproduces_the_covariance():
    covariance = common_and_own(460e-9, np.linspace(1e-9, 38e-9, 9))
    drawn = montecarlo.draw(covariance, 100_000)
    found = np.cov(drawn, rowvar=False)
    sigma, expected = np.sqrt(np.diag(found)), np.sqrt(np.diag(covariance))

    # at 100,000 draws a sigma scatters by 0.22% and a correlation by at most 0.003
    assert np.all(np.abs(sigma / expected - 1) < 0.01)
    assert np.all(np.abs(found / np.outer(sigma, sigma) - covariance / np.outer(expected, expected)) < 0.01)
    assert np.all(np.abs(drawn.mean(axis=0)) < 0.01 * expected)


def test_sampler_is_repeatable():
    covariance = common_and_own(460e-9, np.full(9, 20e-9))
    assert np.array_equal(montecarlo.draw(covariance, 1000), montecarlo.draw(covariance, 1000))
    assert not np.array_equal(montecarlo.draw(covariance, 1000), montecarlo.draw(covariance, 1000, seed=2))


def test_spread_of_the_steps_record():
    mismatch = montecarlo.read_mismatch(steps("good"), "tt", 3)
    deviations = mismatch.held - mismatch.held.mean(axis=0)
    assert np.allclose(montecarlo.spread(mismatch.held), np.cov(deviations, rowvar=False), rtol=1e-12, atol=0)
    assert montecarlo.draw(montecarlo.spread(mismatch.held), 1000).shape == (1000, 9)


@pytest.mark.parametrize("count", [0, 999, 999.5, True])
def test_fewer_than_a_thousand_samples_are_refused(count):
    with pytest.raises(montecarlo.MonteCarloError, match="at least 1000"):
        montecarlo.draw(np.eye(9), count)


def test_command_refuses_fewer_than_a_thousand_samples(monkeypatch, capsys):
    def never(*arguments, **keywords):
        raise AssertionError("the steps bench ran")
    monkeypatch.setattr(subprocess, "run", never)
    with pytest.raises(SystemExit) as raised:
        montecarlo.main(["--samples", "999", "--corners", "tt"])
    assert raised.value.code != 0
    assert "at least 1000" in capsys.readouterr().err


@pytest.mark.parametrize("covariance", [np.ones((8, 8)), np.diag([1.0] * 8 + [np.nan]), np.diag([1.0] * 8 + [-1.0]),
                                        np.eye(9) + np.triu(np.ones((9, 9)), 1) * 0.1])
def test_bad_covariance_is_refused(covariance):
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.draw(covariance, 1000)


# steps record

def test_steps_record_is_read():
    mismatch = montecarlo.read_mismatch(steps("good"), "tt", 3)
    assert mismatch.seeds == (1, 2, 3)
    assert mismatch.netlists == ("schematic",)
    assert mismatch.held.shape == (3, 9)
    assert mismatch.held[0, 4] == 6.1293106883e-06
    assert mismatch.held[1, 5] == -2.511579995e-06
    assert mismatch.held[2, 8] == -5.731918024e-06


@pytest.mark.parametrize("name, corner, samples, message", [
    ("missing_sample", "tt", 3, "tt_sample_3/run.log: cannot read"),
    ("missing_value", "tt", 3, "tt_sample_2/run.log: no held_5"),
    ("garbled", "tt", 3, "tt_sample_1/run.log:111: unparsed line"),
    ("garbled_table", "tt", 3, "values.csv:3: unparsed line"),
    ("good", "tt", 4, "3 steps samples at tt, not 4"),
    ("good", "ss_hot", 3, "0 steps samples at ss_hot"),
])
def test_bad_steps_record_fails(name, corner, samples, message):
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        montecarlo.read_mismatch(steps(name), corner, samples)


def test_no_steps_record_fails(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="values.csv: cannot read"):
        montecarlo.read_mismatch(tmp_path, "tt", 3)


def test_table_and_log_must_agree(tmp_path):
    shutil.copytree(steps("good"), tmp_path, dirs_exist_ok=True)
    table = tmp_path / "spec/values.csv"
    table.write_text(table.read_text().replace("1.2113849636", "1.2113849"))
    with pytest.raises(montecarlo.MonteCarloError, match="step_error_pct 1.21138 against"):
        montecarlo.read_mismatch(tmp_path, "tt", 3)


# parameters

def test_missing_parameters_name_make_model(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="run make model first"):
        montecarlo.load_parameters("tt", tmp_path)


def test_failed_corner_is_recorded_and_exits_non_zero(tmp_path, monkeypatch):
    shutil.copytree(steps("good"), tmp_path / montecarlo.STEPS_OUT)
    monkeypatch.setattr(montecarlo, "ROOT", tmp_path)
    monkeypatch.setattr(montecarlo, "rows", lambda: montecarlo.Rows(3, (-0.5, 0.5), 50.0))
    monkeypatch.setattr(subprocess, "run", lambda command, **keywords: subprocess.CompletedProcess(command, 0, "", ""))
    with pytest.raises(SystemExit) as raised:
        montecarlo.main(["--corners", "tt"])
    assert raised.value.code
    written = (tmp_path / montecarlo.RECORD).read_text()
    assert "## Not run\n\nNo figures at tt." in written
    assert "- tt: " in written and "run make model first" in written
