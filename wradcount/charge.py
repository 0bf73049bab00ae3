"""Charge-referred figures of the input node."""

import math

import numpy as np

from wradcount.pulses import trace

ELECTRON = 1.602e-19


def step_capacitance(time, value, injection_time: float, charge: float, delay: float,
                     baseline_window: float = 100e-9) -> float:
    """Capacitance in farads that a charge sees on a node, from its step delay after the injection.

    The baseline is the mean of the node over baseline_window before the
    injection, and the step is taken at injection_time + delay. A step of
    the wrong sign for the charge (the node rising for a positive charge
    drawn out) or of zero is an error.
    """
    time, value = trace(time, value)
    injection_time, charge, delay = float(injection_time), float(charge), float(delay)
    if not all(math.isfinite(number) for number in (injection_time, charge, delay, baseline_window)):
        raise ValueError("times and charge must be finite")
    if charge <= 0 or delay <= 0 or baseline_window <= 0:
        raise ValueError("charge, delay and baseline window must be positive")
    moment = injection_time + delay
    if injection_time - baseline_window < time[0] or moment > time[-1]:
        raise ValueError(f"the record does not cover {injection_time - baseline_window:g} to {moment:g}")
    before = (time >= injection_time - baseline_window) & (time < injection_time)
    if not before.any():
        raise ValueError("no sample in the baseline window")
    drop = float(value[before].mean() - np.interp(moment, time, value))
    if drop <= 0:
        raise ValueError(f"the node did not fall after the injection (step {-drop:g} V)")
    return charge / drop
