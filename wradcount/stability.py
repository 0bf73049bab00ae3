"""Loop gain from a Middlebrook double-injection probe, its crossover and its phase margin."""

import math

import numpy as np

# A negative-feedback loop starts near 0 degrees, or near -90 with its dominant pole below the sweep.
# A sign error puts it near 180, where the margin would come out a half turn too large.
START_PHASE_DEG = 135.0


def middlebrook(voltage_ratio, current_ratio) -> np.ndarray:
    """Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) from the voltage and current injection ratios."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise ValueError(f"voltage ratio has shape {tv.shape}, current ratio {ti.shape}")
    if not (np.isfinite(tv).all() and np.isfinite(ti).all()):
        raise ValueError("an injection ratio holds a NaN or an infinity")
    denominator = tv + ti + 2
    if (denominator == 0).any():
        raise ValueError("Tv + Ti + 2 is zero, so the probe saw no loop")
    return (tv * ti - 1) / denominator


def _margin(frequency, magnitude, phase, index: int) -> tuple[float, float]:
    """Frequency and margin where |T| passes 1 between two points, interpolated on log scales."""
    log_magnitude = np.log(magnitude[index:index + 2])
    share = float(log_magnitude[0] / (log_magnitude[0] - log_magnitude[1]))
    log_frequency = np.log(frequency[index:index + 2])
    unity = math.exp(log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))
    return unity, 180.0 + math.degrees(phase[index] + share * (phase[index + 1] - phase[index]))


def crossover(frequency, loop_gain) -> tuple[float, float]:
    """Unity-gain frequency and phase margin in degrees of a loop gain T.

    The crossover is the last frequency at which |T| falls through 1. The
    phase of T is unwrapped from the first frequency, where it must lie
    within START_PHASE_DEG of zero, and the margin is 180 degrees plus that
    phase. It is taken at every frequency where |T| passes 1
    either way, and the smallest is returned, so a loop gain that dips
    under 1 and comes back is judged at each crossing. A loop gain that
    never falls through 1 is an error, and so is one already below 1 at the
    first frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or loop_gain.shape != frequency.shape:
        raise ValueError(f"loop gain has shape {loop_gain.shape}, frequency has {frequency.shape}")
    if frequency.size < 2:
        raise ValueError("a loop gain needs at least two frequencies")
    if not (np.isfinite(frequency).all() and np.isfinite(loop_gain).all()):
        raise ValueError("frequency or loop gain holds a NaN or an infinity")
    if frequency[0] <= 0 or (np.diff(frequency) <= 0).any():
        raise ValueError("frequency must be positive and increasing")
    magnitude = np.abs(loop_gain)
    if (magnitude == 0).any():
        raise ValueError("the loop gain is zero at some frequency")
    if magnitude[0] < 1:
        raise ValueError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below 1 from the start")
    start = math.degrees(float(np.angle(loop_gain[0])))
    if abs(start) > START_PHASE_DEG:
        raise ValueError(f"the loop gain's phase at {frequency[0]:g} Hz is {start:.1f} degrees, not negative feedback")

    phase = np.unwrap(np.angle(loop_gain))
    above = magnitude >= 1
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise ValueError(f"the loop gain never falls through 1 up to {frequency[-1]:g} Hz")
    passes = np.flatnonzero(above[:-1] != above[1:])
    unity, _ = _margin(frequency, magnitude, phase, int(falls[-1]))
    return unity, min(_margin(frequency, magnitude, phase, int(index))[1] for index in passes)


def worst_margins(margins: dict[tuple[str, str], float]) -> tuple[dict[str, float], float]:
    """Worst margin of each range over its cases, keyed by (range, case), and the worst of all."""
    if not margins:
        raise ValueError("no margin to judge")
    by_range: dict[str, float] = {}
    for (range_name, _), margin in margins.items():
        margin = float(margin)
        if not math.isfinite(margin):
            raise ValueError(f"the margin of the {range_name} range is {margin}")
        by_range[range_name] = min(margin, by_range.get(range_name, math.inf))
    return by_range, min(by_range.values())
