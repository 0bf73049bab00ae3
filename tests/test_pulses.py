import numpy as np
import pytest

from wradcount.pulses import (count_pulses, crossings, falling_crossings, largest_dip, logic_pulses,
                              rise_time, rising_crossings)


def triangle():
    time = np.arange(11.0)
    return time, 5.0 - np.abs(time - 5.0)


def trapezoid(time, edges, high=1.8):
    """Logic waveform from (rise start, fall start) pairs, with edges one unit long."""
    value = np.zeros_like(time)
    for start, stop in edges:
        value = np.maximum(value, np.clip(time - start, 0, 1) * np.clip(stop + 1 - time, 0, 1) * high)
    return value


# crossings

def test_crossings_interpolate_each_edge():
    time, value = triangle()
    np.testing.assert_allclose(rising_crossings(time, value, 2.3), [2.3])
    np.testing.assert_allclose(falling_crossings(time, value, 2.3), [7.7])
    np.testing.assert_allclose(crossings(time, value, 4.0, "fall"), [6.0])


def test_crossings_on_a_sample_alternate():
    time = np.arange(5.0)
    value = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
    np.testing.assert_allclose(rising_crossings(time, value, 1.0), [1.0, 3.0])
    np.testing.assert_allclose(falling_crossings(time, value, 1.0), [1.0])


def test_crossings_reject_garbled_input():
    time, value = triangle()
    with pytest.raises(ValueError):
        crossings(time, value, 1.0, "up")
    with pytest.raises(ValueError):
        crossings(time[:-1], value, 1.0)
    with pytest.raises(ValueError):
        crossings(time[::-1], value, 1.0)
    with pytest.raises(ValueError):
        crossings(time, np.where(time == 3, np.nan, value), 1.0)
    with pytest.raises(ValueError):
        crossings(time, value, float("nan"))
    with pytest.raises(ValueError):
        crossings([0.0], [1.0], 0.5)


# logic pulses

def test_logic_pulses_time_the_middle_of_the_band():
    time = np.linspace(0, 100, 10001)
    value = trapezoid(time, [(10, 20), (50, 70)])
    pulses = logic_pulses(time, value, 0.54, 1.26)
    assert len(pulses) == 2
    np.testing.assert_allclose(pulses[0], (10.5, 20.5), atol=1e-9)
    np.testing.assert_allclose(pulses[1], (50.5, 70.5), atol=1e-9)


def test_glitch_inside_band_is_no_pulse():
    time = np.linspace(0, 100, 10001)
    value = trapezoid(time, [(10, 20)]) + trapezoid(time, [(40, 42)], high=1.0)
    pulses = logic_pulses(time, value, 0.54, 1.26)
    assert len(pulses) == 1
    np.testing.assert_allclose(pulses[0], (10.5, 20.5), atol=1e-9)


def test_ringing_edge_takes_last_middle_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
    value = np.array([0.0, 1.0, 0.8, 1.0, 1.8, 1.0, 0.8, 0.0])
    pulses = logic_pulses(time, value, 0.54, 1.26)
    rise, fall = pulses[0]
    assert rise == pytest.approx(2.5)
    assert fall == pytest.approx(5.5)


def test_pulse_high_at_end_has_no_fall():
    time = np.linspace(0, 100, 10001)
    value = trapezoid(time, [(10, 20), (90, 200)])
    pulses = logic_pulses(time, value, 0.54, 1.26)
    assert len(pulses) == 2
    assert pulses[1][0] == pytest.approx(90.5)
    assert pulses[1][1] is None


def test_pulse_high_at_start_rises_there():
    time = np.linspace(0, 100, 10001)
    value = trapezoid(time, [(-5, 30)])
    pulses = logic_pulses(time, value, 0.54, 1.26)
    assert pulses[0][0] == 0.0
    assert pulses[0][1] == pytest.approx(30.5)


def test_logic_pulses_need_an_ordered_band():
    time = np.linspace(0, 10, 11)
    with pytest.raises(ValueError):
        logic_pulses(time, time, 1.26, 0.54)
    with pytest.raises(ValueError):
        logic_pulses(time, time, 0.9, 0.9)


def test_count_pulses_in_a_window():
    pulses = [(10.0, 20.0), (50.0, 70.0), (90.0, None)]
    assert count_pulses(pulses, 0.0, 100.0) == 3
    assert count_pulses(pulses, 10.0, 50.0) == 1
    assert count_pulses(pulses, 15.0, 90.0) == 1
    assert count_pulses(pulses, 50.0, 90.1) == 2
    assert count_pulses([], 0.0, 1.0) == 0
    with pytest.raises(ValueError):
        count_pulses(pulses, 50.0, 10.0)


# rise time

def shaped_pulse(time, base=0.45, height=0.3, start=100e-9, tau=5e-9):
    edge = height * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    decay = np.exp(-np.clip(time - start - 60e-9, 0, None) / 200e-9)
    return base + edge * decay


def test_rise_time_of_an_exponential_edge():
    time = np.linspace(0, 400e-9, 40001)
    value = shaped_pulse(time)
    measured = rise_time(time, value, baseline_window=(0, 90e-9), peak_window=(100e-9, 400e-9))
    assert measured == pytest.approx(5e-9 * np.log(9), rel=5e-3)


def test_rise_time_of_a_linear_edge_with_levels_given():
    time = np.array([0.0, 10.0, 20.0, 30.0])
    value = np.array([0.2, 0.2, 1.2, 1.2])
    assert rise_time(time, value, baseline=0.2, peak=1.2) == pytest.approx(8.0)
    assert rise_time(time, value, baseline=0.2, peak=1.2, low_fraction=0.2, high_fraction=0.8) \
        == pytest.approx(6.0)


def test_rise_time_of_a_two_slope_edge():
    # Fast to half height then slow, so a swapped or offset level moves the answer a lot.
    time = np.array([0.0, 10.0, 12.0, 20.0, 40.0])
    value = np.array([0.0, 0.0, 0.5, 1.0, 1.0])
    assert rise_time(time, value, baseline=0.0, peak=1.0) == pytest.approx(18.4 - 10.4)
    assert rise_time(time, value, baseline=0.0, peak=1.0, low_fraction=0.5, high_fraction=0.9) \
        == pytest.approx(18.4 - 12.0)


def test_rise_time_after_a_bump_on_the_baseline():
    # The bump crosses 10% first, but the edge starts at the last 10% crossing.
    time = np.array([0.0, 2.0, 4.0, 6.0, 10.0, 20.0, 40.0])
    value = np.array([0.0, 0.0, 0.2, 0.0, 0.0, 1.0, 1.0])
    assert rise_time(time, value, baseline=0.0, peak=1.0) == pytest.approx(8.0)


def test_rise_time_of_a_negative_pulse():
    time = np.linspace(0, 400e-9, 40001)
    value = 2 * 0.45 - shaped_pulse(time)
    measured = rise_time(time, value, baseline_window=(0, 90e-9), peak_window=(100e-9, 400e-9))
    assert measured == pytest.approx(5e-9 * np.log(9), rel=5e-3)


def test_rise_time_rejects_bad_requests():
    time = np.linspace(0, 400e-9, 4001)
    value = shaped_pulse(time)
    with pytest.raises(ValueError, match="never reaches"):
        rise_time(time, value, baseline=0.45, peak=1.0)
    with pytest.raises(ValueError, match="exactly one"):
        rise_time(time, value, baseline=0.45, baseline_window=(0, 1e-9), peak=0.75)
    with pytest.raises(ValueError, match="exactly one"):
        rise_time(time, value, baseline=0.45)
    with pytest.raises(ValueError, match="no height"):
        rise_time(time, value, baseline=0.45, peak=0.45)
    with pytest.raises(ValueError, match="holds no sample"):
        rise_time(time, value, baseline_window=(1e-6, 2e-6), peak=0.75)
    with pytest.raises(ValueError):
        rise_time(time, value, baseline=0.45, peak=0.75, low_fraction=0.9, high_fraction=0.1)
    with pytest.raises(ValueError):
        rise_time(time, np.where(time > 2e-7, np.nan, value), baseline=0.45, peak=0.75)


# dip after a trip

def test_largest_dip_finds_a_notch_in_the_rise():
    time = np.linspace(0, 100, 1001)
    rise = np.clip(time / 50, 0, 1) * 0.06
    notch = np.where(time >= 20, 0.003 * np.exp(-(time - 20) / 5), 0.0)
    fall = np.where(time > 60, (time - 60) * 0.002, 0.0)
    dip = largest_dip(time, rise - notch - fall, 10, 100)
    assert 0.0025 < dip < 0.0031
    assert largest_dip(time, rise - 2 * notch - fall, 10, 100) > 1.8 * dip
    assert largest_dip(time, rise - fall, 10, 100) == 0.0


def test_largest_dip_ignores_the_decay_after_the_peak():
    time, value = triangle()
    assert largest_dip(time, value, 0, 10) == 0.0
    assert largest_dip(time, -value, 0, 10) == 0.0


def test_largest_dip_rejects_a_bad_window():
    time, value = triangle()
    with pytest.raises(ValueError):
        largest_dip(time, value, 5, 5)
    with pytest.raises(ValueError, match="outside"):
        largest_dip(time, value, 2, 20)
    with pytest.raises(ValueError, match="fewer"):
        largest_dip(time, value, 2.2, 2.8)
    with pytest.raises(ValueError):
        largest_dip(time[:-1], value, 0, 5)


def test_pulse_after_picks_the_one_pulse_in_its_window():
    from wradcount.pulses import pulse_after
    found = [(1.0e-6, 1.5e-6), (3.2e-6, 4.0e-6), (9.0e-6, None)]
    assert pulse_after(found, 3.0e-6, 1e-6) == (3.2e-6, 4.0e-6)
    assert pulse_after(found, 0.5e-6, 1e-6) == (1.0e-6, 1.5e-6)
    with pytest.raises(ValueError, match="0 pulses"):
        pulse_after(found, 5.0e-6, 1e-6)
    with pytest.raises(ValueError, match="2 pulses"):
        pulse_after(found, 0.5e-6, 3e-6)
    with pytest.raises(ValueError, match="never ends"):
        pulse_after(found, 8.5e-6, 1e-6)
    with pytest.raises(ValueError):
        pulse_after(found, 3.0e-6, 0.0)
