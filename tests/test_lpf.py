import math

import numpy as np
import pytest

from sutmix import measure, post

STEP = 5e-12
LO_PERIOD = 1 / 2.35e9


def lpf_record(path, tau, step=0.02, sign=1, ripple=0.0):
    time = np.arange(0, 45e-9 + STEP / 2, STEP)
    rising = np.where(time > 10e-9, 1 - np.exp(-(time - 10e-9) / tau), 0.0)
    output = sign * step * rising + ripple * np.sin(2 * np.pi * time / LO_PERIOD)
    source = sign * step * (time > 10e-9)
    columns = [0.86 + source / 2, 0.86 - source / 2, 0.86 + output / 2, 0.86 - output / 2]
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))


def test_lpf_known_time_constant(tmp_path):
    lpf_record(tmp_path / "lpf_row.txt", tau=4e-9)
    found = post.lpf(tmp_path)
    assert found["tau_ns"] == pytest.approx(4.0, rel=0.01)
    assert found["t63_ns"] == pytest.approx(4.0, rel=0.02)
    assert found["step_mv"] == pytest.approx(20, rel=1e-3)


def test_lpf_falling_step_gives_the_same_time_constant(tmp_path):
    lpf_record(tmp_path / "lpf_row.txt", tau=5e-9, sign=-1)
    assert post.lpf(tmp_path)["tau_ns"] == pytest.approx(5.0, rel=0.01)


def test_lpf_ignores_lo_ripple(tmp_path):
    lpf_record(tmp_path / "lpf_row.txt", tau=4e-9, ripple=2e-3)
    assert post.lpf(tmp_path)["tau_ns"] == pytest.approx(4.0, rel=0.02)


def test_lpf_slow_filter_is_not_read_as_fast(tmp_path):
    lpf_record(tmp_path / "lpf_row.txt", tau=7e-9)
    assert post.lpf(tmp_path)["tau_ns"] > 6


def test_lpf_fails_without_a_step(tmp_path):
    lpf_record(tmp_path / "lpf_row.txt", tau=4e-9, step=0.0)
    with pytest.raises(measure.MeasurementError):
        post.lpf(tmp_path)


def test_lpf_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "lpf_row.txt").write_text("0 0.86 0.86\nnan 1 2\n")
    with pytest.raises(measure.MeasurementError):
        post.lpf(tmp_path)


def test_rise_time_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.2, 0.6, 1.0])
    assert post.rise_time(time, value, 0.5, 0.4) == pytest.approx(1.5)
    with pytest.raises(measure.MeasurementError):
        post.rise_time(time, value, 0.5, 1.5)
