"""Measurements and fits that give the channel model its parameters and judge its ToT."""

import math

import numpy as np

from wradcount.pulses import crossings, trace

# The comparator blends its two time constants over this much of its state, as the Verilog-A model does
COMPARATOR_BLEND = 0.05


def _finite(name: str, number) -> float:
    number = float(number)
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def _positive(name: str, number) -> float:
    number = _finite(name, number)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _pairs(x, y, minimum: int, names=("x", "y")) -> tuple[np.ndarray, np.ndarray]:
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"{names[0]} and {names[1]} must be one-dimensional and of one length")
    if x.size < minimum:
        raise ValueError(f"at least {minimum} points are needed, got {x.size}")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise ValueError(f"{names[0]} or {names[1]} holds a NaN or an infinity")
    return x, y


def _window(time, value, start, stop, name="window"):
    start, stop = _finite(f"{name} start", start), _finite(f"{name} stop", stop)
    if not start < stop:
        raise ValueError(f"{name} needs start < stop, got {start:g} and {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"{name} {start:g} to {stop:g} lies outside the record {time[0]:g} to {time[-1]:g}")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError(f"{name} {start:g} to {stop:g} holds fewer than two samples")
    return time[inside], value[inside]


def resample(time, value, step: float, start: float | None = None, stop: float | None = None):
    """The waveform on a uniform grid of the given step, by linear interpolation."""
    time, value = trace(time, value)
    step = _positive("step", step)
    start = float(time[0]) if start is None else _finite("start", start)
    stop = float(time[-1]) if stop is None else _finite("stop", stop)
    if start < time[0] or stop > time[-1] or not start < stop:
        raise ValueError(f"span {start:g} to {stop:g} does not lie inside the record")
    grid = start + step * np.arange(int(math.floor((stop - start) / step + 1e-9)) + 1)
    return grid, np.interp(grid, time, value)


# ToT and its judgement

def pulse_width(time, value, level: float, start: float | None = None) -> float:
    """Width of the first pulse through level after start, from its rising to its falling crossing.

    The waveform must be below level at start, rise through it and fall back.
    A waveform that is already high, never rises or never falls is an error,
    and so is a falling crossing before the first rising one.
    """
    time, value = trace(time, value)
    level = _finite("level", level)
    start = float(time[0]) if start is None else _finite("start", start)
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:g} lies outside the record")
    if np.interp(start, time, value) >= level:
        raise ValueError(f"the waveform is already at or above {level:g} at {start:g}")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises, falls = rises[rises >= start], falls[falls >= start]
    if rises.size == 0:
        raise ValueError(f"the waveform never rises through {level:g} after {start:g}")
    if falls.size and falls[0] < rises[0]:
        raise ValueError(f"the waveform falls through {level:g} at {falls[0]:g} before it rises")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise ValueError(f"the pulse that rises at {rises[0]:g} never falls back through {level:g}")
    return float(falls[0] - rises[0])


def straight_line_inl(charge, tot) -> tuple[float, float, float]:
    """Largest deviation of ToT from its least-squares line, in percent of the line at the largest charge.

    Returns (inl_pct, slope, intercept), with the line as tot = slope * charge + intercept.
    """
    charge, tot = _pairs(charge, tot, 3, ("charge", "tot"))
    if np.unique(charge).size < 3:
        raise ValueError("the line needs at least three different charges")
    slope, intercept = np.polyfit(charge, tot, 1)
    top = slope * charge.max() + intercept
    if not top > 0:
        raise ValueError(f"the fitted ToT at the range top is {top:g}, not positive")
    deviation = np.abs(tot - (slope * charge + intercept)).max()
    return float(100 * deviation / top), float(slope), float(intercept)


def percent_error(value, reference) -> float:
    """|value - reference| / |reference| in percent."""
    value, reference = _finite("value", value), _finite("reference", reference)
    if reference == 0:
        raise ValueError("the reference is zero")
    return 100 * abs(value - reference) / abs(reference)


# Straight-line and exponential fits

def window_slope(time, value, start: float, stop: float) -> float:
    """Least-squares slope of the waveform over a window."""
    time, value = trace(time, value)
    time, value = _window(time, value, start, stop)
    return float(np.polyfit(time, value, 1)[0])


def decay_time_constant(time, value, baseline: float, start: float, stop: float, floor: float = 0.0) -> float:
    """Time constant of an exponential decay toward baseline, from a log-linear fit over a window.

    With a floor, the fit ends at the first sample where what is left has fallen
    under floor times what was left at the window's start, so that a fast decay
    is fitted above the simulator's residue and not on it. Samples under the
    floor may sit on either side of the baseline; any above it on the wrong
    side mean the baseline is wrong.
    """
    time, value = trace(time, value)
    baseline = _finite("baseline", baseline)
    floor = _finite("floor", floor)
    if not 0 <= floor < 1:
        raise ValueError(f"the floor {floor:g} is not in [0, 1)")
    time, value = _window(time, value, start, stop)
    excess = value - baseline
    loud = np.abs(excess) >= floor * abs(excess[0])
    if not ((excess[loud] > 0).all() or (excess[loud] < 0).all()):
        raise ValueError("the waveform crosses its baseline inside the window")
    quiet = np.flatnonzero(~loud)
    end = int(quiet[0]) if quiet.size else excess.size
    if end < 3:
        raise ValueError("the decay falls under its floor within two samples of the window's start")
    rate = np.polyfit(time[:end], np.log(np.abs(excess[:end])), 1)[0]
    if not rate < 0:
        raise ValueError("the waveform does not decay toward its baseline")
    return float(-1 / rate)


def step_time_constant(time, value, step_time: float, before: float, settled: tuple[float, float],
                       low: float = 0.1, high: float = 0.6) -> float:
    """Time constant of the settling after a step at step_time, from a log-linear fit of what is left.

    The level before the step is the mean over the before seconds ahead of it,
    and the final level the mean over the settled window. Only the samples
    with between low and high of the change still left are fitted, so a
    kick of the other sign right after the step does not count.
    """
    time, value = trace(time, value)
    step_time, before = _finite("step time", step_time), _positive("before", before)
    _, ahead = _window(time, value, step_time - before, step_time, "before")
    _, final = _window(time, value, *settled, name="settled")
    initial, final = float(ahead.mean()), float(final.mean())
    change = final - initial
    if change == 0:
        raise ValueError("the step left the waveform where it was")
    left = (final - value) / change
    chosen = (time > step_time) & (time < settled[0]) & (left > low) & (left < high)
    if chosen.sum() < 3:
        raise ValueError("fewer than three samples lie on the settling")
    rate = np.polyfit(time[chosen], np.log(left[chosen]), 1)[0]
    if not rate < 0:
        raise ValueError("the waveform does not settle after the step")
    return float(-1 / rate)


def fit_knee(sense, current, full: float, share: float = 0.8) -> tuple[float, float]:
    """Centre and width of current = full * tanh((sense - centre) / width), from points inside +-share of full."""
    sense, current = _pairs(sense, current, 3, ("sense", "current"))
    full = _positive("full current", full)
    ratio = current / full
    inside = np.abs(ratio) < share
    if inside.sum() < 3:
        raise ValueError(f"fewer than three points lie within {share:.0%} of the full current")
    slope, intercept = np.polyfit(sense[inside], np.arctanh(ratio[inside]), 1)
    if not slope > 0:
        raise ValueError("the current does not rise with the sense voltage")
    return float(-intercept / slope), float(1 / slope)


def fit_recharge(drop, extra) -> tuple[float, float, float]:
    """Conductance, reverse current and its scale of extra = g * drop + i_rev * (exp(drop / v_rev) - 1).

    For each scale v_rev the two currents come from a linear least-squares
    fit, and the scale is searched on a logarithmic grid from 5 to 100 mV,
    the slopes a subthreshold device can have, then refined between the
    grid's neighbours. The reverse term is kept only where it halves the
    squared misfit of the conductance alone, and a negative conductance or
    reverse current is not physical. Without the term, i_rev is zero and
    v_rev sits at the top of the grid.
    """
    drop, extra = _pairs(drop, extra, 4, ("drop", "extra"))
    if drop.max() <= 0:
        raise ValueError("no point lies below the rest level")

    def fit(logarithm):
        basis = np.column_stack([drop, np.expm1(drop / math.exp(logarithm))])
        (conductance, reverse), *_ = np.linalg.lstsq(basis, extra, rcond=None)
        if reverse < 0 or conductance < 0:
            return math.inf, conductance, reverse
        return float(np.sum((basis @ [conductance, reverse] - extra) ** 2)), conductance, reverse

    grid = np.linspace(math.log(0.005), math.log(0.1), 60)
    errors = [fit(logarithm)[0] for logarithm in grid]
    best = int(np.argmin(errors))
    linear = max(float(np.dot(drop, extra) / np.dot(drop, drop)), 0.0)
    linear_error = float(np.sum((linear * drop - extra) ** 2))
    if not errors[best] < 0.5 * linear_error:
        return linear, 0.0, 0.1

    ratio = (math.sqrt(5) - 1) / 2
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    for _ in range(60):
        inner, outer = high - ratio * (high - low), low + ratio * (high - low)
        if fit(inner)[0] < fit(outer)[0]:
            high = outer
        else:
            low = inner
    logarithm = 0.5 * (low + high)
    _, conductance, reverse = fit(logarithm)
    return float(conductance), float(reverse), math.exp(logarithm)


# Amplifier

def low_pass(time, value, tau: float, initial: float = 0.0) -> np.ndarray:
    """Exact one-pole response tau * y' + y = value on a uniform grid, value held over each step."""
    time, value = trace(time, value)
    tau = _positive("tau", tau)
    steps = np.diff(time)
    if not np.allclose(steps, steps[0], rtol=1e-6):
        raise ValueError("the grid is not uniform")
    factor = math.exp(-steps[0] / tau)

    # Blocks short enough that factor**-length stays far from overflow
    length = max(1, int(20 * tau / steps[0]))
    powers = factor ** np.arange(length + 1)
    result = np.empty_like(value)
    level = _finite("initial", initial)
    for first in range(0, value.size, length):
        block = value[first:first + length]
        count = block.size
        sums = np.cumsum(block / powers[:count]) * powers[:count] * (1 - factor)
        result[first:first + count] = powers[1:count + 1] * level + sums
        level = float(result[first + count - 1])
    return result


def saturate(value, swing_up: float = math.inf, swing_down: float = math.inf) -> np.ndarray:
    """swing * tanh(value / swing), with its own swing on each side of zero."""
    value = np.asarray(value, dtype=float)
    result = value.copy()
    for swing, side in ((float(swing_up), value > 0), (float(swing_down), value < 0)):
        if not swing > 0:
            raise ValueError(f"swing must be positive, got {swing}")
        if math.isfinite(swing):
            result = np.where(side, swing * np.tanh(value / swing), result)
    return result


def amplifier_response(time, drop, gain: float, tau: float, swing_up: float = math.inf,
                       swing_down: float = math.inf, creep_rate: float = 0.0,
                       creep_scale: float = 0.025) -> np.ndarray:
    """AOUT above its rest for IN a given drop below its rest, as the model computes it.

    The gain device's DC path moves the amplifier's input by creep, which
    grows at creep_rate * (1 - exp(-drop / creep_scale)). The output is
    sat(gain * (drop + creep)) through one pole of time constant tau.
    """
    time, drop = trace(time, drop)
    creep_scale = _positive("creep scale", creep_scale)
    rate = _finite("creep rate", creep_rate) * -np.expm1(np.minimum(-drop / creep_scale, 50.0))
    creep = np.concatenate(([0.0], np.cumsum(rate[:-1] * np.diff(time))))
    target = saturate(_finite("gain", gain) * (drop + creep), swing_up, swing_down)
    return low_pass(time, target, tau)


def _pattern_search(cost, start, steps, shrink=0.5, rounds=40):
    point = list(start)
    steps = list(steps)
    value = cost(point)
    for _ in range(rounds):
        moved = False
        for axis in range(len(point)):
            for sign in (1, -1):
                trial = list(point)
                trial[axis] += sign * steps[axis]
                trial_value = cost(trial)
                if trial_value < value:
                    point, value, moved = trial, trial_value, True
                    break
        if not moved:
            steps = [step * shrink for step in steps]
    return point, value


AMPLIFIER = ("gain", "tau", "swing_up", "swing_down", "creep_rate")


def fit_amplifier(windows, guess: dict, creep_scale: float, free=AMPLIFIER) -> dict:
    """Amplifier parameters that best reproduce AOUT from IN over whole records.

    windows holds (time, drop, response) triples on uniform grids, each from
    rest. The parameters named in free are fitted and the others held at
    their guess. The fit minimises the rms difference between the response
    and the model's output for the same drop (an output-error fit), which
    short spikes in the response do not throw as a fit to its derivative
    would. The returned dict also holds the rms misfit in volts.
    """
    windows = [(np.asarray(time, float), np.asarray(drop, float), np.asarray(response, float))
               for time, drop, response in windows]
    if not windows:
        raise ValueError("no window to fit")
    unknown = [name for name in free if name not in AMPLIFIER]
    if unknown or not free:
        raise ValueError(f"cannot fit {unknown or 'nothing'}; the parameters are {', '.join(AMPLIFIER)}")
    values = {name: _finite(name, guess[name]) for name in AMPLIFIER}
    if min(values[name] for name in AMPLIFIER[:4]) <= 0:
        raise ValueError("gain, tau and swing guesses must be positive")
    count = sum(response.size for _, _, response in windows)

    def cost(point):
        trial = values | dict(zip(free, point))
        if min(trial[name] for name in AMPLIFIER[:4]) <= 0:
            return math.inf
        total = 0.0
        for time, drop, response in windows:
            modelled = amplifier_response(time, drop, trial["gain"], trial["tau"], trial["swing_up"],
                                          trial["swing_down"], trial["creep_rate"], creep_scale)
            total += float(np.sum((modelled - response) ** 2))
        return math.sqrt(total / count)

    steps = [5e3 if name == "creep_rate" else 0.2 * values[name] for name in free]
    point, misfit = _pattern_search(cost, [values[name] for name in free], steps)
    if not math.isfinite(misfit):
        raise ValueError("the amplifier fit did not converge")
    return values | dict(zip(free, map(float, point))) | {"misfit": misfit}


# Comparator

def comparator_state(time, overdrive, v_od: float, tau_rise: float, tau_fall: float,
                     initial: float | None = None) -> np.ndarray:
    """State c of the model's comparator, c' = (tanh(overdrive / v_od) - c) / tau, on the given grid.

    tau blends from tau_fall to tau_rise as the decision rises above the
    state, exactly as in the Verilog-A model. DOUT is at half supply where c
    crosses zero. The state starts settled on the first sample unless given.
    """
    time, overdrive = trace(time, overdrive)
    v_od = _positive("v_od", v_od)
    tau_rise, tau_fall = _positive("tau_rise", tau_rise), _positive("tau_fall", tau_fall)
    decision = np.tanh(overdrive / v_od)
    state = np.empty_like(decision)
    level = float(decision[0]) if initial is None else _finite("initial", initial)
    state[0] = level
    steps = np.diff(time)
    if steps.max() > 0.5 * min(tau_rise, tau_fall):
        raise ValueError("the grid is too coarse for the comparator's time constants")
    for index in range(1, decision.size):
        target = decision[index - 1]
        tau = tau_fall + (tau_rise - tau_fall) * 0.5 * (1 + math.tanh((target - level) / COMPARATOR_BLEND))
        level = target + (level - target) * math.exp(-steps[index - 1] / tau)
        state[index] = level
    return state


def step_delay(v_thr: float, overdrive: float, v_od: float, tau_rise: float) -> float:
    """Delay of the model comparator from a step of DIN from rest to v_thr + overdrive to DOUT at half supply."""
    v_thr, overdrive = _positive("v_thr", v_thr), _positive("overdrive", overdrive)
    v_od, tau_rise = _positive("v_od", v_od), _positive("tau_rise", tau_rise)
    rest = math.tanh(-v_thr / v_od)
    final = math.tanh(overdrive / v_od)
    return tau_rise * math.log((final - rest) / final)


def fit_comparator_rise(v_thr: float, small: tuple[float, float], large: tuple[float, float]) -> tuple[float, float]:
    """v_od and tau_rise of the model comparator from two (overdrive, delay) steps.

    The ratio of the two delays fixes v_od alone, and is found by bisection on
    a logarithmic scale; tau_rise then follows from the larger delay.
    """
    v_thr = _positive("v_thr", v_thr)
    (small_overdrive, small_delay), (large_overdrive, large_delay) = small, large
    small_overdrive, large_overdrive = _positive("overdrive", small_overdrive), _positive("overdrive", large_overdrive)
    small_delay, large_delay = _positive("delay", small_delay), _positive("delay", large_delay)
    if not small_overdrive < large_overdrive:
        raise ValueError("the small overdrive must be below the large one")
    if not small_delay > large_delay:
        raise ValueError(f"a larger overdrive gave no shorter delay ({small_delay:g} and {large_delay:g})")

    def ratio(v_od):
        return step_delay(v_thr, small_overdrive, v_od, 1.0) / step_delay(v_thr, large_overdrive, v_od, 1.0)

    wanted = small_delay / large_delay
    low, high = math.log(1e-4), math.log(10.0)
    if not ratio(math.exp(low)) < wanted < ratio(math.exp(high)):
        raise ValueError(f"no v_od gives a delay ratio of {wanted:.3g}")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if ratio(math.exp(middle)) < wanted:
            low = middle
        else:
            high = middle
    v_od = math.exp(0.5 * (low + high))
    return v_od, large_delay / step_delay(v_thr, large_overdrive, v_od, 1.0)


def fit_comparator_fall(time, overdrive, delay: float, v_od: float, tau_rise: float,
                        lowest: float = 5e-9, highest: float = 2e-6) -> float:
    """tau_fall that gives the model comparator the measured fall delay on this overdrive waveform.

    The overdrive (DIN above the threshold) must start high and fall through
    zero once. The delay is counted from that crossing to the state crossing
    zero, and bisection on tau_fall matches it.
    """
    time, overdrive = trace(time, overdrive)
    delay = _positive("delay", delay)
    if overdrive[0] <= 0:
        raise ValueError("the overdrive does not start above the threshold")
    falls = crossings(time, overdrive, 0.0, "fall")
    if falls.size != 1:
        raise ValueError(f"the overdrive falls through the threshold {falls.size} times, not once")

    def model_delay(tau_fall):
        state = comparator_state(time, overdrive, v_od, tau_rise, tau_fall)
        later = crossings(time, state, 0.0, "fall")
        return float(later[0] - falls[0]) if later.size else math.inf

    low, high = math.log(lowest), math.log(highest)
    if not model_delay(math.exp(low)) < delay < model_delay(math.exp(high)):
        raise ValueError(f"no tau_fall between {lowest:g} and {highest:g} s gives a fall delay of {delay:g} s")
    for _ in range(50):
        middle = 0.5 * (low + high)
        if model_delay(math.exp(middle)) < delay:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))
