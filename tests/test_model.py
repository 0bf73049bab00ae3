import math
from pathlib import Path

import numpy as np
import pytest

from wradcount import model, waveform
from wradcount.bench import model as bench

CASES = Path(__file__).parent / "cases"


def trapezoid(time, rise, fall, edge=10e-9, high=1.8):
    return high * np.clip((time - rise) / edge, 0, 1) * np.clip((fall + edge - time) / edge, 0, 1)


# pulse width

def test_pulse_width_of_a_written_dout():
    record = waveform.read_wrdata(CASES / "model_dout.txt")
    assert model.pulse_width(record.scale, record.lookup("dout"), 0.9) == pytest.approx(750e-9, abs=1e-15)


def test_pulse_width_takes_the_first_pulse_after_start():
    time = np.linspace(0, 3e-6, 30001)
    value = np.maximum(trapezoid(time, 0.5e-6, 0.8e-6), trapezoid(time, 2.0e-6, 2.6e-6))
    assert model.pulse_width(time, value, 0.9) == pytest.approx(0.3e-6, abs=1e-12)
    assert model.pulse_width(time, value, 0.9, start=1e-6) == pytest.approx(0.6e-6, abs=1e-12)


def test_pulse_width_rejects_swapped_and_missing_edges():
    time = np.linspace(0, 3e-6, 30001)
    inverted = 1.8 - trapezoid(time, 1e-6, 2e-6)
    with pytest.raises(ValueError, match="already"):
        model.pulse_width(time, inverted, 0.9)
    with pytest.raises(ValueError, match="never falls"):
        model.pulse_width(time, inverted, 0.9, start=1.5e-6)
    with pytest.raises(ValueError, match="never falls"):
        model.pulse_width(time, trapezoid(time, 1e-6, 5e-6), 0.9)
    with pytest.raises(ValueError, match="never rises"):
        model.pulse_width(time, np.zeros_like(time), 0.9)
    with pytest.raises(ValueError, match="never rises"):
        model.pulse_width(time, trapezoid(time, 1e-6, 2e-6), 0.9, start=2.5e-6)


def test_pulse_width_rejects_garbled_input():
    time = np.linspace(0, 3e-6, 301)
    value = trapezoid(time, 1e-6, 2e-6)
    with pytest.raises(ValueError):
        model.pulse_width(time[::-1], value, 0.9)
    with pytest.raises(ValueError):
        model.pulse_width(time[:-1], value, 0.9)
    with pytest.raises(ValueError):
        model.pulse_width(time, np.where(time > 1.5e-6, np.nan, value), 0.9)
    with pytest.raises(ValueError):
        model.pulse_width(time, value, 0.9, start=4e-6)


# straight-line INL

def test_inl_of_a_line_with_one_point_moved():
    # The moved point sits at the mean charge, so the fitted slope stays 2 and the
    # intercept rises by a ninth of the shift.
    charge = np.arange(0.0, 9.0) * 1000
    tot = 100 + 0.002 * charge
    tot[4] += 9.0
    inl, slope, intercept = model.straight_line_inl(charge, tot)
    assert slope == pytest.approx(0.002, rel=1e-12)
    assert intercept == pytest.approx(101.0, rel=1e-12)
    assert inl == pytest.approx(100 * 8.0 / 117.0, rel=1e-12)


def test_inl_is_zero_on_a_line_and_ignores_order():
    charge = np.array([800.0, 8000.0, 2000.0, 5000.0])
    tot = 3.0 + 0.13 * charge
    inl, slope, _ = model.straight_line_inl(charge, tot)
    assert inl == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(0.13)
    moved = tot.copy()
    moved[1] -= 20.0
    assert model.straight_line_inl(charge, moved)[0] == pytest.approx(
        model.straight_line_inl(charge[::-1], moved[::-1])[0])


def test_inl_rejects_garbled_input():
    with pytest.raises(ValueError):
        model.straight_line_inl([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        model.straight_line_inl([1.0, 1.0, 2.0, 2.0], [1.0, 1.0, 2.0, 2.0])
    with pytest.raises(ValueError):
        model.straight_line_inl([1.0, 2.0, 3.0], [1.0, float("nan"), 3.0])
    with pytest.raises(ValueError):
        model.straight_line_inl([1.0, 2.0, 3.0], [1.0, 2.0])
    with pytest.raises(ValueError, match="not positive"):
        model.straight_line_inl([1.0, 2.0, 3.0], [1.0, 0.0, -1.0])


# percentage error

def test_percent_error_divides_by_the_reference():
    assert model.percent_error(110.0, 100.0) == pytest.approx(10.0)
    assert model.percent_error(90.0, 100.0) == pytest.approx(10.0)
    assert model.percent_error(100.0, 110.0) == pytest.approx(100 * 10 / 110)
    assert model.percent_error(-90.0, -100.0) == pytest.approx(10.0)


def test_percent_error_rejects_a_zero_or_missing_reference():
    with pytest.raises(ValueError):
        model.percent_error(1.0, 0.0)
    with pytest.raises(ValueError):
        model.percent_error(float("nan"), 1.0)
    with pytest.raises((TypeError, ValueError)):
        model.percent_error(None, 1.0)


# fits of the block runs

def test_resample_onto_a_uniform_grid():
    time = np.array([0.0, 1e-9, 4e-9, 10e-9])
    grid, value = model.resample(time, 2 * time, 0.5e-9, 1e-9, 3e-9)
    np.testing.assert_allclose(grid, [1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9])
    np.testing.assert_allclose(value, 2 * grid)
    with pytest.raises(ValueError, match="inside"):
        model.resample(time, time, 0.5e-9, 1e-9, 11e-9)
    with pytest.raises(ValueError):
        model.resample(time, time, -1e-9)


def test_window_slope_and_decay():
    time = np.linspace(0, 100e-6, 10001)
    assert model.window_slope(time, 0.7 - 1e3 * time, 10e-6, 90e-6) == pytest.approx(-1e3)
    value = 0.75 + 2e-3 * np.exp(-time / 30e-6)
    assert model.decay_time_constant(time, value, 0.75, 3e-6, 60e-6) == pytest.approx(30e-6, rel=1e-9)
    with pytest.raises(ValueError, match="crosses"):
        model.decay_time_constant(time, value, 0.7505, 3e-6, 60e-6)
    with pytest.raises(ValueError, match="outside"):
        model.decay_time_constant(time, value, 0.75, 3e-6, 160e-6)


def test_decay_floor_stops_the_fit_above_the_residue():
    # A 4 us decay whose tail settles 30 nV under the baseline, as a fast coupling's does in ngspice.
    time = np.linspace(0, 100e-6, 10001)
    value = 0.75 - 30e-9 + 2e-3 * np.exp(-time / 4e-6)
    with pytest.raises(ValueError, match="crosses"):
        model.decay_time_constant(time, value, 0.75, 3e-6, 60e-6)
    assert model.decay_time_constant(time, value, 0.75, 3e-6, 60e-6, floor=0.01) == pytest.approx(4e-6, rel=1e-3)
    # A falling decay and a slow one, so a swapped sign or a factor of 2 shows.
    falling = 0.75 - 2e-3 * np.exp(-time / 8e-6)
    assert model.decay_time_constant(time, falling, 0.75, 3e-6, 60e-6, floor=0.01) == pytest.approx(8e-6, rel=1e-6)
    # A slow decay never reaches a 1 % floor in the window, so the floor leaves its fit alone.
    slow = 0.75 + 2e-3 * np.exp(-time / 30e-6)
    assert (model.decay_time_constant(time, slow, 0.75, 3e-6, 60e-6, floor=0.01)
            == model.decay_time_constant(time, slow, 0.75, 3e-6, 60e-6))
    # A wrong baseline still shows as a crossing well above the floor.
    with pytest.raises(ValueError, match="crosses"):
        model.decay_time_constant(time, slow, 0.7505, 3e-6, 60e-6, floor=0.01)
    with pytest.raises(ValueError, match="floor"):
        model.decay_time_constant(time, slow, 0.75, 3e-6, 60e-6, floor=1.0)
    with pytest.raises(ValueError, match="floor"):
        model.decay_time_constant(time, value, 0.75, 3e-6, 60e-6, floor=0.999)
    with pytest.raises(ValueError):
        model.decay_time_constant(time, value, float("nan"), 3e-6, 60e-6, floor=0.01)


def test_step_time_constant_skips_the_kick():
    time = np.linspace(0, 600e-9, 6001)
    after = time > 100e-9
    value = np.where(after, -170e-12 * (1 - np.exp(-(time - 100e-9) / 30e-9)), 0.0)
    value += np.where(after, 200e-12 * np.exp(-(time - 100e-9) / 1e-9), 0.0)
    tau = model.step_time_constant(time, value, 100e-9, 50e-9, (450e-9, 600e-9))
    assert tau == pytest.approx(30e-9, rel=0.02)
    with pytest.raises(ValueError, match="where it was"):
        model.step_time_constant(time, np.zeros_like(time), 100e-9, 50e-9, (450e-9, 600e-9))


def test_fit_knee_finds_centre_and_width():
    sense = np.linspace(0.6, 1.3, 701)
    current = 1.3e-9 * np.tanh((sense - 0.93) / 0.07)
    centre, width = model.fit_knee(sense, current, 1.3e-9)
    assert centre == pytest.approx(0.93, abs=1e-9)
    assert width == pytest.approx(0.07, rel=1e-9)
    with pytest.raises(ValueError, match="rise"):
        model.fit_knee(sense, -current, 1.3e-9)
    with pytest.raises(ValueError, match="fewer than three"):
        model.fit_knee(sense[:3], current[:3], 1.3e-9)


def test_fit_recharge_separates_conductance_and_reverse_current():
    drop = np.linspace(0, 0.3, 151)
    extra = 40e-12 * drop + 2e-12 * np.expm1(drop / 0.05)
    conductance, reverse, scale = model.fit_recharge(drop, extra)
    assert conductance == pytest.approx(40e-12, rel=0.05)
    assert reverse == pytest.approx(2e-12, rel=0.05)
    assert scale == pytest.approx(0.05, rel=0.05)
    assert model.fit_recharge(drop, 140e-12 * drop) == pytest.approx((140e-12, 0.0, 0.1), rel=1e-6)

    # A source whose output conductance falls with the drop bends the other way
    conductance, reverse, _ = model.fit_recharge(drop, 200e-12 * drop - 150e-12 * drop ** 2)
    assert reverse == 0.0
    assert conductance == pytest.approx(200e-12 - 150e-12 * np.dot(drop, drop ** 2) / np.dot(drop, drop))
    with pytest.raises(ValueError):
        model.fit_recharge(-drop, extra)


# amplifier

def test_low_pass_is_the_exact_one_pole_step():
    time = np.arange(0, 2e-6, 0.5e-9)
    step = (time >= 100e-9).astype(float)
    response = model.low_pass(time, step, 40e-9)
    expected = np.where(time >= 100e-9, 1 - np.exp(-(time - 100e-9 + 0.5e-9) / 40e-9), 0.0)
    np.testing.assert_allclose(response, expected, atol=1e-12)
    with pytest.raises(ValueError, match="uniform"):
        model.low_pass(np.append(time, 3e-6), np.append(step, 1.0), 40e-9)


def test_amplifier_response_gain_swing_and_creep():
    time = np.arange(0, 4e-6, 0.5e-9)
    drop = np.where(time > 0.1e-6, 0.01, 0.0)
    settled = model.amplifier_response(time, drop, 20.0, 30e-9)
    assert settled[-1] == pytest.approx(0.2, rel=1e-9)
    clipped = model.amplifier_response(time, drop, 20.0, 30e-9, swing_up=0.1)
    assert clipped[-1] == pytest.approx(0.1 * math.tanh(2.0), rel=1e-9)
    below = model.amplifier_response(time, -drop, 20.0, 30e-9, swing_down=0.1)
    assert below[-1] == pytest.approx(-0.1 * math.tanh(2.0), rel=1e-9)

    # A steady drop of many scales creeps at the full rate: 10 mV/us for 3.9 us
    creeping = model.amplifier_response(time, drop, 20.0, 30e-9, creep_rate=1e4, creep_scale=0.001)
    assert creeping[-1] - settled[-1] == pytest.approx(20.0 * 1e4 * 3.9e-6, rel=0.01)


def test_fit_amplifier_recovers_known_parameters():
    time = np.arange(0, 1.5e-6, 0.5e-9)
    drop = np.where(time > 0.1e-6, 0.02 * np.clip(1 - (time - 0.1e-6) / 0.8e-6, 0, 1), 0.0)
    drop -= np.where(time > 1.0e-6, 0.015 * np.exp(-(time - 1.0e-6) / 0.2e-6), 0.0)
    truth = {"gain": 20.0, "tau": 30e-9, "swing_up": 0.8, "swing_down": 0.2, "creep_rate": 8e3}
    response = model.amplifier_response(time, drop, 20.0, 30e-9, 0.8, 0.2, 8e3, 0.025)
    guess = {"gain": 15.0, "tau": 45e-9, "swing_up": 0.8, "swing_down": 0.3, "creep_rate": 0.0}
    fitted = model.fit_amplifier([(time, drop, response)], guess, 0.025,
                                 ("gain", "tau", "swing_down", "creep_rate"))
    assert fitted["gain"] == pytest.approx(truth["gain"], rel=0.02)
    assert fitted["tau"] == pytest.approx(truth["tau"], rel=0.05)
    assert fitted["swing_down"] == pytest.approx(truth["swing_down"], rel=0.1)
    assert fitted["swing_up"] == 0.8
    assert fitted["misfit"] < 1e-3
    with pytest.raises(ValueError, match="cannot fit"):
        model.fit_amplifier([(time, drop, response)], guess, 0.025, ("pole",))


# comparator

def test_step_delay_matches_the_integrated_state():
    time = np.arange(0, 600e-9, 0.05e-9)
    overdrive = np.where(time >= 100e-9, 0.02, -0.04)
    state = model.comparator_state(time, overdrive, 0.03, 40e-9, 120e-9)
    crossing = np.interp(0.0, state, time)
    expected = model.step_delay(0.04, 0.02, 0.03, 40e-9)
    assert crossing - 100e-9 == pytest.approx(expected, abs=0.2e-9)
    assert expected == pytest.approx(40e-9 * math.log((math.tanh(2 / 3) + math.tanh(4 / 3)) / math.tanh(2 / 3)))


def test_comparator_fits_round_trip():
    v_od, tau_rise, tau_fall = 0.03, 40e-9, 130e-9
    small = (0.01, model.step_delay(0.036, 0.01, v_od, tau_rise))
    large = (0.2, model.step_delay(0.036, 0.2, v_od, tau_rise))
    fitted = model.fit_comparator_rise(0.036, small, large)
    assert fitted == pytest.approx((v_od, tau_rise), rel=1e-6)
    with pytest.raises(ValueError, match="no shorter"):
        model.fit_comparator_rise(0.036, (0.01, 30e-9), (0.2, 40e-9))

    time = np.arange(0, 1.2e-6, 0.2e-9)
    overdrive = 0.15 - 0.76e6 * np.clip(time - 0.2e-6, 0, None)
    state = model.comparator_state(time, overdrive, v_od, tau_rise, tau_fall)
    delay = np.interp(0.0, state[::-1], time[::-1]) - (0.2e-6 + 0.15 / 0.76e6)
    assert model.fit_comparator_fall(time, overdrive, delay, v_od, tau_rise) == pytest.approx(tau_fall, rel=1e-3)
    with pytest.raises(ValueError, match="start above"):
        model.fit_comparator_fall(time, -overdrive, delay, v_od, tau_rise)


# bench plumbing

def test_failed_ngspice_log_is_caught():
    text = (CASES / "model_ngspice_failed.log").read_text()
    found = bench.simulation_errors(text)
    assert any("Timestep too small" in line for line in found)
    assert bench.simulation_errors("No. of Data Rows : 1532\nNote: Simulation executed from .control section\n") == []


def test_deck_with_an_unfilled_value_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="no value"):
        bench.write_deck(tmp_path, "reset.sp", "reset.sp", {"HEADER": "h", "NETLIST": "n"})
    with pytest.raises(FileNotFoundError):
        bench.write_deck(tmp_path, "missing.sp", "missing.sp", {})
