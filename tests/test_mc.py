import numpy as np
import pytest

from sutmix import mc, measure


def test_summary_takes_the_largest_magnitude_in_both_orders():
    for values in ([1.0, -3.0, 2.0], [2.0, 1.0, -3.0]):
        line = mc.summary("if_offset_mv", values)
        assert "worst -3" in line
        assert "mean +0" in line


def test_summary_worst_is_the_value_nearest_the_limit():
    assert "worst +19.9" in mc.summary("range_mv", [20.5, 19.9, 21.0])
    assert "worst +1.45" in mc.summary("lsb_mv", [1.30, 1.45, 1.40])


def test_summary_counts_the_seeds_past_a_limit():
    assert "2 of 4 past the max of 10" in mc.summary("lo_mv", [3.0, 10.5, 12.0, 9.9])
    assert "1 of 3 past the min of 20" in mc.summary("range_mv", [20.5, 19.9, 21.0])


def test_summary_needs_two_values():
    with pytest.raises(measure.MeasurementError):
        mc.summary("lo_mv", [])


def test_summary_holds_the_tail_against_the_limit_in_both_senses():
    steps = [1.43, 1.44, 1.45, 1.46]
    sigma = np.std(steps, ddof=1)
    assert mc.tail_value("max", steps) == pytest.approx(1.445 + 4 * sigma)
    assert mc.tail_value("min", steps) == pytest.approx(1.445 - 4 * sigma)
    assert "mean plus 4 sigma +1.497, within the max" in mc.summary("lsb_mv", steps)
    assert "past the min" in mc.summary("range_mv", [20.1, 20.3, 20.5])


def test_summary_refuses_a_seed_without_a_value():
    with pytest.raises(measure.MeasurementError):
        mc.summary("lsb_mv", [1.4, float("nan"), 1.41])
