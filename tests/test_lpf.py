import numpy as np
import pytest

from sutmix import measure, post

STEP = 5e-12
LO_PERIOD = 1 / 2.35e9


def lpf_record(path, tau_reset, tau_latched, step=0.02, sign=1, ripple=0.0):
    """Code up at 10 ns with one time constant and back down at 45 ns with the other."""
    time = np.arange(0, 62e-9 + STEP / 2, STEP)
    up = np.where(time > 10e-9, 1 - np.exp(-(time - 10e-9) / tau_reset), 0.0)
    down = np.where(time > 45e-9, 1 - np.exp(-(time - 45e-9) / tau_latched), 0.0)
    output = sign * step * (up - down) + ripple * np.sin(2 * np.pi * time / LO_PERIOD)
    source = sign * step * ((time > 10e-9) & (time <= 45e-9))
    columns = [0.86 + source / 2, 0.86 - source / 2, 0.86 + output / 2, 0.86 - output / 2]
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))


def test_lpf_known_time_constants(tmp_path):
    lpf_record(tmp_path / "lpf_row.txt", tau_reset=4e-9, tau_latched=5e-9)
    found = post.lpf(tmp_path)
    assert found["tau_reset_ns"] == pytest.approx(4.0, rel=0.01)
    assert found["tau_latched_ns"] == pytest.approx(5.0, rel=0.01)
    assert found["tau_ns"] == pytest.approx(4.0, rel=0.01)
    assert found["step_reset_mv"] == pytest.approx(20, rel=1e-3)
    assert found["if_step_latched_mv"] == pytest.approx(20, rel=1e-3)


def test_lpf_row_figure_is_the_settle_cycle(tmp_path):
    lpf_record(tmp_path / "lpf_row.txt", tau_reset=5.5e-9, tau_latched=4e-9)
    found = post.lpf(tmp_path)
    assert found["tau_ns"] == pytest.approx(5.5, rel=0.01)
    assert found["tau_latched_ns"] == pytest.approx(4.0, rel=0.01)


def test_lpf_swapped_sign_gives_the_same_time_constants(tmp_path):
    lpf_record(tmp_path / "lpf_row.txt", tau_reset=4e-9, tau_latched=5e-9, sign=-1)
    found = post.lpf(tmp_path)
    assert found["tau_reset_ns"] == pytest.approx(4.0, rel=0.01)
    assert found["tau_latched_ns"] == pytest.approx(5.0, rel=0.01)


def test_lpf_ignores_lo_ripple(tmp_path):
    lpf_record(tmp_path / "lpf_row.txt", tau_reset=4e-9, tau_latched=4e-9, ripple=2e-3)
    assert post.lpf(tmp_path)["tau_ns"] == pytest.approx(4.0, rel=0.02)


def test_lpf_slow_filter_is_not_read_as_fast(tmp_path):
    lpf_record(tmp_path / "lpf_row.txt", tau_reset=7e-9, tau_latched=4e-9)
    assert post.lpf(tmp_path)["tau_ns"] > 6


def test_lpf_fails_without_a_step(tmp_path):
    lpf_record(tmp_path / "lpf_row.txt", tau_reset=4e-9, tau_latched=4e-9, step=0.0)
    with pytest.raises(measure.MeasurementError):
        post.lpf(tmp_path)


def test_lpf_fails_on_a_short_record(tmp_path):
    lpf_record(tmp_path / "lpf_row.txt", tau_reset=4e-9, tau_latched=4e-9)
    rows = (tmp_path / "lpf_row.txt").read_text().splitlines()
    (tmp_path / "lpf_row.txt").write_text("\n".join(rows[:len(rows) // 2]) + "\n")
    with pytest.raises(measure.MeasurementError):
        post.lpf(tmp_path)


def test_lpf_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "lpf_row.txt").write_text("0 0.86 0.86\nnan 1 2\n")
    with pytest.raises(measure.MeasurementError):
        post.lpf(tmp_path)


def test_three_point_needs_no_settled_level():
    time = np.arange(0, 40e-9, STEP)
    value = 0.01 + 0.02 * np.where(time > 10e-9, 1 - np.exp(-(time - 10e-9) / 6e-9), 0.0)
    tau, step = post.three_point(time, value, 10e-9, (13e-9, 19e-9, 25e-9))
    assert tau == pytest.approx(6e-9, rel=1e-3)
    assert step == pytest.approx(0.02, rel=1e-3)


def test_three_point_fails_on_a_growing_tail():
    time = np.arange(0, 40e-9, STEP)
    value = 1e-3 * np.exp(time / 10e-9)
    with pytest.raises(measure.MeasurementError):
        post.three_point(time, value, 10e-9, (13e-9, 19e-9, 25e-9))
