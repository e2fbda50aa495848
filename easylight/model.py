# ============================================================================
# model.py - fits of the channel model to transistor runs
# ============================================================================

from dataclasses import dataclass

import numpy as np

from easylight import ExtractionError, read_wrdata

F_REFERENCE = 100e6     # Hz, where the transimpedance is read
FIT_DROP_DB = 6.0       # the pole fit runs up to this drop below the reference
FIT_POINTS  = 200
GRID        = 41        # points a side in each round of the pole search
ROUNDS      = 8


@dataclass
class PolePair:
    zt: float           # ohm, at F_REFERENCE
    f_natural: float    # Hz
    damping: float
    rms_error_db: float  # of the fit over its band


# ---------------------------------------------------------------- input

def load_response(path):
    """Frequency and complex response of an ac wrdata file (frequency, re, im)."""
    names, data = read_wrdata(path)
    if data.shape[1] != 3:
        raise ExtractionError(f"{path}: need frequency, real and imaginary columns, "
                              f"found {data.shape[1]} columns")
    if names and names[0] != "frequency":
        raise ExtractionError(f"{path}: first column is {names[0]!r}, not frequency")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ExtractionError(f"{path}: frequency does not rise from above 0 Hz")
    return frequency, data[:, 1] + 1j * data[:, 2]


def product(responses):
    """Cascade of block responses taken on one frequency grid."""
    frequency = responses[0][0]
    total = np.ones(frequency.size, dtype=complex)
    for f, h in responses:
        if f.shape != frequency.shape or not np.allclose(f, frequency, rtol=1e-9):
            raise ExtractionError("block responses are not on one frequency grid")
        total = total * h
    return frequency, total


# ---------------------------------------------------------------- bandwidth

def reference_gain(frequency, magnitude, f_reference=F_REFERENCE):
    if not frequency[0] <= f_reference <= frequency[-1]:
        raise ExtractionError(f"the response does not reach {f_reference:.3g} Hz")
    return float(np.exp(np.interp(np.log(f_reference), np.log(frequency), np.log(magnitude))))


def bandwidth(frequency, magnitude, f_reference=F_REFERENCE, drop_db=3.0):
    """Highest frequency where the magnitude falls through drop_db below its
    value at f_reference, interpolated in log frequency and dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ExtractionError("the magnitude holds zero, negative or non-finite values")
    level = 20 * np.log10(magnitude / reference_gain(frequency, magnitude, f_reference))
    above = level > -drop_db
    falls = np.nonzero(above[:-1] & ~above[1:] & (frequency[1:] > f_reference))[0]
    if falls.size == 0:
        raise ExtractionError(f"the response never falls {drop_db:g} dB above {f_reference:.3g} Hz")
    i = falls[-1]
    x = np.log(frequency[i:i + 2])
    return float(np.exp(np.interp(-drop_db, level[i:i + 2][::-1], x[::-1])))


def step_bandwidth(time, volts, f_reference=F_REFERENCE, points=4000):
    """-3 dB bandwidth of a system from its response to a step.

    The response differenced sample by sample is the impulse response of the
    sampled system, and its transform is taken directly on a fine grid.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.size < 16 or time.shape != volts.shape:
        raise ExtractionError("step record is too short or ragged")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise ExtractionError("step record is not uniformly sampled")
    impulse = np.diff(volts)
    if not np.any(impulse):
        raise ExtractionError("step record never moves")
    nyquist = 0.5 / steps.mean()
    frequency = np.geomspace(f_reference / 2, nyquist / 2, points)
    kernel = np.exp(-2j * np.pi * np.outer(frequency, time[1:] - time[0]))
    magnitude = np.abs(kernel @ impulse)
    return bandwidth(frequency, magnitude, f_reference)


# ---------------------------------------------------------------- pole pair

def pole_pair_response(frequency, f_natural, damping):
    s = 1j * np.asarray(frequency) / f_natural
    return 1.0 / (s * s + 2 * damping * s + 1)


def fit_pole_pair(frequency, response, f_reference=F_REFERENCE, drop_db=FIT_DROP_DB):
    """Gain and a pole pair fitted in dB to the magnitude, on a linear grid
    from f_reference to where it has fallen drop_db below its value there.

    The search walks a shrinking grid of natural frequency and damping, so
    the result does not depend on a start value.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    zt = reference_gain(frequency, magnitude, f_reference)
    top = bandwidth(frequency, magnitude, f_reference, drop_db)
    if np.count_nonzero((frequency >= f_reference) & (frequency <= top)) < 8:
        raise ExtractionError("fewer than 8 frequencies between the reference and the fit's end")

    # A linear grid weighs the peaking and the roll-off, where the bandwidth
    # is decided, rather than the flat decades below them.
    f = np.linspace(f_reference, top, FIT_POINTS)
    target = np.interp(np.log(f), np.log(frequency), 20 * np.log10(magnitude / zt))

    def error(f_natural, damping):
        model = 20 * np.log10(np.abs(pole_pair_response(f, f_natural, damping)))
        return np.sqrt(np.mean((model - target) ** 2))

    log_f, zeta = np.log(top), 0.7
    span_f, span_zeta = np.log(20.0), 0.69
    for _ in range(ROUNDS):
        log_grid = log_f + np.linspace(-span_f, span_f, GRID)
        zeta_grid = np.clip(zeta + np.linspace(-span_zeta, span_zeta, GRID), 0.05, 3.0)
        errors = np.array([[error(np.exp(a), b) for b in zeta_grid] for a in log_grid])
        i, j = np.unravel_index(np.argmin(errors), errors.shape)
        log_f, zeta = log_grid[i], zeta_grid[j]
        span_f, span_zeta = 4 * span_f / GRID, 4 * span_zeta / GRID

    return PolePair(zt=zt, f_natural=float(np.exp(log_f)), damping=float(zeta),
                    rms_error_db=float(error(np.exp(log_f), zeta)))


# ---------------------------------------------------------------- limiting

def rising_part(current, *columns):
    """The samples from the last minimum of the input current onwards, which
    must rise throughout, with the same samples of each other column."""
    current = np.asarray(current, dtype=float)
    start = current.size - 1 - int(np.argmin(current[::-1]))
    if current.size - start < 8 or np.any(np.diff(current[start:]) <= 0):
        raise ExtractionError("the input current does not rise steadily after its minimum")
    return current[start:], [np.asarray(column, dtype=float)[start:] for column in columns]


def fit_limits(current, volts, zt):
    """Output limits of a tanh limiter from a DC transfer.

    The curve is centred on its 0 V crossing. Each side's limit is the one
    that best fits v = V tanh(zt (i - i0) / V) on that side, searched on a
    grid up to twice the largest output of that side.
    """
    current = np.asarray(current, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if current.size < 8 or np.any(np.diff(current) <= 0):
        raise ExtractionError("DC transfer needs at least 8 points of rising input")
    if not (volts.min() < 0 < volts.max()):
        raise ExtractionError("DC transfer does not cross 0 V")
    if volts[0] > volts[-1]:
        raise ExtractionError("DC transfer falls with the input, so its sign is swapped")
    k = int(np.nonzero(np.diff(np.sign(volts)) > 0)[0][0])
    centre = current[k] - volts[k] * (current[k + 1] - current[k]) / (volts[k + 1] - volts[k])

    limits = []
    for side in (volts >= 0, volts < 0):
        x, v = current[side] - centre, np.abs(volts[side])
        candidates = np.linspace(0.01, 2.0, 400) * v.max()
        costs = [np.sum((c * np.tanh(zt * np.abs(x) / c) - v) ** 2) for c in candidates]
        limits.append(float(candidates[int(np.argmin(costs))]))
    return centre, limits[0], limits[1]


@dataclass
class InputRange:
    centre: float       # A, input where the output crosses 0 V
    positive: float     # A, net input current the stage holds above the centre
    negative: float     # A, and below it
    node_high: float    # V, input node rise at the top of the sweep
    node_low: float     # V, input node fall at the bottom of the sweep


def input_range(current, volts, node, hold=10e-3):
    """Range of the input stage from a transfer that also records the input
    node: the stage holds the node within `hold` of its level at the centre,
    and lets it go beyond the range."""
    current = np.asarray(current, dtype=float)
    volts = np.asarray(volts, dtype=float)
    node = np.asarray(node, dtype=float)
    if not (current.shape == volts.shape == node.shape):
        raise ExtractionError("transfer columns differ in length")
    if not (volts.min() < 0 < volts.max()):
        raise ExtractionError("transfer does not cross 0 V")
    k = int(np.argmin(np.abs(volts)))
    centre, level = current[k], node[k]
    moved = np.abs(node - level) > hold
    below, above = moved[:k], moved[k:]
    if not below.any() or not above.any():
        raise ExtractionError("the input node stays put over the sweep, so the range is not found")
    low = current[:k][below].max()
    high = current[k:][above].min()
    return InputRange(centre=float(centre), positive=float(high - centre),
                      negative=float(centre - low), node_high=float(node[-1] - level),
                      node_low=float(level - node[0]))


# ---------------------------------------------------------------- offset

def offset_bound(samples):
    """The end of mean plus or minus 3 sigma that lies further from zero."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2 or not np.all(np.isfinite(samples)):
        raise ExtractionError("offset needs at least two finite samples")
    mean, sigma = samples.mean(), samples.std(ddof=1)
    return float(mean + np.copysign(3 * sigma, mean))
