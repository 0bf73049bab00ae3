import random

import numpy as np
import pytest

from wradcount.threshold import bisection_bracket, bisection_record, threshold_from_bisection


def bisect(true_threshold, low=0.0, high=1000.0, steps=10):
    record = []
    for _ in range(steps):
        charge = 0.5 * (low + high)
        fired = charge >= true_threshold
        record.append((charge, fired))
        if fired:
            high = charge
        else:
            low = charge
    return record, 0.5 * (low + high)


@pytest.mark.parametrize("true_threshold", [512.0, 487.3, 999.0, 1.0])
def test_midpoint_of_the_last_bracket(true_threshold):
    record, expected = bisect(true_threshold)
    assert threshold_from_bisection(record) == pytest.approx(expected)
    assert abs(threshold_from_bisection(record) - true_threshold) < 1000.0 / 2**10


def test_order_of_the_record_does_not_matter():
    record = [(500.0, False), (750.0, True), (625.0, True), (562.5, False), (593.75, True)]
    assert bisection_bracket(record) == (562.5, 593.75)
    assert threshold_from_bisection(record) == pytest.approx(578.125)
    shuffled = list(reversed(record))
    assert threshold_from_bisection(shuffled) == pytest.approx(578.125)
    random.Random(3).shuffle(shuffled)
    assert threshold_from_bisection(shuffled) == pytest.approx(578.125)


def test_numpy_booleans_are_accepted():
    record = [(400.0, np.False_), (600.0, np.True_)]
    assert threshold_from_bisection(record) == pytest.approx(500.0)


@pytest.mark.parametrize("record, message", [
    ([], "empty"),
    ([(500.0, False), (750.0, False)], "no charge fired"),
    ([(500.0, True), (250.0, True)], "every charge fired"),
    ([(500.0, True), (750.0, False)], "not monotonic"),
    ([(500.0, False), (400.0, True), (450.0, False), (300.0, True)], "not monotonic"),
    ([(500.0, False), (500.0, True)], "not monotonic"),
    ([(500.0, 1), (250.0, False)], "True or False"),
    ([(500.0, "yes"), (250.0, False)], "True or False"),
    ([(float("nan"), True), (250.0, False)], "finite"),
    ([(-10.0, False), (250.0, True)], "non-negative"),
    ([(500.0,), (250.0, False)], "pair"),
])
def test_bad_records_fail(record, message):
    with pytest.raises(ValueError, match=message):
        threshold_from_bisection(record)


LOG = """bisect 1600 1
bisect 850 0
bisect_high 2600 1
Reset re-loads circuit
bisect_high 1400 0
  bisect 1225 1
peak                =  1.811e+00 from=  3.0e-07 to=  9.0e-07
bisect_high 2000 1
"""


def test_each_range_reads_its_own_steps():
    assert bisection_record(LOG, "bisect", 3) == [(1600.0, True), (850.0, False), (1225.0, True)]
    assert bisection_record(LOG, "bisect_high", 3) == [(2600.0, True), (1400.0, False), (2000.0, True)]
    assert threshold_from_bisection(bisection_record(LOG, "bisect", 3)) == pytest.approx(1037.5)
    assert threshold_from_bisection(bisection_record(LOG, "bisect_high", 3)) == pytest.approx(1700.0)


@pytest.mark.parametrize("text, message", [
    (LOG, "expected 4"),
    ("", "expected 4"),
    (LOG + "bisect 1400 2\n", "expected 4"),
    (LOG + "bisect abc 1\n", "holds no charge"),
])
def test_missing_or_garbled_steps_fail(text, message):
    with pytest.raises(ValueError, match=message):
        bisection_record(text, "bisect", 4)
