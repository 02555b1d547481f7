import math
from pathlib import Path

import numpy as np
import pytest

from locsine.spectrum import Spectrum, analyze, periods, read_wrdata, window

CASES = Path(__file__).parent / "cases"
TONE = 20e6
LENGTH = 1024
PERIODS = 13


def tone(components, length=LENGTH, periods=PERIODS, offset=0.0):
    # components maps harmonic order to (amplitude, phase)
    time = np.arange(length) * periods / (length * TONE)
    phase = 2 * np.pi * TONE * time
    record = np.full(length, offset)
    for order, (amplitude, shift) in components.items():
        record += amplitude * np.sin(order * phase + shift)
    return time, record


def with_spur(components, bin_number, amplitude, cosine=False):
    time, record = tone(components)
    wave = np.cos if cosine else np.sin
    return time, record + amplitude * wave(2 * np.pi * bin_number * np.arange(LENGTH) / LENGTH)


# amplitude

def test_pure_tone_amplitude():
    result = analyze(*tone({1: (0.35, 0.7)}, offset=0.6), TONE)
    assert isinstance(result, Spectrum)
    assert result.periods == PERIODS
    assert result.amplitude == pytest.approx(0.35, rel=1e-9)
    assert result.vpp == pytest.approx(0.70, rel=1e-9)
    assert result.sfdr_db > 200
    assert result.sinad_db > 200


def test_result_is_frozen():
    result = analyze(*tone({1: (0.35, 0.0)}), TONE)
    with pytest.raises(AttributeError):
        result.amplitude = 1.0


def test_dc_offset_is_ignored():
    plain = analyze(*tone({1: (0.2, 0.1), 3: (0.002, 0.4)}), TONE)
    shifted = analyze(*tone({1: (0.2, 0.1), 3: (0.002, 0.4)}, offset=0.9), TONE)
    assert shifted.amplitude == pytest.approx(plain.amplitude, rel=1e-9)
    assert shifted.sfdr_db == pytest.approx(plain.sfdr_db, abs=1e-6)
    assert shifted.sinad_db == pytest.approx(plain.sinad_db, abs=1e-6)


def test_single_period_record():
    result = analyze(*tone({1: (1.0, 0.0)}, length=64, periods=1), TONE)
    assert result.periods == 1
    assert result.amplitude == pytest.approx(1.0, rel=1e-9)


def test_time_offset_is_ignored():
    time, record = tone({1: (0.5, 0.3), 2: (0.005, 0.0)})
    assert analyze(time + 650e-9, record, TONE) == analyze(time, record, TONE)


# distortion

def test_thd_second_and_third():
    result = analyze(*tone({1: (1.0, 0.0), 2: (0.01, 0.3), 3: (0.003, 1.1)}), TONE)
    assert result.thd_db == pytest.approx(-39.6257, abs=0.01)
    assert result.amplitude == pytest.approx(1.0, rel=1e-9)


def test_thd_high_harmonic_counts_only_up_to_17th():
    inside = analyze(*tone({1: (1.0, 0.0), 17: (0.01, 0.0)}), TONE)
    assert inside.thd_db == pytest.approx(-40.0, abs=0.01)
    outside = analyze(*tone({1: (1.0, 0.0), 18: (0.01, 0.0)}), TONE)
    assert outside.thd_db < -200
    assert outside.sfdr_db == pytest.approx(40.0, abs=0.01)


def test_thd_custom_harmonics():
    record = tone({1: (1.0, 0.0), 2: (0.01, 0.0), 3: (0.003, 0.0)})
    assert analyze(*record, TONE, harmonics=[3]).thd_db == pytest.approx(-50.4576, abs=0.01)


def test_sfdr_second_largest():
    result = analyze(*tone({1: (0.5, 0.0), 2: (0.02, 0.2), 3: (0.01, 0.5)}), TONE)
    assert result.sfdr_db == pytest.approx(27.9588, abs=0.01)


def test_sfdr_third_largest():
    result = analyze(*tone({1: (0.5, 0.0), 2: (0.01, 0.2), 3: (0.04, 0.5)}), TONE)
    assert result.sfdr_db == pytest.approx(21.9382, abs=0.01)


def test_sfdr_non_harmonic_spur():
    result = analyze(*with_spur({1: (0.5, 0.0), 3: (0.001, 0.0)}, 40, 0.005), TONE)
    assert result.sfdr_db == pytest.approx(40.0, abs=0.01)


def test_skirt_leaves_out_dc_and_every_multiple_of_the_tone():
    result = analyze(*with_spur({1: (1.0, 0.0), 3: (0.01, 0.0), 20: (0.1, 0.0)}, 40, 0.001), TONE, harmonics=[3])
    assert result.skirt_dbc == pytest.approx(-60.0, abs=0.01)
    assert result.sfdr_db == pytest.approx(20.0, abs=0.01)
    clean = analyze(*tone({1: (1.0, 0.0), 2: (0.1, 0.0)}, offset=0.5), TONE)
    assert clean.skirt_dbc < -200


def test_skirt_of_a_decaying_start():
    time = np.arange(256) / (64 * TONE)
    settled = analyze(time, np.sin(2 * np.pi * TONE * time), TONE)
    settling = analyze(time, (1 + 0.01 * np.exp(-time / 80e-9)) * np.sin(2 * np.pi * TONE * time), TONE)
    assert settled.skirt_dbc < -200
    assert -60 < settling.skirt_dbc < -50


# sinad

def test_sinad_spur_and_harmonic():
    result = analyze(*with_spur({1: (0.5, 0.0), 2: (0.0025, 0.9)}, 40, 0.005, cosine=True), TONE)
    assert result.sinad_db == pytest.approx(39.0309, abs=0.01)
    assert result.thd_db == pytest.approx(-46.0206, abs=0.01)


def test_sinad_nyquist_spur():
    time, record = tone({1: (1.0, 0.0)})
    result = analyze(time, record + 0.01 * (-1.0) ** np.arange(LENGTH), TONE)
    assert result.sinad_db == pytest.approx(36.9897, abs=0.01)
    assert result.sfdr_db == pytest.approx(36.9897, abs=0.01)


def test_sinad_white_noise():
    noise = np.random.default_rng(20).normal(0.0, 1e-3, LENGTH)

    # drop the noise in the DC and fundamental bins, which the measurement excludes
    spectrum = np.fft.rfft(noise)
    spectrum[0] = 0.0
    spectrum[PERIODS] = 0.0
    noise = np.fft.irfft(spectrum, LENGTH)

    expected = 10 * np.log10(0.3**2 / 2 / np.mean(noise**2))
    time, record = tone({1: (0.3, 0.4)})
    result = analyze(time, record + noise, TONE)
    assert result.sinad_db == pytest.approx(expected, abs=0.01)
    assert 40 < result.sinad_db < 60


# whole periods

def test_one_sample_short_is_refused():
    time, record = tone({1: (1.0, 0.0)}, length=256, periods=4)
    assert analyze(time, record, TONE).periods == 4
    with pytest.raises(ValueError, match="spans 3.98438 periods .* not a whole number"):
        analyze(time[:-1], record[:-1], TONE)


def test_one_sample_long_is_refused():
    time, record = tone({1: (1.0, 0.0)}, length=257, periods=4 * 257 / 256)
    with pytest.raises(ValueError, match="spans 4.01562 periods .* not a whole number"):
        analyze(time, record, TONE)


def test_wrong_frequency_is_refused():
    time, record = tone({1: (1.0, 0.0)}, length=256, periods=4)
    with pytest.raises(ValueError, match="not a whole number"):
        analyze(time, record, TONE * 1.1)
    assert analyze(time, record, TONE / 2).periods == 2


def test_short_record_from_file_is_refused():
    whole = read_wrdata(CASES / "wrdata_tone.txt")
    assert analyze(whole[:, 0], whole[:, 1], TONE).periods == 2
    for name in ("wrdata_tone_short.txt", "wrdata_tone_long.txt"):
        data = read_wrdata(CASES / name)
        with pytest.raises(ValueError, match="not a whole number"):
            analyze(data[:, 0], data[:, 1], TONE)


# periods and windows

def test_window_takes_the_last_periods():
    time = np.arange(1000) / (64 * TONE)
    signal = np.where(time < 5e-7, 1.0, 0.2) * np.sin(2 * np.pi * TONE * time)
    cut_time, cut = window(time, signal, TONE, 4, start=5e-7)
    assert cut.size == 256
    assert cut_time[-1] == time[-1]
    assert cut_time[0] >= 5e-7
    assert analyze(cut_time, cut, TONE).amplitude == pytest.approx(0.2, rel=1e-9)


def test_window_before_start_is_refused():
    time = np.arange(1000) / (64 * TONE)
    signal = np.sin(2 * np.pi * TONE * time)
    assert len(periods(time, signal, TONE, start=5e-7)) == 5
    with pytest.raises(ValueError, match="holds 5 whole periods after 5e-07 s, fewer than 6"):
        window(time, signal, TONE, 6, start=5e-7)


def test_periods_split_a_settling_tone():
    time = np.arange(64 * 10 + 17) / (64 * TONE)
    signal = (1 - np.exp(-time / 80e-9)) * np.sin(2 * np.pi * TONE * time)
    pieces = periods(time, signal, TONE)
    assert len(pieces) == 10
    assert pieces[0][0][0] == time[17]
    amplitudes = [analyze(times, samples, TONE).amplitude for times, samples in pieces]
    assert all(later > earlier for earlier, later in zip(amplitudes, amplitudes[1:]))
    assert amplitudes[-1] == pytest.approx(1 - math.exp(-9.5 * 50 / 80), rel=0.02)


def test_step_must_divide_the_period():
    time = np.arange(1000) / (63.5 * TONE)
    with pytest.raises(ValueError, match="does not divide the period"):
        periods(time, np.sin(2 * np.pi * TONE * time), TONE)


# argument checks

def test_harmonic_above_nyquist():
    with pytest.raises(ValueError, match="harmonic 11 lies in bin 33"):
        analyze(*tone({1: (1.0, 0.0)}, length=66, periods=3), TONE)


def test_harmonic_at_nyquist():
    record = tone({1: (1.0, 0.0)}, length=64, periods=4)
    with pytest.raises(ValueError, match="Nyquist"):
        analyze(*record, TONE, harmonics=range(2, 9))
    assert analyze(*record, TONE, harmonics=range(2, 8)).amplitude == pytest.approx(1.0)


@pytest.mark.parametrize("frequency", [0, -TONE, math.nan, math.inf, "fast", None])
def test_bad_frequency(frequency):
    with pytest.raises(ValueError, match="frequency"):
        analyze(*tone({1: (1.0, 0.0)}), frequency)


@pytest.mark.parametrize("count", [2.5, 4.0, "4", None, True, 0, -4])
def test_bad_count(count):
    time = np.arange(1000) / (64 * TONE)
    with pytest.raises(ValueError, match="count"):
        window(time, np.sin(2 * np.pi * TONE * time), TONE, count)


def test_periods_do_not_fit():
    with pytest.raises(ValueError, match="too short"):
        analyze(*tone({1: (1.0, 0.0)}, length=8, periods=4), TONE, harmonics=[])
    with pytest.raises(ValueError, match="at least 2 samples"):
        analyze([], [], TONE)


@pytest.mark.parametrize("order", [1, 0, 2.0])
def test_bad_harmonic_order(order):
    with pytest.raises(ValueError, match="harmonic order"):
        analyze(*tone({1: (1.0, 0.0)}), TONE, harmonics=[2, order])


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_not_finite(bad):
    time, record = tone({1: (1.0, 0.0)})
    record[100] = bad
    with pytest.raises(ValueError, match="samples are not finite .*index 100"):
        analyze(time, record, TONE)
    time[200] = bad
    with pytest.raises(ValueError, match="times are not finite .*index 200"):
        analyze(time, record, TONE)


def test_not_one_dimensional():
    with pytest.raises(ValueError, match="1-D"):
        analyze(np.arange(LENGTH), np.zeros((LENGTH, 2)), TONE)


def test_garbled_record():
    time, record = tone({1: (1.0, 0.0)})
    with pytest.raises(ValueError, match="1023 times for 1024 samples"):
        analyze(time[1:], record, TONE)
    with pytest.raises(ValueError, match="not real numbers"):
        analyze(time, ["0.1"] * 1023 + ["volts"], TONE)
    uneven = time.copy()
    uneven[500] += 0.3 * (time[1] - time[0])
    with pytest.raises(ValueError, match="not evenly spaced"):
        analyze(uneven, record, TONE)
    with pytest.raises(ValueError, match="do not rise"):
        analyze(time[::-1], record, TONE)


# wrdata files

def test_read_wrdata_two_vectors():
    data = read_wrdata(CASES / "wrdata_tone.txt")
    assert data.shape == (128, 4)
    assert np.array_equal(data[:, 0], data[:, 2])
    assert data[1, 0] == pytest.approx(7.8125e-10)

    single = analyze(data[:, 0], data[:, 1], TONE)
    assert single.amplitude == pytest.approx(0.125, abs=1e-6)
    assert single.thd_db == pytest.approx(-39.0309, abs=0.01)

    differential = analyze(data[:, 0], data[:, 1] - data[:, 3], TONE)
    assert differential.amplitude == pytest.approx(0.25, abs=1e-6)
    assert differential.vpp == pytest.approx(0.5, abs=1e-6)
    assert differential.thd_db == pytest.approx(-46.0206, abs=0.01)


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_garbled.txt", r"wrdata_garbled\.txt:4: not a line of numbers"),
        ("wrdata_ragged.txt", r"wrdata_ragged\.txt:6: 2 columns"),
        ("wrdata_nan.txt", r"wrdata_nan\.txt:3: value is not finite"),
        ("wrdata_empty.txt", r"wrdata_empty\.txt: empty file"),
        ("wrdata_absent.txt", r"wrdata_absent\.txt: no such file"),
    ],
)
def test_read_wrdata_rejects(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name)
