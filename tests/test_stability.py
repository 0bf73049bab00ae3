import math

import numpy as np
import pytest

from wradcount.stability import crossover, middlebrook, worst_margins

FREQUENCY = np.logspace(3, 10, 7 * 40 + 1)


def integrator_with_pole(unity, pole, frequency=FREQUENCY):
    """T = w_u / (s (1 + s / w_p)), with its exact crossover and margin."""
    s = 2j * np.pi * frequency
    gain = 2 * np.pi * unity / (s * (1 + s / (2 * np.pi * pole)))
    # w^2 (1 + w^2 / p^2) = u^2, solved for w
    crossing = pole * math.sqrt(0.5 * (-1 + math.sqrt(1 + 4 * unity**2 / pole**2)))
    return gain, crossing, 90.0 - math.degrees(math.atan(crossing / pole))


def test_middlebrook_recovers_the_loop_gain():
    gain, _, _ = integrator_with_pole(30e6, 60e6)
    # Any impedance ratio between the two sides of the probe
    ratio = (2.0 + 1j * FREQUENCY / 1e8) / (1 + 1j * FREQUENCY / 3e7)
    voltage = gain * (1 + ratio) + ratio
    current = gain * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(middlebrook(voltage, current), gain, rtol=1e-9)
    assert not np.allclose(voltage, gain, rtol=0.1)


def test_middlebrook_rejects_bad_input():
    with pytest.raises(ValueError, match="shape"):
        middlebrook(np.ones(3), np.ones(4))
    with pytest.raises(ValueError, match="NaN"):
        middlebrook(np.array([1.0, np.nan]), np.ones(2))
    with pytest.raises(ValueError, match="no loop"):
        middlebrook(np.array([-1.0]), np.array([-1.0]))


@pytest.mark.parametrize("unity, pole", [(30e6, 60e6), (30e6, 15e6), (5e6, 500e6)])
def test_crossover_and_margin(unity, pole):
    gain, crossing, margin = integrator_with_pole(unity, pole)
    found_unity, found_margin = crossover(FREQUENCY, gain)
    assert found_unity == pytest.approx(crossing, rel=2e-3)
    assert found_margin == pytest.approx(margin, abs=0.2)


def test_more_phase_lag_gives_less_margin():
    gain, _, margin = integrator_with_pole(30e6, 60e6)
    delayed = gain * np.exp(-2j * np.pi * FREQUENCY * 2e-9)
    unity, found = crossover(FREQUENCY, delayed)
    assert found == pytest.approx(margin - 360 * unity * 2e-9, abs=0.3)
    assert found < margin - 15


def test_two_poles_and_a_swapped_sign():
    s = 2j * np.pi * FREQUENCY
    gain = 100 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 1e8)))
    unity, margin = crossover(FREQUENCY, gain)
    # |T| = 1 at 9.9504 MHz, where the poles take 89.42 and 5.69 degrees
    assert unity == pytest.approx(9.9504e6, rel=1e-3)
    assert margin == pytest.approx(84.89, abs=0.1)
    with pytest.raises(ValueError, match="not negative feedback"):
        crossover(FREQUENCY, -gain)


def dip(first, second):
    """|T| passes 1 three times, with margins of first, 85 and second degrees."""
    frequency = np.arange(1.0, 7.0)
    magnitude = np.array([10, 2, 0.5, 2, 0.5, 0.1])
    # Each pass lies midway in log magnitude, so its margin is 180 plus the mean of two phases
    third = 2 * (second - 180) + 10 + first
    phase = np.radians([-5, first - 180, first - 180, -10 - first, third, third])
    return frequency, magnitude * np.exp(1j * phase)


@pytest.mark.parametrize("first, second", [(40.0, 70.0), (70.0, 40.0)])
def test_every_pass_through_unity_is_judged(first, second):
    frequency, gain = dip(first, second)
    unity, margin = crossover(frequency, gain)
    assert unity == pytest.approx(math.sqrt(4 * 5))
    assert margin == pytest.approx(min(first, second))


@pytest.mark.parametrize("frequency, gain, message", [
    (FREQUENCY, np.full(FREQUENCY.size, 2 + 0j), "never falls"),
    (FREQUENCY, np.full(FREQUENCY.size, 0.5 + 0j), "below 1 from the start"),
    (FREQUENCY[::-1], integrator_with_pole(30e6, 60e6)[0], "increasing"),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1.0), "NaN"),
    (FREQUENCY[:-1], integrator_with_pole(30e6, 60e6)[0], "shape"),
    (FREQUENCY[:1], integrator_with_pole(30e6, 60e6)[0][:1], "two frequencies"),
])
def test_bad_loop_gains_fail(frequency, gain, message):
    with pytest.raises(ValueError, match=message):
        crossover(frequency, gain)


def test_worst_margins_in_both_orders():
    margins = {("low", "settle_low"): 60.0, ("low", "settle_high"): 50.0,
               ("high", "settle_low"): 40.0, ("high", "settle_high"): 70.0}
    assert worst_margins(margins) == ({"low": 50.0, "high": 40.0}, 40.0)
    swapped = {("low", "settle_low"): 40.0, ("low", "settle_high"): 70.0,
               ("high", "settle_low"): 60.0, ("high", "settle_high"): 50.0}
    assert worst_margins(swapped) == ({"low": 40.0, "high": 50.0}, 40.0)
    assert worst_margins(dict(reversed(list(swapped.items())))) == ({"high": 50.0, "low": 40.0}, 40.0)


def test_worst_margins_reject_bad_input():
    with pytest.raises(ValueError, match="no margin"):
        worst_margins({})
    with pytest.raises(ValueError):
        worst_margins({("low", "settle_low"): float("nan")})
