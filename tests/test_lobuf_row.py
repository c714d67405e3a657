import numpy as np
import pytest

from sutmix import measure, post

STEP = 5e-12
LO_HZ = 2.35e9


def gates_record(path, plus_amp, minus_amp, level=0.8, phase=0.0, stop=40e-9):
    time = np.arange(20e-9, stop + STEP / 2, STEP)
    carrier = np.cos(2 * np.pi * LO_HZ * time + phase)
    plus, minus = level + plus_amp * carrier, level - minus_amp * carrier
    np.savetxt(path / "lobuf_row.txt", np.column_stack([time, plus, time, minus]))


def test_lobuf_row_reads_the_peak_differential_swing(tmp_path):
    gates_record(tmp_path, 0.25, 0.25, phase=0.7)
    found = post.lobuf_row(tmp_path)
    assert found["swing_mv"] == pytest.approx(500.0, rel=1e-4)
    assert found["gate_dc_v"] == pytest.approx(0.8, abs=1e-6)
    assert found["balance_mv"] == pytest.approx(0.0, abs=1e-6)


def test_lobuf_row_swing_is_a_magnitude_and_balance_keeps_its_sign(tmp_path):
    gates_record(tmp_path, 0.26, 0.24)
    first = post.lobuf_row(tmp_path)
    gates_record(tmp_path, -0.24, -0.26)
    swapped = post.lobuf_row(tmp_path)
    assert first["swing_mv"] == pytest.approx(500.0, rel=1e-4)
    assert swapped["swing_mv"] == pytest.approx(500.0, rel=1e-4)
    assert first["balance_mv"] == pytest.approx(20.0, rel=1e-4)
    assert swapped["balance_mv"] == pytest.approx(-20.0, rel=1e-4)


def test_lobuf_row_ignores_a_common_mode_tone(tmp_path):
    gates_record(tmp_path, 0.30, -0.10)
    found = post.lobuf_row(tmp_path)
    assert found["swing_mv"] == pytest.approx(200.0, rel=1e-4)


def test_lobuf_row_fails_without_its_record(tmp_path):
    with pytest.raises(measure.MeasurementError):
        post.lobuf_row(tmp_path)


def test_lobuf_row_fails_on_a_garbled_record(tmp_path):
    gates_record(tmp_path, 0.25, 0.25)
    table = np.loadtxt(tmp_path / "lobuf_row.txt")
    np.savetxt(tmp_path / "lobuf_row.txt", table[:, :3])
    with pytest.raises(measure.MeasurementError):
        post.lobuf_row(tmp_path)
    table[10, 1] = np.nan
    np.savetxt(tmp_path / "lobuf_row.txt", table)
    with pytest.raises(measure.MeasurementError):
        post.lobuf_row(tmp_path)


def test_lobuf_row_fails_on_a_window_of_broken_periods(tmp_path):
    gates_record(tmp_path, 0.25, 0.25, stop=39.9e-9)
    with pytest.raises(measure.MeasurementError):
        post.lobuf_row(tmp_path)
