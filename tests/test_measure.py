import numpy as np
import pytest

from sutmix import measure

STEP = 5e-12


def record(duration=20e-9):
    return np.arange(round(duration / STEP)) * STEP


def test_tone_reads_the_peak_amplitude_of_each_component():
    time = record()
    value = 0.3 + 3e-3 * np.sin(2 * np.pi * 100e6 * time + 0.4) + 1e-3 * np.cos(2 * np.pi * 2.45e9 * time)
    assert measure.tone(time, value, 100e6) == pytest.approx(3e-3, rel=1e-6)
    assert measure.tone(time, value, 2.45e9) == pytest.approx(1e-3, rel=1e-6)
    assert measure.tone(time, value, 200e6) == pytest.approx(0, abs=1e-9)


def test_tone_refuses_a_window_of_broken_periods():
    time = record(20.3e-9)
    with pytest.raises(measure.MeasurementError):
        measure.tone(time, np.sin(2 * np.pi * 100e6 * time), 100e6)


def test_phasor_reads_the_phase_of_each_component():
    time = record()
    value = 3e-3 * np.cos(2 * np.pi * 100e6 * time + 0.4) + 1e-3 * np.sin(2 * np.pi * 2.45e9 * time)
    assert measure.phasor(time, value, 100e6) == pytest.approx(3e-3 * np.exp(0.4j), rel=1e-6)
    assert measure.phasor(time, value, 2.45e9) == pytest.approx(-1e-3j, rel=1e-6)


def test_phasor_turns_half_a_cycle_with_the_sign():
    time = record()
    value = np.cos(2 * np.pi * 100e6 * time + 0.4)
    assert measure.phasor(time, -value, 100e6) == pytest.approx(-measure.phasor(time, value, 100e6), rel=1e-9)


def test_phasor_refuses_a_window_of_broken_periods():
    time = record(20.3e-9)
    with pytest.raises(measure.MeasurementError):
        measure.phasor(time, np.cos(2 * np.pi * 100e6 * time), 100e6)


def test_gain_sign_and_scale():
    assert measure.gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert measure.gain_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.gain_db(0.0, 1.0)


def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0]) == -3.0
    assert measure.worst([-1.0, 4.0]) == 4.0
    assert measure.worst([4.0, -1.0]) == 4.0
    with pytest.raises(measure.MeasurementError):
        measure.worst([])


def test_window_leaves_out_the_stop_sample_and_checks_its_range():
    time = record(40e-9)
    chosen, _ = measure.window(time, time, 20e-9, 40e-9)
    assert len(chosen) == 4000
    assert chosen[0] == pytest.approx(20e-9)
    with pytest.raises(measure.MeasurementError):
        measure.window(time, time, 20e-9, 60e-9)


def test_window_refuses_samples_that_are_not_uniform():
    time = np.array([0, 1e-12, 3e-12, 4e-12])
    with pytest.raises(measure.MeasurementError):
        measure.window(time, time, 0, 3e-12)


def test_read_wrdata_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0 1.0 0 2.0\n 1e-12 oops 1e-12 2.0\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(garbled, ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text(" 0 1.0\n 1e-12 2.0\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(short, ["a", "b"])


def strobed(threshold_mv):
    time = np.arange(4000) * 1e-9
    stimulus = (time - 2e-6) * 1e-3 / 1e-6
    strobe = np.where((time % 40e-9) < 20e-9, 1.2, 0.0)
    decision = np.zeros_like(time)
    for edge in np.flatnonzero((strobe[:-1] < 0.6) & (strobe[1:] >= 0.6)):
        if stimulus[edge] * 1e3 > threshold_mv:
            decision[edge + 2:] = 1.2
            break
    return time, stimulus, strobe, decision


def test_threshold_finds_the_first_high_decision_of_either_sign():
    for expected in (0.5, -0.7):
        found = measure.threshold(*strobed(expected), 0.6) * 1e3
        assert expected < found <= expected + 0.04 + 1e-9


def test_threshold_fails_when_no_decision_goes_high_or_the_first_is_high():
    time, stimulus, strobe, decision = strobed(5.0)
    with pytest.raises(measure.MeasurementError):
        measure.threshold(time, stimulus, strobe, decision, 0.6)
    with pytest.raises(measure.MeasurementError):
        measure.threshold(time, stimulus, strobe, np.full_like(time, 1.2), 0.6)
