import numpy as np
import pytest

from benches import reset_post
from benches.reset_post import CONTROLS, HEADER, TCLK, RecordError, entry_excursion, expected, read_record

VDDD = 1.2
STEP = 11
ENTRY = TCLK * (STEP + 0.75)
GLITCH = 0.2


def levels(step):
    return np.array([VDDD * expected(step)[name] for name in CONTROLS])


def record(step=STEP, glitch=GLITCH, entry=ENTRY, interval=2e-12):
    """Reset released, then asserted at entry with one flat-topped pulse on pos1, as reset.sp writes it."""
    time = np.arange(0, entry + TCLK, interval)
    released = np.clip((time - 0.75 * TCLK) / 50e-12, 0, 1)
    asserted = np.clip((time - entry) / 50e-12, 0, 1)
    reset = VDDD * (released - asserted)
    share = np.clip((time - entry) / 200e-12, 0, 1)[:, None]
    controls = (1 - share) * levels(step) + share * levels(0)
    controls[:, CONTROLS.index("pos1")] += glitch * np.clip((100e-12 - np.abs(time - entry - 300e-12)) / 50e-12, 0, 1)
    return np.column_stack([time, reset, controls])


def write(path, rows, header=" ".join(HEADER)):
    lines = [header] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reference_model():
    assert expected(0) == {name: name.startswith("zero") for name in CONTROLS}
    assert [name for name, on in expected(11).items() if on] == ["neg0", "neg1", "neg2", "zero3"]
    assert [name for name, on in expected(4).items() if on] == ["pos0", "pos1", "pos2", "pos3"]


def test_known_answer(tmp_path):
    volts, name = entry_excursion(*read_record(write(tmp_path / "reset_entry_11", record())), STEP, VDDD)
    assert name == "pos1"
    assert volts == pytest.approx(GLITCH, rel=1e-6)


def test_on_controls_are_not_counted(tmp_path):
    # neg0 falls from the supply on entry and must not count as an excursion
    volts, _ = entry_excursion(*read_record(write(tmp_path / "reset_entry_11", record(glitch=0))), STEP, VDDD)
    assert volts < 1e-9


def test_main_prints_the_worst_step(tmp_path, monkeypatch, capsys):
    for entry in reset_post.ENTRIES:
        step = entry % 16
        write(tmp_path / f"reset_entry_{entry}", record(step, 0.1 + 0.01 * step, TCLK * (entry + 0.75)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    reset_post.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "excursion_mv = 250.000"
    assert len(lines) == 17


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:, :-1], "columns"),
    (lambda rows: rows[rows[:, 0] < ENTRY + TCLK / 4], "whole entry window"),
    (lambda rows: rows[::4], "time steps over"),
    (lambda rows: np.vstack([rows[:, 0], np.zeros(len(rows)), *rows[:, 2:].T]).T, "released once"),
    (lambda rows: np.where(np.arange(rows.shape[1]) == 6, 0.0, rows), "neg0 at 0.000 V"),
])
def test_broken_record_fails(tmp_path, change, message):
    path = write(tmp_path / "reset_entry_11", change(record()))
    with pytest.raises(RecordError, match=message):
        entry_excursion(*read_record(path), STEP, VDDD)


def test_wrong_step_fails(tmp_path):
    path = write(tmp_path / "reset_entry_11", record(step=12))
    with pytest.raises(RecordError, match="not the logic bench's levels"):
        entry_excursion(*read_record(path), STEP, VDDD)


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "reset_entry_11", record())
    lines = path.read_text().split("\n")
    lines[40] = lines[40][:30] + " Warning: step too small"
    path.write_text("\n".join(lines))
    with pytest.raises(RecordError, match="not a line of numbers"):
        read_record(path)


def test_wrong_header_fails(tmp_path):
    path = write(tmp_path / "reset_entry_11", record(), " ".join(HEADER[:2] + HEADER[3:] + HEADER[2:3]))
    with pytest.raises(RecordError, match="header"):
        read_record(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        read_record(tmp_path / "reset_entry_11")


def test_missing_entry_fails_main(tmp_path, monkeypatch):
    write(tmp_path / "reset_entry_1", record(1, 0.1, TCLK * 1.75))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    with pytest.raises(SystemExit, match="reset_entry_2: no such file"):
        reset_post.main()


def test_missing_supply_fails_main(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_VDDD"):
        reset_post.main()
