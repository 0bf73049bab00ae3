import numpy as np
import pytest

from wradcount.timing import discriminator_delay, dout_delay, settling_time, time_walk

VDD = 1.8
TIME = np.linspace(0, 2e-6, 200001)


def dout_edge(rise_at, fall_at=None, edge=1e-9):
    fall_at = TIME[-1] + 1.0 if fall_at is None else fall_at
    up = np.clip((TIME - rise_at) / edge, 0, 1)
    down = np.clip((fall_at + edge - TIME) / edge, 0, 1)
    return VDD * up * down


def test_dout_delay_to_the_first_edge_after_injection():
    dout = np.maximum(dout_edge(100e-9, 150e-9), dout_edge(530e-9))
    assert dout_delay(TIME, dout, 500e-9, VDD / 2) == pytest.approx(30.5e-9, abs=1e-12)
    assert dout_delay(TIME, dout, 50e-9, VDD / 2) == pytest.approx(50.5e-9, abs=1e-12)


def test_dout_delay_fails_without_a_clean_edge():
    with pytest.raises(ValueError, match="never crosses"):
        dout_delay(TIME, dout_edge(100e-9, 150e-9), 500e-9, VDD / 2)
    with pytest.raises(ValueError, match="already above"):
        dout_delay(TIME, dout_edge(100e-9), 500e-9, VDD / 2)
    with pytest.raises(ValueError, match="outside"):
        dout_delay(TIME, dout_edge(100e-9), 3e-6, VDD / 2)
    with pytest.raises(ValueError):
        dout_delay(TIME[:-1], dout_edge(100e-9), 50e-9, VDD / 2)


def test_walk_is_small_charge_delay_less_large():
    small = dout_delay(TIME, dout_edge(548e-9), 500e-9, VDD / 2)
    large = dout_delay(TIME, dout_edge(514e-9), 500e-9, VDD / 2)
    assert time_walk(small, large) == pytest.approx(34e-9, abs=1e-12)
    assert time_walk(large, small) == pytest.approx(-34e-9, abs=1e-12)
    assert time_walk(20e-9, 20e-9) == 0.0
    with pytest.raises(ValueError):
        time_walk(float("nan"), 10e-9)


def test_discriminator_delay_from_the_analog_crossing():
    din = 0.9 + 0.1 * np.clip((TIME - 500e-9) / 10e-9, 0, 1)
    dout = dout_edge(520e-9)
    # DIN passes 0.95 V at 505 ns and DOUT passes half supply at 520.5 ns.
    assert discriminator_delay(TIME, din, dout, 0.95, VDD / 2, start=400e-9) \
        == pytest.approx(15.5e-9, abs=1e-12)
    assert discriminator_delay(TIME, din, dout, 0.99, VDD / 2) == pytest.approx(11.5e-9, abs=1e-12)


def test_discriminator_delay_is_signed():
    din = 0.9 + 0.1 * np.clip((TIME - 500e-9) / 100e-9, 0, 1)
    dout = dout_edge(520e-9)
    assert discriminator_delay(TIME, din, dout, 0.95, VDD / 2) == pytest.approx(-29.5e-9, abs=1e-12)


def test_discriminator_delay_on_a_falling_node():
    din = 0.9 - 0.1 * np.clip((TIME - 500e-9) / 10e-9, 0, 1)
    dout = dout_edge(520e-9)
    assert discriminator_delay(TIME, din, dout, 0.85, VDD / 2, analog_edge="fall") \
        == pytest.approx(15.5e-9, abs=1e-12)


def test_discriminator_delay_fails_without_crossings():
    din = np.full_like(TIME, 0.9)
    with pytest.raises(ValueError, match="analog node"):
        discriminator_delay(TIME, din, dout_edge(520e-9), 0.95, VDD / 2)
    with pytest.raises(ValueError, match="DOUT"):
        discriminator_delay(TIME, din + 0.1 * (TIME > 500e-9), np.zeros_like(TIME), 0.95, VDD / 2)
    with pytest.raises(ValueError):
        discriminator_delay(TIME, din, dout_edge(520e-9)[:10], 0.85, VDD / 2)


def test_settling_time_of_a_decay_from_either_side():
    time = np.linspace(0, 100e-6, 100001)
    for sign in (1, -1):
        value = 1.0 + sign * 0.1 * np.exp(-np.clip(time - 10e-6, 0, None) / 10e-6)
        # 100 mV decaying with 10 us into a 5 mV band: 10 us * ln 20 after the edge
        settled = settling_time(time, value, 10e-6, 99e-6, 0.005, target=1.0)
        assert settled == pytest.approx(10e-6 * np.log(20), rel=1e-3)
        assert settling_time(time, value, 5e-6, 99e-6, 0.005, target=1.0) == pytest.approx(
            5e-6 + 10e-6 * np.log(20), rel=1e-3)


def test_settling_time_takes_the_last_exit_and_the_final_value():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where((time > 2e-6) & (time < 3e-6), 0.5, 0.0) + np.where(time > 6e-6, 0.2, 0.0)
    # the final value is 0.2, so the record is out of its band until the step at 6 us
    assert settling_time(time, value, 1e-6, 9e-6, 0.01) == pytest.approx(5e-6, abs=2e-9)
    assert settling_time(time, value, 1e-6, 5e-6, 0.01) == pytest.approx(2e-6, abs=2e-9)
    assert settling_time(time, np.zeros_like(time), 1e-6, 5e-6, 0.01) == 0.0


def test_settling_time_refuses_a_bad_window_or_an_unsettled_record():
    time = np.linspace(0, 10e-6, 1001)
    ramp = time * 1e5
    with pytest.raises(ValueError, match="still outside"):
        settling_time(time, ramp, 1e-6, 9e-6, 0.01, target=0.0)
    with pytest.raises(ValueError, match="outside the record"):
        settling_time(time, ramp, 1e-6, 11e-6, 0.01)
    with pytest.raises(ValueError, match="tolerance"):
        settling_time(time, ramp, 1e-6, 9e-6, 0.0)
    with pytest.raises(ValueError):
        settling_time(time[:-1], ramp, 1e-6, 9e-6, 0.01)
