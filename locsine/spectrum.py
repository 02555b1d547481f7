import math
import operator
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# a record may miss a whole number of periods by this share of one sample step
WHOLE_TOLERANCE = 1e-3
# sample steps may differ from their mean by this share
UNIFORM_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Spectrum:
    periods: int
    amplitude: float
    vpp: float
    thd_db: float
    sfdr_db: float
    sinad_db: float
    skirt_dbc: float


def _count(value, name):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a positive integer, got {value!r}")
    try:
        count = operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be a positive integer, got {value!r}") from None
    if count < 1:
        raise ValueError(f"{name} must be a positive integer, got {count}")
    return count


def _harmonics(harmonics):
    orders = set()
    for order in harmonics:
        if isinstance(order, bool):
            raise ValueError(f"harmonic order must be an integer of 2 or more, got {order!r}")
        try:
            value = operator.index(order)
        except TypeError:
            raise ValueError(f"harmonic order must be an integer of 2 or more, got {order!r}") from None
        if value < 2:
            raise ValueError(f"harmonic order must be an integer of 2 or more, got {value}")
        orders.add(value)
    return sorted(orders)


def _frequency(frequency):
    try:
        value = float(frequency)
    except (TypeError, ValueError):
        raise ValueError(f"frequency must be a positive number, got {frequency!r}") from None
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"frequency must be a positive number, got {frequency!r}")
    return value


def _vector(values, name):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} are not real numbers: {error}") from None
    if vector.ndim != 1:
        raise ValueError(f"{name} must be a 1-D record, got shape {vector.shape}")
    if not np.all(np.isfinite(vector)):
        bad = int(np.flatnonzero(~np.isfinite(vector))[0])
        raise ValueError(f"{name} are not finite (first at index {bad})")
    return vector


def _record(time, samples):
    """Both vectors checked, and the sample step of a uniform, rising time axis."""
    time, samples = _vector(time, "times"), _vector(samples, "samples")
    if time.size != samples.size:
        raise ValueError(f"{time.size} times for {samples.size} samples")
    if time.size < 2:
        raise ValueError(f"a record needs at least 2 samples, got {time.size}")
    step = (time[-1] - time[0]) / (time.size - 1)
    if not step > 0.0:
        raise ValueError("times do not rise")
    worst = int(np.argmax(np.abs(np.diff(time) - step)))
    if abs(time[worst + 1] - time[worst] - step) > UNIFORM_TOLERANCE * step:
        raise ValueError(f"samples are not evenly spaced (step {time[worst + 1] - time[worst]:g} after index {worst}, "
                         f"mean step {step:g})")
    return time, samples, step


def _ratio_db(numerator, denominator):
    if denominator == 0.0:
        return math.inf if numerator > 0.0 else math.nan
    if numerator == 0.0:
        return -math.inf
    return 10.0 * math.log10(numerator / denominator)


def analyze(time, samples, frequency, harmonics=range(2, 18)):
    """Tone, THD, SFDR and SINAD of a record that holds a whole number of periods of frequency."""
    frequency = _frequency(frequency)
    orders = _harmonics(harmonics)
    time, record, step = _record(time, samples)

    length = record.size
    spanned = length * step * frequency
    count = round(spanned)
    if count < 1 or abs(spanned - count) > WHOLE_TOLERANCE * step * frequency:
        raise ValueError(f"record of {length} samples spans {spanned:.6g} periods of {frequency:g} Hz, "
                         f"not a whole number")

    nyquist = length / 2
    if count >= nyquist:
        raise ValueError(f"record of {length} samples is too short for {count} periods "
                         f"(needs more than {2 * count} samples)")
    for order in orders:
        if order * count >= nyquist:
            raise ValueError(f"harmonic {order} lies in bin {order * count}, at or above Nyquist "
                             f"(bin {length / 2:g} for {length} samples)")

    # one-sided power per bin, the Nyquist bin of an even record has no mirror
    bins = np.fft.rfft(record)
    power = 2.0 * np.abs(bins) ** 2 / length**2
    power[0] /= 2.0
    if length % 2 == 0:
        power[-1] /= 2.0

    fundamental = float(power[count])
    distortion = float(sum(power[order * count] for order in orders))
    others = power.copy()
    others[0] = 0.0
    others[count] = 0.0
    spur = float(others.max())
    residue = float(others.sum())

    # settling and other non-periodic content shows up between the tone's multiples
    between = others.copy()
    between[::count] = 0.0
    skirt = float(between.max())

    amplitude = math.sqrt(2.0 * fundamental)
    return Spectrum(
        periods=count,
        amplitude=amplitude,
        vpp=2.0 * amplitude,
        thd_db=_ratio_db(distortion, fundamental),
        sfdr_db=_ratio_db(fundamental, spur),
        sinad_db=_ratio_db(fundamental, residue),
        skirt_dbc=_ratio_db(skirt, fundamental),
    )


def periods(time, signal, frequency, start=-math.inf):
    """Every whole period of a uniform record that begins at or after start, counted back from its end,
    as (times, samples) pairs in time order."""
    frequency = _frequency(frequency)
    time, signal, step = _record(time, signal)
    points = 1.0 / (frequency * step)
    whole = round(points)
    if whole < 2 or abs(points - whole) > WHOLE_TOLERANCE:
        raise ValueError(f"the sample step {step:g} s does not divide the period {1 / frequency:g} s "
                         f"({points:.6g} samples a period)")
    first = int(np.searchsorted(time, start - UNIFORM_TOLERANCE * step))
    count = (time.size - first) // whole
    begin = time.size - count * whole
    return [(time[at:at + whole], signal[at:at + whole]) for at in range(begin, time.size, whole)]


def window(time, signal, frequency, count, start=-math.inf):
    """The last count whole periods of a uniform record, all of them at or after start."""
    count = _count(count, "count")
    pieces = periods(time, signal, frequency, start)
    if len(pieces) < count:
        raise ValueError(f"the record holds {len(pieces)} whole periods after {start:g} s, fewer than {count}")
    chosen = pieces[-count:]
    return np.concatenate([times for times, _ in chosen]), np.concatenate([samples for _, samples in chosen])


def read_wrdata(path):
    path = Path(path)
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            lines = stream.readlines()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    rows = []
    width = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a line of numbers: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: value is not finite: {line.strip()[:60]!r}")
        if width is None:
            width = len(row)
        elif len(row) != width:
            raise ValueError(f"{path}:{number}: {len(row)} columns where earlier lines have {width}")
        rows.append(row)

    if not rows:
        raise ValueError(f"{path}: empty file")
    return np.array(rows, dtype=float)
