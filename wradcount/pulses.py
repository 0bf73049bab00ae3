"""Level crossings, logic pulses and analog rise time."""

import math

import numpy as np


def trace(time, value) -> tuple[np.ndarray, np.ndarray]:
    """Check a sampled waveform and return it as float arrays."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples, value has {value.size}")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise ValueError("waveform holds a NaN or an infinity")
    if (np.diff(time) <= 0).any():
        raise ValueError("time does not increase")
    return time, value


def _finite(name: str, number) -> float:
    number = float(number)
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def _crossing_indices(value: np.ndarray, level: float, edge: str) -> np.ndarray:
    # Samples at the level count as above it, so rises and falls alternate.
    above = value >= level
    if edge == "rise":
        return np.flatnonzero(~above[:-1] & above[1:])
    if edge == "fall":
        return np.flatnonzero(above[:-1] & ~above[1:])
    raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")


def _interpolate(time, value, level, indices) -> np.ndarray:
    t0, t1 = time[indices], time[indices + 1]
    v0, v1 = value[indices], value[indices + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def crossings(time, value, level: float, edge: str = "rise") -> np.ndarray:
    """Times at which value passes level on a rising or a falling edge, interpolated."""
    time, value = trace(time, value)
    level = _finite("level", level)
    return _interpolate(time, value, level, _crossing_indices(value, level, edge))


def rising_crossings(time, value, level: float) -> np.ndarray:
    return crossings(time, value, level, "rise")


def falling_crossings(time, value, level: float) -> np.ndarray:
    return crossings(time, value, level, "fall")


def logic_pulses(time, value, low: float, high: float) -> list[tuple[float, float | None]]:
    """Pulses as (rise, fall) pairs, times taken where value passes the middle of the band.

    A pulse begins once value reaches high and ends once it falls to low, so
    glitches inside the band are ignored. A pulse still high at the end has
    fall None, and one already high at the first sample rises there.
    """
    time, value = trace(time, value)
    low, high = _finite("low", low), _finite("high", high)
    if not low < high:
        raise ValueError(f"hysteresis band needs low < high, got {low} and {high}")
    middle = 0.5 * (low + high)

    # band state, held through the band
    state = np.where(value >= high, 1, np.where(value <= low, -1, 0))
    if state[0] == 0:
        state[0] = 1 if value[0] >= middle else -1
    held = np.flatnonzero(state)
    state = state[held[np.searchsorted(held, np.arange(state.size), side="right") - 1]]

    # confirmed edges, timed at the last middle crossing before each
    changes = np.flatnonzero(np.diff(state)) + 1
    rise_index = _crossing_indices(value, middle, "rise")
    fall_index = _crossing_indices(value, middle, "fall")
    rises: list[float] = [float(time[0])] if state[0] == 1 else []
    falls: list[float] = []
    for change in changes:
        if state[change] == 1:
            candidates, sink = rise_index, rises
        else:
            candidates, sink = fall_index, falls
        index = candidates[np.searchsorted(candidates, change, side="left") - 1]
        sink.append(float(_interpolate(time, value, middle, np.array([index]))[0]))

    return [(rise, falls[n] if n < len(falls) else None) for n, rise in enumerate(rises)]


def count_pulses(pulses, start: float, stop: float) -> int:
    """Pulses that rise at or after start and before stop."""
    start, stop = _finite("start", start), _finite("stop", stop)
    if not start < stop:
        raise ValueError(f"window needs start < stop, got {start} and {stop}")
    return sum(1 for rise, _ in pulses if start <= rise < stop)


def _window_samples(time, value, window, name):
    start, stop = (_finite(name, edge) for edge in window)
    if not start < stop:
        raise ValueError(f"{name} needs start < stop, got {start} and {stop}")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise ValueError(f"{name} {start:g} to {stop:g} holds no sample")
    return value[inside]


def rise_time(time, value, *, baseline=None, peak=None, baseline_window=None,
              peak_window=None, low_fraction: float = 0.1, high_fraction: float = 0.9) -> float:
    """Rise time between low_fraction and high_fraction of a pulse above its baseline.

    Give the baseline as a number or as a (start, stop) window to average over,
    and the peak as a number or as a window whose sample farthest from the
    baseline is taken. A pulse below its baseline is measured on its falling
    edge. The edge is searched after the baseline window.
    """
    time, value = trace(time, value)
    if (baseline is None) == (baseline_window is None):
        raise ValueError("give exactly one of baseline and baseline_window")
    if (peak is None) == (peak_window is None):
        raise ValueError("give exactly one of peak and peak_window")
    if not 0.0 < low_fraction < high_fraction < 1.0:
        raise ValueError(f"fractions must satisfy 0 < low < high < 1, got {low_fraction}, {high_fraction}")

    # levels
    if baseline is None:
        baseline = float(np.mean(_window_samples(time, value, baseline_window, "baseline_window")))
        search_from = float(baseline_window[1])
    else:
        baseline = _finite("baseline", baseline)
        search_from = float(time[0])
    if peak is None:
        samples = _window_samples(time, value, peak_window, "peak_window")
        peak = float(samples[np.argmax(np.abs(samples - baseline))])
    else:
        peak = _finite("peak", peak)
    amplitude = peak - baseline
    if amplitude == 0.0:
        raise ValueError("peak equals baseline, so the pulse has no height")

    # Flip a negative pulse so that one rising search serves both.
    sign = 1.0 if amplitude > 0 else -1.0
    scaled = sign * (value - baseline) / abs(amplitude)
    searched = time >= search_from
    if searched.sum() < 2:
        raise ValueError("no samples after the baseline window")
    time, scaled = time[searched], scaled[searched]

    upper = rising_crossings(time, scaled, high_fraction)
    if upper.size == 0:
        raise ValueError(f"pulse never reaches {high_fraction:.0%} of its height")
    lower = rising_crossings(time, scaled, low_fraction)
    lower = lower[lower <= upper[0]]
    if lower.size == 0:
        raise ValueError(f"pulse starts above {low_fraction:.0%} of its height")
    return float(upper[0] - lower[-1])


def largest_dip(time, value, start: float, stop: float) -> float:
    """Deepest fall of value below its running maximum, between start and its peak in the window.

    The search ends at the highest sample of the window, so the pulse's own
    decay after its peak never counts. A node that only rises gives 0.
    """
    time, value = trace(time, value)
    start, stop = _finite("start", start), _finite("stop", stop)
    if not start < stop:
        raise ValueError(f"window needs start < stop, got {start} and {stop}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} lies outside the record")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError(f"window {start:g} to {stop:g} holds fewer than two samples")
    window = value[inside]
    window = window[: int(np.argmax(window)) + 1]
    return float(np.max(np.maximum.accumulate(window) - window))


def pulse_after(pulses, moment: float, window: float) -> tuple[float, float]:
    """The one complete pulse that rises within window after moment."""
    moment, window = _finite("moment", moment), _finite("window", window)
    if not window > 0:
        raise ValueError(f"window must be positive, got {window}")
    found = [pulse for pulse in pulses if moment <= pulse[0] <= moment + window]
    if len(found) != 1:
        raise ValueError(f"{len(found)} pulses rise within {window:g} after {moment:g}, not one")
    rise, fall = found[0]
    if fall is None:
        raise ValueError(f"the pulse rising at {rise:g} never ends")
    return rise, fall
