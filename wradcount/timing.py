"""DOUT delay, time walk and discriminator delay."""

import math

import numpy as np

from wradcount.pulses import crossings, trace


def _first_after(times: np.ndarray, start: float, what: str) -> float:
    later = times[times >= start]
    if later.size == 0:
        raise ValueError(f"{what} never crosses after {start:g}")
    return float(later[0])


def _value_at(time, value, moment) -> float:
    return float(np.interp(moment, time, value))


def dout_delay(time, dout, injection_time: float, level: float) -> float:
    """Delay from the injection to the first rising crossing of DOUT through level."""
    time, dout = trace(time, dout)
    injection_time = float(injection_time)
    if not time[0] <= injection_time <= time[-1]:
        raise ValueError(f"injection at {injection_time:g} lies outside the record")
    if _value_at(time, dout, injection_time) >= level:
        raise ValueError(f"DOUT is already above {level:g} at the injection")
    edge = _first_after(crossings(time, dout, level, "rise"), injection_time, "DOUT")
    return edge - injection_time


def time_walk(small_delay: float, large_delay: float) -> float:
    """Delay at the small charge less the delay at the large one, signed."""
    small_delay, large_delay = float(small_delay), float(large_delay)
    if not (math.isfinite(small_delay) and math.isfinite(large_delay)):
        raise ValueError("delays must be finite")
    return small_delay - large_delay


def discriminator_delay(time, analog, dout, analog_level: float, dout_level: float,
                        start: float | None = None, analog_edge: str = "rise") -> float:
    """Time from the analog node passing analog_level to DOUT rising through dout_level.

    Both crossings are the first ones at or after start. The result is
    negative when DOUT fires before the analog node reaches the level,
    which means the level sits above the real threshold.
    """
    time, analog = trace(time, analog)
    _, dout = trace(time, dout)
    start = float(time[0]) if start is None else float(start)
    if _value_at(time, dout, start) >= dout_level:
        raise ValueError(f"DOUT is already above {dout_level:g} at {start:g}")
    analog_time = _first_after(crossings(time, analog, analog_level, analog_edge), start, "analog node")
    dout_time = _first_after(crossings(time, dout, dout_level, "rise"), start, "DOUT")
    return dout_time - analog_time


def settling_time(time, value, start: float, stop: float, tolerance: float,
                  target: float | None = None) -> float:
    """Time from start until value last leaves target +- tolerance before stop.

    The target defaults to the value at stop. A value that never leaves the
    band after start settles in zero time.
    """
    time, value = trace(time, value)
    start, stop, tolerance = float(start), float(stop), float(tolerance)
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance:g}")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} lies outside the record or is empty")
    target = _value_at(time, value, stop) if target is None else float(target)
    inside = (time >= start) & (time <= stop)
    window_time, window_value = time[inside], value[inside]
    if window_time.size < 2:
        raise ValueError(f"fewer than two samples between {start:g} and {stop:g}")
    outside = np.nonzero(np.abs(window_value - target) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == window_time.size - 1:
        raise ValueError(f"value is still outside the band at {stop:g}")
    # interpolate the exit through the band's edge
    edge = target + np.sign(window_value[last] - target) * tolerance
    t0, t1 = window_time[last], window_time[last + 1]
    v0, v1 = window_value[last], window_value[last + 1]
    exit_time = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return float(exit_time - start)
