import numpy as np
import pytest

from wradcount.charge import ELECTRON, step_capacitance

TIME = np.linspace(0, 4e-6, 40001)


def node(capacitance, charge, at=2e-6, rest=1.2, recovery=None):
    value = np.full(TIME.shape, rest)
    after = TIME >= at
    value[after] -= charge / capacitance
    if recovery is not None:
        value[after] += recovery * (TIME[after] - at)
    return value


def test_capacitance_of_a_known_step():
    charge = 800 * ELECTRON
    assert step_capacitance(TIME, node(30e-15, charge), 2e-6, charge, 2e-9) == pytest.approx(30e-15, rel=1e-9)
    assert step_capacitance(TIME, node(60e-15, charge), 2e-6, charge, 2e-9) == pytest.approx(60e-15, rel=1e-9)


def test_recovery_after_the_step_reads_as_more_capacitance():
    charge = 800 * ELECTRON
    slow = step_capacitance(TIME, node(30e-15, charge, recovery=100.0), 2e-6, charge, 2e-9)
    fast = step_capacitance(TIME, node(30e-15, charge, recovery=1000.0), 2e-6, charge, 2e-9)
    assert 30e-15 < slow < fast


def test_a_rising_node_or_a_bad_window_fails():
    charge = 800 * ELECTRON
    with pytest.raises(ValueError, match="did not fall"):
        step_capacitance(TIME, node(-30e-15, charge), 2e-6, charge, 2e-9)
    with pytest.raises(ValueError, match="did not fall"):
        step_capacitance(TIME, np.full(TIME.shape, 1.2), 2e-6, charge, 2e-9)
    with pytest.raises(ValueError, match="cover"):
        step_capacitance(TIME, node(30e-15, charge), 3.999e-6, charge, 2e-9)
    with pytest.raises(ValueError, match="positive"):
        step_capacitance(TIME, node(30e-15, charge), 2e-6, -charge, 2e-9)
    with pytest.raises(ValueError):
        step_capacitance(TIME[:-1], node(30e-15, charge), 2e-6, charge, 2e-9)
