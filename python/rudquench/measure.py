# ============================================================================
# measure.py   waveform measurements of the Rudquench benches
# ============================================================================

import math

import numpy as np

PORT_OHMS = 100.0


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if time.size < 4:
        raise MeasureError("trace has fewer than 4 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("trace holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def _window(time, value, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} is outside the trace")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 4:
        raise MeasureError("window holds fewer than 4 points")
    return time[keep], value[keep]


def resample(time, value, step, start=None, stop=None):
    time, value = _trace(time, value)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, value)


# ----------------------------------------------------------------------------
# Power and level
# ----------------------------------------------------------------------------

def dbm_from_peak(volts_peak, ohms=PORT_OHMS):
    volts_peak = np.asarray(volts_peak, dtype=float)
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(volts_peak ** 2 / (2.0 * ohms) / 1e-3)


def peak_from_dbm(dbm, ohms=PORT_OHMS):
    return math.sqrt(2.0 * ohms * 1e-3 * 10.0 ** (dbm / 10.0))


def average_power(time, current, volts, start, stop):
    """Mean of volts * current over [start, stop]; current drawn from the supply is positive."""
    time, current = _trace(time, current)
    t, i = _window(time, current, start, stop)
    return volts * np.trapezoid(i, t) / (t[-1] - t[0])


def settled_oscillation(time, tail, tank, port, start, stop, step):
    """Tail current, tank and port amplitudes, port power and frequency over a settled window.

    Amplitudes are half the peak-to-peak of the differential trace. The
    window must be read at the fixed step, whose trapezoidal slowing is taken
    out of the frequency.
    """
    time, tail = _trace(time, tail)
    _, tank = _trace(time, tank)
    _, port = _trace(time, port)
    fixed_step(time, start, stop, step)
    _, tail_in = _window(time, tail, start, stop)
    _, tank_in = _window(time, tank, start, stop)
    _, port_in = _window(time, port, start, stop)
    tank_peak = 0.5 * float(tank_in.max() - tank_in.min())
    port_peak = 0.5 * float(port_in.max() - port_in.min())
    if not (tank_peak > 0 and port_peak > 0):
        raise MeasureError("no oscillation in the window")
    simulated = frequency(time, tank, start, stop)
    return {
        "clamp_ma":    1e3 * float(np.mean(tail_in)),
        "tank_peak_v": tank_peak,
        "port_peak_v": port_peak,
        "port_dbm":    float(dbm_from_peak(port_peak)),
        "freq_ghz":    trapezoidal_true_frequency(simulated, step) / 1e9,
    }


def figure_differences(reference, other, names):
    """other less reference for each name; a name missing or not finite in either fails."""
    differences = {}
    for name in names:
        pair = [table.get(name) for table in (reference, other)]
        if any(value is None or not math.isfinite(float(value)) for value in pair):
            raise MeasureError(f"figure {name} missing or not finite: {pair}")
        differences[name] = float(pair[1]) - float(pair[0])
    return differences


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossing(time, value, level, edge="rise", after=None):
    """Time of the first crossing of level by value, by linear interpolation."""
    time, value = _trace(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    start = time[0] if after is None else after
    above = value >= level
    if edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    hits = hits[time[hits + 1] > start]
    if hits.size == 0:
        raise MeasureError(f"no {edge} through {level:g} after {start:g}")
    k = hits[0]
    fraction = (level - value[k]) / (value[k + 1] - value[k])
    found = time[k] + fraction * (time[k + 1] - time[k])
    return max(found, start)


def frequency(time, value, start, stop):
    """Mean frequency from the rising zero crossings of value in [start, stop]."""
    time, value = _trace(time, value)
    t, v = _window(time, value, start, stop)
    v = v - 0.5 * (v.max() + v.min())
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if rising.size < 3:
        raise MeasureError("fewer than 3 rising crossings in the window")
    edges = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    return (edges.size - 1) / (edges[-1] - edges[0])


def fixed_step(time, start, stop, step, tolerance=0.01):
    """Fails unless every step of time inside [start, stop] is step within tolerance."""
    time = np.asarray(time, dtype=float)
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 4:
        raise MeasureError("window holds fewer than 4 points")
    steps = np.diff(inside)
    worst_step = steps[np.argmax(np.abs(steps - step))]
    if abs(worst_step - step) > tolerance * step:
        raise MeasureError(f"step of {worst_step:.4g} s in a window read at {step:.4g} s")


def largest_step(time, start, stop):
    """Largest time step inside [start, stop]."""
    time = np.asarray(time, dtype=float)
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 4:
        raise MeasureError("window holds fewer than 4 points")
    return float(np.diff(inside).max())


def block_amplitude(time, value, start, stop, periods=2):
    """Largest amplitude of a sine fitted to consecutive blocks of whole periods.

    The frequency is read from the zero crossings of the window itself, and
    each block is fitted on its own samples, so a trace at a step too coarse
    to interpolate still gives its amplitude.
    """
    time, value = _trace(time, value)
    t, v = _window(time, value, start, stop)
    carrier = frequency(time, value, start, stop)
    omega = 2.0 * np.pi * carrier
    span = periods / carrier
    amplitudes = []
    edge = start
    while edge + span <= stop:
        keep = (t >= edge) & (t < edge + span)
        if np.count_nonzero(keep) < 6:
            raise MeasureError(f"fewer than 6 points in a block of {periods} periods")
        block = t[keep]
        basis = np.column_stack([np.cos(omega * block), np.sin(omega * block),
                                 np.ones_like(block)])
        (a, b, _), *_ = np.linalg.lstsq(basis, v[keep], rcond=None)
        amplitudes.append(math.hypot(a, b))
        edge += span
    if not amplitudes:
        raise MeasureError("window is shorter than one block")
    return max(amplitudes)


def trapezoidal_true_frequency(simulated, step):
    """Frequency of an LC oscillator whose trapezoidal simulation at a fixed step ran at simulated.

    The trapezoidal rule maps a pole at j omega to one of angle
    2 atan(omega step / 2) a step, so the simulated oscillator runs slow.
    """
    x = math.pi * simulated * step
    if not (simulated > 0 and step > 0 and x < 0.5 * math.pi):
        raise MeasureError(f"no true frequency for {simulated:g} Hz at a {step:g} s step")
    return math.tan(x) / (math.pi * step)


def trapezoidal_simulated_frequency(true, step):
    """Inverse of trapezoidal_true_frequency."""
    if not (true > 0 and step > 0):
        raise MeasureError(f"no simulated frequency for {true:g} Hz at a {step:g} s step")
    return math.atan(math.pi * true * step) / (math.pi * step)


# ----------------------------------------------------------------------------
# Envelope and phase
# ----------------------------------------------------------------------------

def envelope(time, value, carrier, periods=2, oversample=32):
    """Peak envelope by I/Q demodulation at the carrier, averaged over whole periods."""
    time, value = _trace(time, value)
    if carrier <= 0:
        raise MeasureError("carrier frequency must be positive")
    step = 1.0 / (carrier * oversample)
    grid, v = resample(time, value, step)
    width = periods * oversample
    if grid.size < 2 * width:
        raise MeasureError("trace is shorter than the envelope filter")
    phasor = v * np.exp(-2j * np.pi * carrier * grid)
    kernel = np.ones(width) / width
    baseband = np.convolve(phasor, kernel, mode="same")
    return grid, 2.0 * np.abs(baseband)


def phase_fit(time, value, carrier, start, span):
    """Least-squares fit of A cos(2 pi f t + phase) + offset; returns (A, phase in degrees)."""
    time, value = _trace(time, value)
    t, v = _window(time, value, start, start + span)
    omega = 2.0 * np.pi * carrier
    basis = np.column_stack([np.cos(omega * t), np.sin(omega * t), np.ones_like(t)])
    (a, b, _), *_ = np.linalg.lstsq(basis, v, rcond=None)
    return math.hypot(a, b), math.degrees(math.atan2(-b, a))


def wrap_degrees(angle):
    """Angle folded into (-180, 180]."""
    folded = math.fmod(angle + 180.0, 360.0)
    if folded <= 0:
        folded += 360.0
    return folded - 180.0


def phase_steps(phases):
    """Steps between consecutive phases, each folded into (-90, 270] about the nominal 90."""
    if len(phases) < 2:
        raise MeasureError("phase steps need at least two bursts")
    return [wrap_degrees(b - a - 90.0) + 90.0 for a, b in zip(phases[:-1], phases[1:])]


def circular_mean(angles):
    if len(angles) == 0:
        raise MeasureError("no angles to average")
    radians = np.radians(angles)
    return math.degrees(math.atan2(np.mean(np.sin(radians)), np.mean(np.cos(radians))))


# ----------------------------------------------------------------------------
# Burst judgement
# ----------------------------------------------------------------------------

def coherent_count(steps, powers_dbm, step_nominal=90.0, step_tolerance=25.0, power_min=0.0):
    """Bursts after the reference whose step from the previous one and power both hold."""
    if len(steps) != len(powers_dbm):
        raise MeasureError("one step and one power are needed for each judged burst")
    count = 0
    for step, power in zip(steps, powers_dbm):
        if abs(step - step_nominal) <= step_tolerance and power >= power_min:
            count += 1
    return count


def is_coherent(offset, settled, power_dbm, tolerance=25.0, power_min=0.0):
    """A burst against its own cycle's input: within tolerance of the settled offset and loud enough."""
    return abs(wrap_degrees(offset - settled)) <= tolerance and power_dbm >= power_min


def cycles_between(start, last_change, period):
    """Quench cycles from an edge to a later event, counting a started cycle as whole."""
    if last_change < start:
        raise MeasureError("event lies before the start edge")
    return math.ceil((last_change - start) / period - 1e-9)


# ----------------------------------------------------------------------------
# Ramp knees
# ----------------------------------------------------------------------------

def period_mean(time, value, period):
    """Mean of a piecewise-linear trace over one period centred on each point.

    A mean over one carrier period removes every harmonic of the carrier, so
    the tail current keeps only what the quench sets. Near either end of the
    trace the window is cut to the part inside it.
    """
    time, value = _trace(time, value)
    if not (math.isfinite(period) and 0 < period < time[-1] - time[0]):
        raise MeasureError(f"a period of {period} s does not fit the trace")
    slopes = np.diff(value) / np.diff(time)
    steps = np.diff(time)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * steps)))

    def integral(at):
        k = np.clip(np.searchsorted(time, at, side="right") - 1, 0, time.size - 2)
        lead = at - time[k]
        return area[k] + value[k] * lead + 0.5 * slopes[k] * lead ** 2

    low = np.maximum(time - 0.5 * period, time[0])
    high = np.minimum(time + 0.5 * period, time[-1])
    return (integral(high) - integral(low)) / (high - low)


def ramp_knees(time, current, start, stop, ratio=5.0, smooth=1e-9):
    """Breakpoint and end of the slow segment of a dual-slope ramp.

    The slope is taken over a sliding window of width smooth, and a sample is
    fast where the slope reaches the fast slope divided by ratio. The slow
    segment is the longest run of slow samples with fast samples on both
    sides, so a short pause in a soft start is not taken for it.
    Returns (t_break, i_break, t_end, i_end, fast_slope, slow_slope).
    """
    time, current = _trace(time, current)
    step = smooth / 10.0
    grid, i = resample(time, current, step, start, stop)
    lag = 10
    if grid.size < 4 * lag:
        raise MeasureError("ramp window too short for the slope filter")
    slope = (i[lag:] - i[:-lag]) / (grid[lag:] - grid[:-lag])
    mid = 0.5 * (grid[lag:] + grid[:-lag])
    fast = np.percentile(slope, 98)
    if fast <= 0:
        raise MeasureError("ramp does not rise")
    high = slope >= fast / ratio
    if not high.any():
        raise MeasureError("no fast segment")
    edges = np.diff(high.astype(int))
    falls = np.nonzero(edges == -1)[0] + 1
    rises = np.nonzero(edges == 1)[0] + 1
    runs = [(k_fall, rises[rises > k_fall][0]) for k_fall in falls if np.any(rises > k_fall)]
    if not runs:
        raise MeasureError("no slow segment between two fast ones")
    k_break, k_end = max(runs, key=lambda run: run[1] - run[0])
    slow = float(np.median(slope[k_break:k_end]))
    t_break, t_end = mid[k_break], mid[k_end]
    return (t_break, float(np.interp(t_break, grid, i)), t_end, float(np.interp(t_end, grid, i)),
            float(fast), slow)


def slope_ratio_parts(time, current, t_break, i_break, t_end, span=1e-3, inner=0.8):
    """(fast, slow) slopes about a breakpoint of a dual-slope ramp.

    fast is the least-squares slope over the last span of current before the
    break, less its top tenth, slow the least-squares slope over the inner
    share of the slow segment. Both leave the rounded knees out, and fast
    does not lean on the knee finder's break time, which lags the knee.
    """
    time, current = _trace(time, current)
    if not (time[0] < t_break < t_end <= time[-1]):
        raise MeasureError("the slow segment lies outside the trace")
    before = np.nonzero(time <= t_break)[0]
    inside = (current[before] >= i_break - span) & (current[before] <= i_break - 0.1 * span)
    picked = before[inside]
    if picked.size < 3:
        raise MeasureError("fewer than 3 points in the last milliampere before the break")
    gaps = np.nonzero(np.diff(picked) > 1)[0]
    run = picked[gaps[-1] + 1:] if gaps.size else picked
    if run.size < 3 or time[run[-1]] - time[run[0]] <= 0:
        raise MeasureError("the fast segment before the break is too short")
    if not np.any(current[:run[0]] < i_break - span):
        raise MeasureError("the ramp starts less than the span below the break")
    fast = float(np.polyfit(time[run], current[run], 1)[0])
    margin = 0.5 * (1 - inner) * (t_end - t_break)
    t, i = _window(time, current, t_break + margin, t_end - margin)
    slow = float(np.polyfit(t, i, 1)[0])
    if fast <= 0 or slow <= 0:
        raise MeasureError("the ramp does not rise in both segments")
    return fast, slow


def worst(values, kind):
    """Least or largest of a list; fails on an empty or non-finite list."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("no finite values to choose from")
    if kind == "min":
        return min(values)
    if kind == "max":
        return max(values)
    raise MeasureError(f"kind must be min or max, not {kind!r}")


# ----------------------------------------------------------------------------
# Onset
# ----------------------------------------------------------------------------

def root(x, y):
    """First x where y changes sign, by linear interpolation; x must be sorted."""
    x, y = _trace(x, y)
    sign = np.sign(y)
    change = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    change = [k for k in change if not (y[k] == 0 and y[k + 1] == 0)]
    if not change:
        raise MeasureError("no sign change")
    k = change[0]
    if y[k] == y[k + 1]:
        return float(x[k])
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def onset_margins(i_break, i_end, i_onset):
    """(onset - break) / onset and (end - onset) / onset, in percent."""
    if not all(math.isfinite(v) for v in (i_break, i_end, i_onset)) or i_onset <= 0:
        raise MeasureError("onset margins need finite currents and a positive onset")
    return 100.0 * (i_onset - i_break) / i_onset, 100.0 * (i_end - i_onset) / i_onset


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

def boundary_walk(decide, predict, top):
    """Highest code in 0 to top whose flag is clear, for a flag that rises with the code.

    decide(code) returns (flag, reading), and predict(readings) the code, as
    a real number, at which the flag is expected to set, from the readings so
    far by code. Each trial is the predicted highest clear code, moved inside
    the codes still open, so a poor prediction costs trials but never changes
    the result. Returns (highest, trials), with highest -1 where every code is
    flagged and trials the (code, flag) pairs in order.
    """
    if top < 0:
        raise MeasureError(f"no codes to search below {top}")
    clear, flagged = -1, top + 1
    readings = {}
    trials = []
    while flagged - clear > 1:
        guess = float(predict(dict(readings)))
        if not math.isfinite(guess):
            raise MeasureError(f"no prediction from the readings {readings}")
        code = min(max(math.floor(guess), clear + 1), flagged - 1)
        flag, reading = decide(code)
        flag = bool(flag)
        trials.append((code, flag))
        readings[code] = reading
        if flag:
            flagged = code
        else:
            clear = code
    return clear, trials


def bracketed_root(evaluate, grid, first, close, overshoot=1.3, limit=10):
    """Output at which a smooth function changes sign, from few evaluations.

    evaluate(x) returns (y, g), y rising with x. The two first points of grid
    are evaluated, then further grid points outward until g changes sign.
    Secant steps then narrow that bracket, each after the first pushed past
    the secant root by overshoot so that the new point lands on the far side,
    until the bracket spans at most close in y. Returns (root in y, points),
    points being the (x, y, g) evaluated, sorted by x.
    """
    grid = sorted(float(x) for x in grid)
    if len(first) != 2 or any(x not in grid for x in first):
        raise MeasureError(f"the first points {first} must be two of the grid {grid}")
    points = {}

    def at(x):
        y, g = (float(v) for v in evaluate(x))
        if not (math.isfinite(y) and math.isfinite(g)):
            raise MeasureError(f"no finite value at {x:g}: {y}, {g}")
        points[x] = (y, g)
        if len(points) > limit:
            raise MeasureError(f"no root within {limit} evaluations")
        return g

    def bracket():
        xs = sorted(points)
        for low, high in zip(xs[:-1], xs[1:]):
            if points[low][1] * points[high][1] <= 0:
                return low, high
        return None

    for x in first:
        at(float(x))

    # widen along the grid
    while bracket() is None:
        xs = sorted(points)
        rising = points[xs[-1]][1] > points[xs[0]][1]
        below = [x for x in grid if x < xs[0]]
        above = [x for x in grid if x > xs[-1]]
        if (points[xs[0]][1] > 0) != rising:
            candidates = above[:1]
        else:
            candidates = below[-1:]
        if not candidates:
            raise MeasureError(f"no sign change across the grid {grid}")
        at(candidates[0])

    # narrow by secant steps
    newest, factor = None, 1.0
    while True:
        low, high = bracket()
        (y_low, g_low), (y_high, g_high) = points[low], points[high]
        if y_high - y_low <= close or g_low == 0 or g_high == 0:
            break
        secant = low - g_low * (high - low) / (g_high - g_low)
        if newest in (low, high):
            secant = newest + factor * (secant - newest)
        edge = 0.05 * (high - low)
        newest = min(max(secant, low + edge), high - edge)
        at(newest)
        factor = overshoot

    xs = sorted(points)
    if np.any(np.diff([points[x][0] for x in xs]) <= 0):
        raise MeasureError("the output does not rise with the input")
    (y_low, g_low), (y_high, g_high) = points[low], points[high]
    found = y_low if g_low == g_high else y_low - g_low * (y_high - y_low) / (g_high - g_low)
    return found, [(x, points[x][0], points[x][1]) for x in xs]
