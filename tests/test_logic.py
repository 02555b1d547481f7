from pathlib import Path

import pytest

from benches.logic import RTL, LogicError, run_level, summary

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_summary_known_answer():
    assert summary(read("logic_good.log")) == {"checks": 125, "failures": 2, "unknown_outputs": 5}


@pytest.mark.parametrize("name, message", [
    ("logic_garbled.log", "unreadable"),
    ("logic_missing_unknown.log", "no unknown_outputs"),
    ("logic_cut.log", "no checks, failures, unknown_outputs"),
    ("logic_few_checks.log", "only 40 checks"),
    ("logic_twice.log", "printed twice"),
])
def test_summary_rejects(name, message):
    with pytest.raises(LogicError, match=message):
        summary(read(name))


def test_empty_log_fails():
    with pytest.raises(LogicError):
        summary("")


def test_rtl_run(tmp_path):
    counts = run_level("rtl", [RTL], tmp_path)
    assert counts["failures"] == 0
    assert counts["unknown_outputs"] == 0
    assert counts["checks"] >= 48


def test_missing_source_fails(tmp_path):
    with pytest.raises(LogicError, match="does not exist"):
        run_level("gate", [tmp_path / "locsine_seq.v"], tmp_path)
