import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from locsine import spectrum

TONE = 20e6
STEPS = 16
CODES = range(16)
TARGET_VPP = 0.2

# held states of the transconductor over one period: levels 0 to 4 and back, then the same negated
SEQUENCE = (0, 1, 2, 3, 4, 3, 2, 1, 0, -1, -2, -3, -4, -3, -2, -1)
STATES = ("0", "1", "2", "3", "4", "-1", "-2", "-3", "-4")

# integration grid and record
POINTS = 32
SETTLE_PERIODS = 40
PERIODS = 8
HARMONICS = range(2, 18)


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Cubic:
    """i = a1 v + a2 v^2 + a3 v^3 about the operating point."""
    a1: float
    a2: float
    a3: float

    def normalized(self, value):
        return value + (self.a2 / self.a1) * value**2 + (self.a3 / self.a1) * value**3


@dataclass(frozen=True)
class Code:
    code: int
    f0: float
    q: float
    gain: float
    unit: Cubic


@dataclass(frozen=True)
class Fold:
    """Fold node of one integrator, in currents normalized to the driving units' transconductance.

        tau dw/dt = s - T(w) - gamma w,   T(w) = w + t3 w^3 + ...

    s is the net current into the node, T the common gates' current to the integrating capacitor."""
    gamma: float
    tau: float
    t3: float

    def through(self, w):
        """T(w). A compressing cubic is taken as a tanh with the same third-order term, which stays
        monotonic where the signal runs past the range of the fit."""
        if self.t3 < 0.0:
            limit = 1 / math.sqrt(-3 * self.t3)
            return limit * np.tanh(w / limit)
        return w + self.t3 * w**3


@dataclass(frozen=True)
class Steps:
    """Step currents of one period from the clocked transconductor, and the held full-scale current."""
    code: int
    full: float
    currents: tuple


@dataclass(frozen=True)
class Parameters:
    corner: str
    source: str
    reference: float
    held: dict
    codes: dict
    buffer_gain: float
    buffer: Cubic
    noise_vrms: float
    steps: Steps
    folds: dict


@dataclass(frozen=True)
class Figures:
    code: int
    reference: float
    vpp: float
    amplitude_db: float
    thd_db: float
    sfdr_db: float
    sinad_db: float
    harmonics_dbc: dict


def _number(value, where, positive=False, nonzero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{where} is not finite")
    if positive and value <= 0.0:
        raise ParameterError(f"{where} must be positive, got {value!r}")
    if nonzero and value == 0.0:
        raise ParameterError(f"{where} must not be zero")
    return value


def _field(table, name, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where} must be a table")
    if name not in table:
        raise ParameterError(f"{where} has no {name}")
    return table[name]


def _cubic(table, where, gain_name="a1"):
    return Cubic(_number(_field(table, gain_name, where), f"{where}.{gain_name}", positive=True),
                 _number(_field(table, "a2", where), f"{where}.a2"),
                 _number(_field(table, "a3", where), f"{where}.a3"))


def _clocked(data, name):
    table = _field(data, "steps", name)
    code = _field(table, "code", f"{name}: steps")
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise ParameterError(f"{name}: steps.code must be an integer 0 to 15, got {code!r}")
    currents = _field(table, "currents_a", f"{name}: steps")
    if not isinstance(currents, list) or len(currents) != STEPS:
        raise ParameterError(f"{name}: steps.currents_a must hold {STEPS} currents")
    currents = tuple(_number(value, f"{name}: steps.currents_a[{index}]") for index, value in enumerate(currents))
    if not currents[4] * currents[12] < 0.0:
        raise ParameterError(f"{name}: the steps at the two peaks must carry currents of opposite sign")
    steps_table = Steps(code, _number(_field(table, "full_scale_a", f"{name}: steps"), f"{name}: steps.full_scale_a",
                                      positive=True), currents)

    table = _field(data, "folds", name)
    folds = {}
    for node in ("x", "y"):
        where = f"{name}: folds.{node}"
        row = _field(table, node, f"{name}: folds")
        folds[node] = Fold(_number(_field(row, "gamma", where), f"{where}.gamma"),
                           _number(_field(row, "tau_s", where), f"{where}.tau_s", positive=True),
                           _number(_field(row, "t3", where), f"{where}.t3"))
        if folds[node].gamma <= -1.0:
            raise ParameterError(f"{where}.gamma must be above -1")
    return steps_table, folds


def parse(data, name="parameters", complete=True):
    """complete=False lets the clocked steps and the folds be missing, for the amplitude at each code."""
    if not isinstance(data, dict):
        raise ParameterError(f"{name}: not a table of parameters")
    corner = _field(data, "corner", name)
    source = _field(data, "source", name)
    if not isinstance(corner, str) or not corner:
        raise ParameterError(f"{name}: corner must be a name")
    if source not in ("schematic", "extracted"):
        raise ParameterError(f"{name}: source must be schematic or extracted, got {source!r}")
    reference = _number(_field(data, "reference_v", name), f"{name}: reference_v", positive=True)

    held_table = _field(data, "held_state_currents_a", name)
    if not isinstance(held_table, dict) or set(held_table) != set(STATES):
        raise ParameterError(f"{name}: held_state_currents_a must hold exactly the states {', '.join(STATES)}")
    held = {int(state): _number(held_table[state], f"{name}: held state {state}") for state in STATES}
    if not held[4] * held[-4] < 0.0:
        raise ParameterError(f"{name}: held states 4 and -4 must carry currents of opposite sign")

    rows = _field(data, "codes", name)
    if not isinstance(rows, list):
        raise ParameterError(f"{name}: codes must be a list")
    codes = {}
    for index, row in enumerate(rows):
        where = f"{name}: codes[{index}]"
        code = _field(row, "code", where)
        if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
            raise ParameterError(f"{where}: code must be an integer 0 to 15, got {code!r}")
        if code in codes:
            raise ParameterError(f"{where}: code {code} appears twice")
        codes[code] = Code(code,
                           _number(_field(row, "f0_hz", where), f"{where}.f0_hz", positive=True),
                           _number(_field(row, "q", where), f"{where}.q", positive=True),
                           _number(_field(row, "gain", where), f"{where}.gain", positive=True),
                           _cubic(_field(row, "unit", where), f"{where}.unit"))
    if not codes:
        raise ParameterError(f"{name}: no codes")

    if not complete and "steps" not in data and "folds" not in data:
        steps_table, folds = None, None
    else:
        steps_table, folds = _clocked(data, name)

    buffer = _field(data, "buffer", name)
    buffer_gain = _number(_field(buffer, "gain", f"{name}: buffer"), f"{name}: buffer.gain", positive=True)
    noise = _number(_field(data, "noise_vrms", name), f"{name}: noise_vrms")
    if noise < 0.0:
        raise ParameterError(f"{name}: noise_vrms must not be negative")
    return Parameters(corner, source, reference, held, codes, buffer_gain, _cubic(buffer, f"{name}: buffer"), noise,
                      steps_table, folds)


def load(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: cannot read ({error})") from None
    try:
        data = json.loads(text, parse_constant=lambda word: word)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return parse(data, str(path))


def dump(parameters):
    """The JSON text that parse and load read back."""
    return json.dumps({
        "corner": parameters.corner,
        "source": parameters.source,
        "reference_v": parameters.reference,
        "held_state_currents_a": {state: parameters.held[int(state)] for state in STATES},
        "codes": [{"code": row.code, "f0_hz": row.f0, "q": row.q, "gain": row.gain,
                   "unit": {"a1": row.unit.a1, "a2": row.unit.a2, "a3": row.unit.a3}}
                  for row in sorted(parameters.codes.values(), key=lambda row: row.code)],
        "buffer": {"gain": parameters.buffer_gain, "a1": parameters.buffer.a1,
                   "a2": parameters.buffer.a2, "a3": parameters.buffer.a3},
        "noise_vrms": parameters.noise_vrms,
        "steps": {"code": parameters.steps.code, "full_scale_a": parameters.steps.full,
                  "currents_a": list(parameters.steps.currents)},
        "folds": {node: {"gamma": fold.gamma, "tau_s": fold.tau, "t3": fold.t3}
                  for node, fold in parameters.folds.items()},
    }, indent=1) + "\n"


def ideal_held(scale=1.0):
    """Held-state currents of exact sine weights, level j at sin(j pi/8)."""
    return {state: math.copysign(scale * math.sin(abs(state) * math.pi / 8), state) for state in map(int, STATES)}


def steps(held, reference):
    """The 16 input levels of one period, in volts of the reference pair: the held currents over
    the current at full level."""
    full = (held[4] - held[-4]) / 2
    return np.array([reference * held[state] / full for state in SEQUENCE])


def clocked(parameters, reference=None, deviations=None):
    """The 16 input levels from the clocked step currents, in volts of the reference pair. deviations
    adds a current to each held state (the keys of STATES), and may hold arrays over samples."""
    reference = parameters.reference if reference is None else reference
    currents = np.array(parameters.steps.currents)
    if deviations is not None:
        currents = currents + np.stack([np.asarray(deviations[str(state)], float) for state in SEQUENCE], axis=-1)
    return reference * currents / parameters.steps.full


def fit_biquad(frequency, magnitude):
    """f0, Q and dc gain of a lowpass biquad from the magnitude of its response, using the lowest
    point and the peak."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 5:
        raise ValueError("a response needs matching frequency and magnitude vectors of 5 points or more")
    if not (np.all(np.isfinite(magnitude)) and np.all(magnitude > 0) and np.all(np.diff(frequency) > 0)):
        raise ValueError("a response needs rising frequencies and positive, finite magnitudes")
    peak = int(np.argmax(magnitude))
    if not 0 < peak < magnitude.size - 1:
        raise ValueError("the response peaks at the edge of the sweep")

    # parabola through the three points around the peak, on a log frequency axis
    low, middle, high = np.log(magnitude[peak - 1:peak + 2])
    shift = 0.5 * (low - high) / (low - 2 * middle + high)
    peak_frequency = frequency[peak] * math.exp(shift * math.log(frequency[peak + 1] / frequency[peak]))
    peak_magnitude = math.exp(middle - 0.25 * (low - high) * shift)

    # |H| peaks at f0 sqrt(1 - 1/2Q^2) with K Q / sqrt(1 - 1/4Q^2)
    gain = magnitude[0]
    for _ in range(20):
        ratio = peak_magnitude / gain
        if ratio <= 1.0:
            raise ValueError("the response has no resonant peak")
        q = math.sqrt((ratio**2 + math.sqrt(ratio**4 - ratio**2)) / 2)
        f0 = peak_frequency / math.sqrt(1 - 1 / (2 * q * q))
        lowest = frequency[0] / f0
        gain = magnitude[0] * abs(complex(1 - lowest**2, lowest / q))
    return f0, q, gain


def response(f0, q, gain, frequency):
    """H(j 2 pi f) = K w0^2 / (s^2 + s w0/Q + w0^2)."""
    ratio = np.asarray(frequency, float) / f0
    return gain / (1 - ratio**2 + 1j * ratio / q)


def simulate(levels, f0, q, gain, cubic=(0.0, 0.0), folds=None, tone=TONE, points=POINTS,
             settle=SETTLE_PERIODS, periods=PERIODS):
    """Node y of the biquad driven by held levels, one a clock step, sampled points times a step over
    the last periods. Every argument may be an array over samples; levels has the steps last.

        dx/dt = w0 (sx + T(wx) - lx),   sx = K u - F(x)/Q - F(y)
        dy/dt = w0 (sy + T(wy) - ly),   sy = F(x)
        F(v)  = v + h2 v^2 + h3 v^3, the unit transconductor normalized to its own gm

    GmB and GmC take x and GmD takes y, so the units' cubic acts on the node that drives each of them.
    Each fold node w follows its net current s through its pole (Fold), and l does the same with the
    common gates taken as linear. The fitted H(s) already holds the folds' linear response, so only
    T(w) - l, the common gates' own distortion, is added to s."""
    levels = np.asarray(levels, float)
    omega = 2 * np.pi * np.asarray(f0, float)
    damping = 1 / np.asarray(q, float)
    gain = np.asarray(gain, float)
    h2, h3 = (np.asarray(term, float) for term in cubic)
    fold_x, fold_y = (folds["x"], folds["y"]) if folds else (None, None)

    def unit(value):
        return value + h2 * value**2 + h3 * value**3

    def node(fold, net, w, linear):
        if fold is None:
            return net, 0.0, 0.0
        through = fold.through(w)
        return (net + through - linear, (net - through - fold.gamma * w) / fold.tau,
                (net - (1 + fold.gamma) * linear) / fold.tau)

    def slope(state, u):
        x, y, wx, lx, wy, ly = state
        ix, dwx, dlx = node(fold_x, gain * u - damping * unit(x) - unit(y), wx, lx)
        iy, dwy, dly = node(fold_y, unit(x), wy, ly)
        return (omega * ix, omega * iy, dwx, dlx, dwy, dly)

    def moved(state, rate, step):
        return tuple(value + step * change for value, change in zip(state, rate))

    shape = np.broadcast_shapes(levels.shape[:-1], omega.shape, damping.shape, gain.shape, h2.shape, h3.shape)
    state = tuple(np.zeros(shape) for _ in range(6))
    h = 1 / (tone * STEPS * points)
    record = np.empty(shape + (periods * STEPS * points,))
    kept = 0
    for period in range(settle + periods):
        for step in range(STEPS):
            u = levels[..., step]
            for _ in range(points):
                if period >= settle:
                    record[..., kept] = state[1]
                    kept += 1
                k1 = slope(state, u)
                k2 = slope(moved(state, k1, h / 2), u)
                k3 = slope(moved(state, k2, h / 2), u)
                k4 = slope(moved(state, k3, h), u)
                state = tuple(value + h / 6 * (a + 2 * b + 2 * c + d)
                              for value, a, b, c, d in zip(state, k1, k2, k3, k4))
    return np.arange(record.shape[-1]) * h, record


def buffered(node, gain, cubic):
    return gain * cubic.normalized(node)


def harmonics_dbc(time, record, orders=HARMONICS, tone=TONE):
    """Each harmonic's level against the tone in a record of whole periods."""
    count = round((time[1] - time[0]) * time.size * tone)
    power = np.abs(np.fft.rfft(record)) ** 2
    return {order: 10 * math.log10(power[order * count] / power[count]) if power[order * count] > 0 else -math.inf
            for order in orders}


def figures(parameters, code, reference=None, levels=None):
    """Amplitude, THD over harmonics 2 to 17, SFDR and SINAD with the output noise, at one code."""
    reference = parameters.reference if reference is None else reference
    if levels is None:
        levels = clocked(parameters, reference)
    return sampled_figures(parameters, code, np.asarray(levels, float)[np.newaxis], reference)[0]


def amplitudes(parameters, reference=None):
    """Output amplitude (Vpp) at every code that has parameters, the units taken as linear."""
    codes = sorted(parameters.codes)
    rows = [parameters.codes[code] for code in codes]
    levels = steps(parameters.held, parameters.reference if reference is None else reference)
    time, node = simulate(levels, np.array([row.f0 for row in rows]), np.array([row.q for row in rows]),
                          np.array([row.gain for row in rows]), settle=SETTLE_PERIODS // 2, periods=1)
    fundamental = np.abs(np.fft.rfft(node, axis=-1)[:, 1]) * 2 / node.shape[-1]
    return dict(zip(codes, 2 * fundamental * parameters.buffer_gain))


def peak_code(parameters, reference=None):
    found = amplitudes(parameters, reference)
    return max(found, key=found.get)


def sampled_figures(parameters, code, levels, reference=None):
    """figures at one code for every row of levels (samples, 16), simulated together."""
    if code not in parameters.codes:
        raise ParameterError(f"{parameters.corner}: no parameters for code {code}")
    row = parameters.codes[code]
    levels = np.asarray(levels, float)
    if levels.ndim != 2 or levels.shape[1] != STEPS:
        raise ParameterError(f"{parameters.corner}: levels must have shape (samples, {STEPS}), got {levels.shape}")
    unit = (row.unit.a2 / row.unit.a1, row.unit.a3 / row.unit.a1)
    time, node = simulate(levels, row.f0, row.q, row.gain, unit, parameters.folds)
    found = []
    for output in buffered(node, parameters.buffer_gain, parameters.buffer):
        tone = spectrum.analyze(time, output, TONE)
        distortion = tone.amplitude**2 / 2 * 10 ** (-tone.sinad_db / 10)
        sinad = 10 * math.log10(tone.amplitude**2 / 2 / (distortion + parameters.noise_vrms**2))
        found.append(Figures(code, parameters.reference if reference is None else reference, tone.vpp,
                             20 * math.log10(tone.vpp / TARGET_VPP), tone.thd_db, tone.sfdr_db, sinad,
                             harmonics_dbc(time, output)))
    return found
