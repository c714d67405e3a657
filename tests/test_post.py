import math

import numpy as np
import pytest

from sutmix import measure, post

STEP = 5e-12


def write(path, columns, time):
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, table)


def conv_record(path, if_100, if_200, rf_amp=1e-3, supply=1.2, current=-4e-3):
    time = np.arange(20e-9, 40e-9 + STEP / 2, STEP)
    output = if_100 * np.cos(2 * np.pi * 100e6 * time) + if_200 * np.sin(2 * np.pi * 200e6 * time)
    stimulus = rf_amp * (np.sin(2 * np.pi * 2.45e9 * time) + np.sin(2 * np.pi * 2.55e9 * time))
    write(path, [0.9 + output / 2, 0.9 - output / 2, stimulus / 2, -stimulus / 2,
                 np.full_like(time, supply), np.full_like(time, current)], time)


def test_conv_gain_flatness_and_power(tmp_path):
    conv_record(tmp_path / "conv.txt", if_100=2.5e-3, if_200=2.0e-3)
    found = post.conv(tmp_path)
    assert found["gain_db"] == pytest.approx(20 * math.log10(2.5), abs=1e-3)
    assert found["flatness_db"] == pytest.approx(20 * math.log10(2.5 / 2.0), abs=1e-3)
    assert found["power_mw"] == pytest.approx(4.8, rel=1e-6)


def test_conv_flatness_is_a_magnitude_in_both_orders(tmp_path):
    conv_record(tmp_path / "conv.txt", if_100=2.0e-3, if_200=2.5e-3)
    assert post.conv(tmp_path)["flatness_db"] == pytest.approx(20 * math.log10(2.5 / 2.0), abs=1e-3)


def test_conv_fails_without_its_record(tmp_path):
    with pytest.raises(measure.MeasurementError):
        post.conv(tmp_path)


def dac_record(path, levels):
    end = max(stop for _, stop in post.DAC_WINDOWS_NS.values())
    time = np.arange(15e-9, end * 1e-9 + STEP / 2, STEP)
    output = np.zeros_like(time)
    for code, (start, stop) in post.DAC_WINDOWS_NS.items():
        output[(time >= (start - 5) * 1e-9) & (time < stop * 1e-9 + STEP / 2)] = levels[code]
    write(path, [0.9 + output / 2, 0.9 - output / 2], time)


def test_dac_reach_takes_the_smaller_side(tmp_path):
    dac_record(tmp_path / "dac.txt", {0: 22e-3, 15: 0.7e-3, 16: -0.7e-3, 31: -20e-3})
    found = post.dac(tmp_path)
    assert found["range_mv"] == pytest.approx(20.0, abs=1e-6)
    assert found["lsb_mv"] == pytest.approx(42 / 31, abs=1e-6)
    assert found["step_15_16_mv"] == pytest.approx(1.4, abs=1e-6)


def test_dac_reach_takes_the_smaller_side_the_other_way(tmp_path):
    dac_record(tmp_path / "dac.txt", {0: 20e-3, 15: 0.7e-3, 16: -0.7e-3, 31: -22e-3})
    assert post.dac(tmp_path)["range_mv"] == pytest.approx(20.0, abs=1e-6)


def noise_records(path, held, gate_if, gate_rf, held_gains=(4.0, 4.0), conversion_gain=2.0, temp_c=27.0):
    """Noise points with known excess over the source and known gains, and a conversion record."""
    source = 4 * post.BOLTZMANN * (temp_c + 273.15) * post.SOURCE_OHM
    reference = 4 * post.BOLTZMANN * 290.0 * post.SOURCE_OHM
    points = [("noise_a", held[0], held_gains[0]), ("noise_b", held[1], held_gains[1]),
              ("noise_gate_if", gate_if, 1.0), ("noise_gate_rf", gate_rf, 1.0)]
    for name, excess, gain in points:
        density = math.sqrt(source + excess * reference)
        (path / f"{name}.txt").write_text(f" 1e8 {density:.10e} 1e8 {density * gain:.10e}\n")
    time = np.arange(20e-9, 40e-9 + STEP / 2, STEP)
    stimulus = 1e-3 * np.sin(2 * np.pi * 2.45e9 * time)
    output = conversion_gain * 1e-3 * np.cos(2 * np.pi * 100e6 * time)
    lo = 0.48 * np.sin(2 * np.pi * 2.35e9 * time)
    write(path / "noise_conv.txt", [0.9 + output / 2, 0.9 - output / 2, stimulus / 2, -stimulus / 2,
                                    0.8 + lo / 2, 0.8 - lo / 2], time)


def test_noise_figure_of_a_noiseless_amplifier_is_zero_db(tmp_path):
    noise_records(tmp_path, held=(0.0, 0.0), gate_if=0.0, gate_rf=0.0)
    assert post.noise(tmp_path, 27.0)["nf_dsb_db"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("held_gains", [(3.0, 5.0), (5.0, 3.0)])
def test_noise_figure_scales_the_held_excess_by_the_measured_gains(tmp_path, held_gains):
    noise_records(tmp_path, held=(1.0, 3.0), gate_if=0.5, gate_rf=0.1, held_gains=held_gains)
    found = post.noise(tmp_path, 27.0)
    # scale = 4^2 / (2 * 2^2) = 2, with the gate noise moved from the IF to the RF
    assert found["held_scale"] == pytest.approx(2.0, rel=1e-4)
    assert found["nf_held_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-6)
    assert found["nf_dsb_db"] == pytest.approx(10 * math.log10(1 + 1.5 * 2.0 + 0.1), abs=1e-3)
    assert found["conv_gain_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-3)
    assert found["lo_gates_mv"] == pytest.approx(480.0, rel=1e-3)


def test_an_ideal_commutator_gives_pi_squared_over_eight(tmp_path):
    noise_records(tmp_path, held=(2.0, 2.0), gate_if=0.0, gate_rf=0.0, held_gains=(math.pi, math.pi))
    found = post.noise(tmp_path, 27.0)
    assert found["held_scale"] == pytest.approx(math.pi ** 2 / 8, rel=1e-4)


def test_noise_fails_without_the_gate_noise_at_the_rf(tmp_path):
    noise_records(tmp_path, held=(1.0, 3.0), gate_if=0.5, gate_rf=0.1)
    (tmp_path / "noise_gate_rf.txt").unlink()
    with pytest.raises(measure.MeasurementError):
        post.noise(tmp_path, 27.0)


def compress_records(path, small_gain, large_gain, pin_amp, large_300_gain=None):
    time = np.arange(20e-9, 40e-9 + STEP / 2, STEP)
    runs = [("small", 5e-3, small_gain), ("large", pin_amp, large_gain),
            ("large_300", 3 * pin_amp, large_gain if large_300_gain is None else large_300_gain)]
    for name, amplitude, gain in runs:
        stimulus = amplitude * np.sin(2 * np.pi * 2.45e9 * time)
        output = gain * amplitude * np.cos(2 * np.pi * 100e6 * time)
        write(path / f"{name}.txt", [0.9 + output / 2, 0.9 - output / 2, stimulus / 2, -stimulus / 2], time)


def test_compress_reports_the_signed_changes_and_the_pin_amplitudes(tmp_path):
    compress_records(tmp_path, small_gain=3.0, large_gain=2.7, pin_amp=0.1, large_300_gain=2.0)
    found = post.compress(tmp_path)
    assert found["gain_change_db"] == pytest.approx(20 * math.log10(3.0 / 2.7), abs=1e-3)
    assert found["gain_change_100_db"] == pytest.approx(20 * math.log10(2.7 / 3.0), abs=1e-3)
    assert found["gain_change_300_db"] == pytest.approx(20 * math.log10(2.0 / 3.0), abs=1e-3)
    assert found["pin_large_mv"] == pytest.approx(100.0, rel=1e-3)
    assert found["pin_large_300_mv"] == pytest.approx(300.0, rel=1e-3)


def test_compress_keeps_the_sign_of_an_expansion_and_a_magnitude_for_the_row(tmp_path):
    compress_records(tmp_path, small_gain=2.7, large_gain=3.0, pin_amp=0.05, large_300_gain=2.5)
    found = post.compress(tmp_path)
    assert found["gain_change_db"] == pytest.approx(20 * math.log10(3.0 / 2.7), abs=1e-3)
    assert found["gain_change_100_db"] == pytest.approx(20 * math.log10(3.0 / 2.7), abs=1e-3)
    assert found["gain_change_300_db"] == pytest.approx(20 * math.log10(2.5 / 2.7), abs=1e-3)
    assert found["pin_large_mv"] == pytest.approx(50.0, rel=1e-3)


def test_compress_fails_without_the_300_mv_record(tmp_path):
    compress_records(tmp_path, small_gain=3.0, large_gain=2.7, pin_amp=0.1)
    (tmp_path / "large_300.txt").unlink()
    with pytest.raises(measure.MeasurementError):
        post.compress(tmp_path)


def headroom_record(path, low_xp, low_xn, sense=(1.0e-3, 1.02e-3, 0.2e-3)):
    """Quad gates switching at the LO, each pair's on switch left with a known least Vds, and the sense copies'
    currents of the transconductor and its replica."""
    time = np.arange(20e-9, 40e-9 + STEP / 2, STEP)
    lo = np.sin(2 * np.pi * 2.35e9 * time)
    gp, gn = 0.85 + 0.125 * lo, 0.85 - 0.125 * lo
    ifp, ifn = 0.86 + 0.05 * lo, 0.86 - 0.05 * lo
    vds = lambda low: 0.4 - (0.4 - low) * np.abs(lo)
    xp = np.where(lo > 0, ifp, ifn) - vds(low_xp)
    xn = np.where(lo > 0, ifn, ifp) - vds(low_xn)
    currents = [np.full_like(time, current) for current in sense]
    write(path / "headroom.txt", [ifp, ifn, xp, xn, gp, gn, 0.05 * lo, -0.05 * lo, *currents], time)


def test_headroom_takes_the_lower_pair_in_both_orders(tmp_path):
    for low_xp, low_xn in ((0.15, 0.25), (0.25, 0.15)):
        headroom_record(tmp_path, low_xp, low_xn)
        found = post.headroom(tmp_path)
        assert found["switch_vds_min_v"] == pytest.approx(0.15, abs=2e-3)
    assert found["lo_gates_mv"] == pytest.approx(250.0, rel=1e-3)


def test_headroom_fails_without_its_record(tmp_path):
    with pytest.raises(measure.MeasurementError):
        post.headroom(tmp_path)


def test_headroom_copy_ratio_and_quad_sources(tmp_path):
    headroom_record(tmp_path, 0.15, 0.25)
    found = post.headroom(tmp_path)
    assert found["copy_ratio"] == pytest.approx(5.05, rel=1e-6)
    assert 0.3 < found["quad_sources_v"] < 0.9


def test_headroom_fails_on_a_replica_current_of_the_wrong_sign(tmp_path):
    headroom_record(tmp_path, 0.15, 0.25, sense=(1.0e-3, 1.0e-3, -0.2e-3))
    with pytest.raises(measure.MeasurementError):
        post.headroom(tmp_path)


def test_headroom_fails_on_a_record_without_the_sense_currents(tmp_path):
    headroom_record(tmp_path, 0.15, 0.25)
    table = np.loadtxt(tmp_path / "headroom.txt")
    np.savetxt(tmp_path / "headroom.txt", table[:, :16])
    with pytest.raises(measure.MeasurementError):
        post.headroom(tmp_path)


def test_least_margin_names_the_device_in_both_orders():
    for figures in ({"ncas_margin_v": 0.12, "ndc_margin_v": 0.03, "vx_v": 0.28},
                    {"ndc_margin_v": 0.03, "vx_v": 0.28, "ncas_margin_v": 0.12}):
        assert post.least_margin(figures) == ("ndc", 0.03)
    assert post.least_margin({"tail_margin_v": -0.05, "ref_margin_v": 0.2}) == ("tail", -0.05)


def test_least_margin_fails_without_margins():
    with pytest.raises(measure.MeasurementError):
        post.least_margin({"vx_v": 0.28})
