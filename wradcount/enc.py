"""Noise integration and equivalent noise charge."""

import math
from collections.abc import Mapping, Sequence

import numpy as np

_EDGE_TOLERANCE = 1e-9
_SUMS = {"onoise_spectrum", "inoise_spectrum", "onoise_total", "inoise_total"}


def _spectrum(frequency, density, name="density") -> tuple[np.ndarray, np.ndarray]:
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or density.shape != frequency.shape:
        raise ValueError(f"{name} has shape {density.shape}, frequency has {frequency.shape}")
    if frequency.size < 2:
        raise ValueError("a spectrum needs at least two frequency points")
    if not (np.isfinite(frequency).all() and np.isfinite(density).all()):
        raise ValueError(f"{name} or frequency holds a NaN or an infinity")
    if (np.diff(frequency) <= 0).any():
        raise ValueError("frequency does not increase")
    if frequency[0] < 0:
        raise ValueError("frequency is negative")
    if (density < 0).any():
        raise ValueError(f"{name} is negative, which no V/sqrt(Hz) density can be")
    return frequency, density


def _band(frequency, f_low, f_high) -> tuple[float, float]:
    f_low = float(frequency[0]) if f_low is None else float(f_low)
    f_high = float(frequency[-1]) if f_high is None else float(f_high)
    if not f_low < f_high:
        raise ValueError(f"band needs f_low < f_high, got {f_low:g} and {f_high:g}")
    slack = _EDGE_TOLERANCE * f_high
    if f_low < frequency[0] - slack or f_high > frequency[-1] + slack:
        raise ValueError(
            f"band {f_low:g} to {f_high:g} Hz is not covered by the spectrum "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return max(f_low, float(frequency[0])), min(f_high, float(frequency[-1]))


def _integrate_power(frequency, power, f_low, f_high) -> float:
    # Band edges between points take the power density interpolated linearly.
    inside = (frequency > f_low) & (frequency < f_high)
    points = np.concatenate(([f_low], frequency[inside], [f_high]))
    values = np.interp(points, frequency, power)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def noise_rms(frequency, density, f_low: float | None = None, f_high: float | None = None) -> float:
    """Rms voltage of a V/sqrt(Hz) spectrum over the band (whole record by default)."""
    frequency, density = _spectrum(frequency, density)
    f_low, f_high = _band(frequency, f_low, f_high)
    return math.sqrt(_integrate_power(frequency, density**2, f_low, f_high))


def enc_electrons(rms: float, gain_per_electron: float) -> float:
    """Rms noise in volts referred to the input in electrons."""
    rms, gain_per_electron = float(rms), float(gain_per_electron)
    if not math.isfinite(rms) or rms < 0:
        raise ValueError(f"rms must be finite and not negative, got {rms}")
    if not math.isfinite(gain_per_electron) or gain_per_electron <= 0:
        raise ValueError(f"gain per electron must be positive and finite, got {gain_per_electron}")
    return rms / gain_per_electron


def group_enc(frequency, contributions: Sequence, gain_per_electron: float,
              f_low: float | None = None, f_high: float | None = None) -> float:
    """Electrons rms of a group of contribution spectra, summed in power."""
    if isinstance(contributions, np.ndarray) and contributions.ndim == 1:
        raise ValueError("contributions must be a list of spectra, not one spectrum")
    if len(contributions) == 0:
        raise ValueError("the group holds no contribution")
    frequency = np.asarray(frequency, dtype=float)
    power = np.zeros(frequency.shape)
    for index, density in enumerate(contributions):
        frequency, density = _spectrum(frequency, density, f"contribution {index}")
        power = power + density**2
    f_low, f_high = _band(frequency, f_low, f_high)
    return enc_electrons(math.sqrt(_integrate_power(frequency, power, f_low, f_high)), gain_per_electron)


def device_contributions(spectra: Mapping, prefix: str) -> dict[str, np.ndarray]:
    """Per-device totals among ngspice noise vectors whose name starts with prefix.

    ngspice writes a device total (onoise_m.xdut.m1, or onoise.m.xdut.m1 for
    a BSIM4 device) beside its parts (onoise_m.xdut.m1_id,
    onoise.m.xdut.m1.1overf). We drop every name that extends another
    selected name by an underscore or a dot, to avoid counting a device
    twice. The summed spectra (onoise_spectrum) never count as a
    device. Matching ignores case.
    """
    prefix = prefix.lower()
    chosen = {
        name: spectra[name] for name in spectra
        if name.lower().startswith(prefix) and name.lower() not in _SUMS
    }
    totals = {
        name: values for name, values in chosen.items()
        if not any(name.lower().startswith((other.lower() + "_", other.lower() + "."))
                   for other in chosen if other != name)
    }
    if not totals:
        raise KeyError(f"no noise vector starts with {prefix!r}")
    return totals


def device_label(name: str) -> str:
    """Short label of an ngspice noise vector: its instance path without the prefix and model name."""
    parts = [part for part in name.replace("onoise_", "onoise.").split(".") if part]
    if len(parts) < 2 or parts[0].lower() != "onoise":
        raise ValueError(f"{name!r} is not an ngspice output noise vector")
    parts = parts[1:]
    if parts[0].lower() in ("m", "r", "c", "d", "q") and len(parts) > 1:
        parts = parts[1:]
    if len(parts) > 1 and parts[-1].lower().startswith("msky130_"):
        parts = parts[:-1]
    return "_".join(parts)


def largest_contributions(frequency, spectra: Mapping, gain_per_electron: float, count: int = 5,
                          f_low: float | None = None, f_high: float | None = None) -> list[tuple[str, float]]:
    """The count largest device contributions in electrons rms, largest first, as (label, electrons)."""
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")
    totals = device_contributions(spectra, "onoise")
    electrons = [(device_label(name), group_enc(frequency, [density], gain_per_electron, f_low, f_high))
                 for name, density in totals.items()]
    electrons.sort(key=lambda item: item[1], reverse=True)
    return electrons[:count]


def pulse_gain(time, value, hit_time: float, electrons: float,
               before: float = 0.2e-6, after: float = 0.5e-6) -> float:
    """Peak of a hit's pulse over the mean level just before it, per electron.

    The level is the mean over the before seconds ahead of hit_time and the
    peak the largest value over the after seconds from it. A pulse that does
    not rise above its level is an error.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise ValueError(f"value has shape {value.shape}, time has {time.shape}")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise ValueError("time or value holds a NaN or an infinity")
    electrons = float(electrons)
    if not math.isfinite(electrons) or electrons <= 0:
        raise ValueError(f"the hit must carry a positive charge, got {electrons} e-")
    ahead = (time > hit_time - before) & (time < hit_time)
    following = (time > hit_time) & (time < hit_time + after)
    if not ahead.any() or not following.any():
        raise ValueError(f"the record {time[0]:g} to {time[-1]:g} s does not cover the hit at {hit_time:g} s")
    if time[-1] < hit_time + after:
        raise ValueError(f"the record ends at {time[-1]:g} s, before the hit's peak window closes")
    rise = value[following].max() - value[ahead].mean()
    if not rise > 0:
        raise ValueError(f"the pulse at {hit_time:g} s does not rise above its level")
    return float(rise / electrons)
