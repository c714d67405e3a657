import json
import math
from dataclasses import replace

import numpy as np
import pytest

from layout import merge_fingers
from sutmix import linearity, model, model_bench


def linear(**changes):
    values = dict(corner="tt_1v20_27c", gm_s=12e-3, gm_200_s=12e-3, input_transfer=0.9, input_transfer_200=0.88,
                  lo_swing_v=0.5, lo_slope_v_s=1e15, quad_overdrive_v=0.1, source_transfer=0.9,
                  source_transfer_200=0.85, if_conductance_s=1 / 450, if_capacitance_f=0.0,
                  quad_source_wiring_f=50e-15, if_wiring_f=60e-15, am_curve=(2.5, 0.0), am_span_v=0.4, nf_dsb_db=6.0)
    return model.Parameters(**(values | changes))


def steering_fundamental(waveform, overdrive):
    """Fundamental of the clipped steering of one LO period over that of a square wave, by a Fourier sum."""
    phase = np.arange(len(waveform)) * 2 * math.pi / len(waveform)
    steering = np.clip(waveform / (2 * overdrive), -1, 1)
    return 2 * np.mean(steering * np.sin(phase)) / (4 / math.pi)


# switching efficiency

def test_a_square_lo_switches_without_loss():
    assert model.switching_efficiency(0.5, 1e18, 0.1) == pytest.approx(1, abs=1e-6)


def test_a_square_lo_inside_the_window_steers_only_part_of_the_current():
    assert model.switching_efficiency(0.1, 1e18, 0.1) == pytest.approx(0.5, abs=1e-6)


def test_a_slow_sine_gives_the_closed_form():
    # A = 4 V_ov, so r = 2 V_ov / A = 1/2, beta = pi/6 and eta = (2 beta + cos(beta)) / 2
    swing, overdrive = 0.4, 0.1
    slope = 2 * math.pi * model.LO_HZ * swing
    expected = (math.pi / 3 + math.sqrt(3) / 2) / 2
    assert model.switching_efficiency(swing, slope, overdrive) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.95661, abs=1e-5)
    phase = np.arange(100000) * 2 * math.pi / 100000
    assert steering_fundamental(swing * np.sin(phase), overdrive) == pytest.approx(expected, abs=1e-5)


def test_a_sine_inside_the_window_gives_pi_over_four_of_its_steering():
    swing, overdrive = 0.1, 0.1
    slope = 2 * math.pi * model.LO_HZ * swing
    assert model.switching_efficiency(swing, slope, overdrive) == pytest.approx(math.pi / 4 * 0.5, rel=1e-12)


def test_a_limited_sine_matches_its_fourier_sum():
    swing, overdrive, sharpening = 0.48, 0.13, 1.25
    slope = 2 * math.pi * model.LO_HZ * swing * sharpening
    phase = np.arange(100000) * 2 * math.pi / 100000
    waveform = np.clip(swing * sharpening * np.sin(phase), -swing, swing)
    assert model.switching_efficiency(swing, slope, overdrive) == pytest.approx(
        steering_fundamental(waveform, overdrive), abs=1e-5)


def test_a_steeper_lo_or_a_smaller_overdrive_switches_better():
    slow = model.switching_efficiency(0.5, 7e9, 0.13)
    assert model.switching_efficiency(0.5, 9e9, 0.13) > slow
    assert model.switching_efficiency(0.5, 7e9, 0.10) > slow


def test_the_efficiency_refuses_a_missing_lo():
    with pytest.raises(ValueError):
        model.switching_efficiency(0.0, 7e9, 0.13)


# small signal

def test_linear_gain_is_two_over_pi_gm_rl_times_the_terms():
    parameters = linear()
    expected = 2 / math.pi * 12e-3 * 450 * 0.9 * 0.9
    assert model.gain(parameters) == pytest.approx(expected, rel=1e-9)
    assert model.gain(parameters, model.IF2_HZ) == pytest.approx(expected * 0.88 * 0.85 / 0.81, rel=1e-9)


@pytest.mark.parametrize("factor", [0.5, 2.0, 1.37])
def test_the_gain_moves_by_the_factor_on_gm(factor):
    parameters = linear(lo_slope_v_s=8.8e9, quad_overdrive_v=0.13, if_capacitance_f=880e-15)
    scaled = replace(parameters, gm_s=parameters.gm_s * factor)
    assert model.gain_db(scaled) - model.gain_db(parameters) == pytest.approx(20 * math.log10(factor), abs=1e-12)


def test_the_if_pole_lowers_the_gain_at_200_mhz():
    parameters = linear(if_capacitance_f=790e-15, input_transfer_200=0.9, source_transfer_200=0.9)
    pole = 1 / (2 * math.pi * 450 * 790e-15)
    ratio = math.hypot(1, model.IF_HZ / pole) / math.hypot(1, model.IF2_HZ / pole)
    assert model.gain(parameters, model.IF2_HZ) / model.gain(parameters) == pytest.approx(ratio, rel=1e-12)


# large signal

def test_the_curve_fit_recovers_an_odd_polynomial():
    pins = np.array(model_bench.AM_PINS_V)
    curve = (2.8, -1.5, 2.0, -3.0, 1.0)
    output = sum(value * pins ** (2 * index + 1) for index, value in enumerate(curve))
    assert model.fit_am_curve(pins, output) == pytest.approx(curve, rel=1e-6)


def test_the_curve_fit_keeps_the_turn_of_the_gain_and_drops_its_absolute_phase():
    pins = np.array(model_bench.AM_PINS_V)
    curve = (2.6, -1.4 + 1.45j, 40 - 15j, -720 + 180j, 2700 - 930j)
    output = sum(value * pins ** (2 * index + 1) for index, value in enumerate(curve)) * np.exp(0.7j)
    assert model.fit_am_curve(pins, output) == pytest.approx(curve, rel=1e-6)
    conjugate = model.fit_am_curve(pins, np.conj(output))
    assert conjugate == pytest.approx(tuple(np.conj(curve)), rel=1e-6)


def test_the_quadrature_part_of_a_cubic_adds_to_the_products_but_not_to_compression():
    in_phase, turned = linear(am_curve=(2.5, -4.0)), linear(am_curve=(2.5, -4.0 + 4.0j))
    assert model.compression_db(turned, 0.02) == pytest.approx(model.compression_db(in_phase, 0.02), abs=2e-3)
    ratio = model.two_tone(turned, 0.02)["im3_low"] / model.two_tone(in_phase, 0.02)["im3_low"]
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-9)


def test_the_curve_fit_refuses_too_few_points():
    with pytest.raises(ValueError):
        model.fit_am_curve([5e-3, 0.1], [14e-3, 0.27])


def test_a_compressive_cubic_gives_its_gain_change():
    parameters = linear(am_curve=(2.8, -2.0))
    expected = 20 * math.log10((2.8 - 2.0 * 0.1 ** 2) / (2.8 - 2.0 * 0.005 ** 2))
    assert model.compression_db(parameters, 0.1) == pytest.approx(expected, abs=1e-9)
    assert model.compression_db(parameters, 0.1) < 0
    assert model.compression_db(linear(am_curve=(2.8, 2.0)), 0.1) > 0


def test_the_one_db_point_of_a_cubic():
    parameters = linear(am_curve=(2.8, -8.0))
    # (1 - 8 A^2 / 2.8) = 10^(-1/20) against the 5 mV gain
    small = 1 - 8.0 * 0.005 ** 2 / 2.8
    expected = math.sqrt((1 - small * 10 ** (-1 / 20)) * 2.8 / 8.0)
    assert model.input_p1db_v(parameters) == pytest.approx(expected, rel=1e-3)
    assert model.input_p1db_v(linear(am_curve=(2.8, -0.1))) is None


def test_a_cubic_gives_the_closed_form_intercept_and_products():
    parameters = linear(am_curve=(2.5, -4.0))
    tone = 0.02
    found = model.two_tone(parameters, tone)
    scale = model.gain(parameters) / 2.5
    assert found["im3_low"] == pytest.approx(scale * 4.0 * tone ** 3, rel=1e-9)
    assert found["im3_high"] == pytest.approx(scale * 4.0 * tone ** 3, rel=1e-9)
    assert found["fundamental"] == pytest.approx(scale * (2.5 * tone - 3 * 4.0 * tone ** 3), rel=1e-9)
    assert model.iip3_dbm(parameters, 1e-4) == pytest.approx(model.tone_dbm(math.sqrt(2.5 / 4.0)), abs=0.01)


def test_the_if_load_shapes_each_product():
    parameters = linear(am_curve=(2.5, -4.0), if_capacitance_f=790e-15)
    flat = linear(am_curve=(2.5, -4.0))
    found, level = model.two_tone(parameters, 0.02, 50e6), model.two_tone(flat, 0.02, 50e6)
    for name, frequency in (("im3_low", 50e6), ("im3_high", 200e6)):
        shape = abs(model.if_impedance(parameters, frequency)) / abs(model.if_impedance(parameters, 100e6))
        ratio = model.gain(parameters) / model.gain(flat)
        assert found[name] / level[name] == pytest.approx(shape * ratio, rel=1e-9)


def test_amplitudes_past_the_fitted_span_are_refused():
    with pytest.raises(ValueError):
        model.compression_db(linear(am_span_v=0.05), 0.1)
    with pytest.raises(ValueError):
        model.two_tone(linear(am_span_v=0.05), 0.04)


def test_compression_error_is_relative_to_the_transistors_in_both_orders():
    assert model_bench.compression_error_pct([-0.10, -0.50], [-0.12, -0.60]) == pytest.approx(100 / 6)
    assert model_bench.compression_error_pct([-0.60, -0.12], [-0.50, -0.10]) == pytest.approx(20)
    # an expansion where the transistors compress is more than 100% off
    assert model_bench.compression_error_pct([0.08, -0.5], [-0.12, -0.5]) == pytest.approx(100 * 0.2 / 0.12)
    with pytest.raises(ValueError):
        model_bench.compression_error_pct([-0.1], [0.0])
    with pytest.raises(ValueError):
        model_bench.compression_error_pct([-0.1, -0.2], [-0.1])


# block measurements

def test_the_crossing_slope_of_a_sine():
    time = np.arange(4000) * 5e-12
    value = 0.48 * np.sin(2 * math.pi * 2.35e9 * time + 0.3)
    assert model_bench.crossing_slope(time, value) == pytest.approx(2 * math.pi * 2.35e9 * 0.48, rel=5e-3)


def test_the_crossing_slope_needs_crossings():
    time = np.arange(4000) * 5e-12
    with pytest.raises(ValueError):
        model_bench.crossing_slope(time, 0.2 + 0.1 * np.sin(2 * math.pi * 2.35e9 * time))


def test_the_overdrive_follows_the_steering_slope():
    holds = np.array([0.0, 0.01, 0.02, 0.04, 0.3])
    steering = np.clip(holds / (2 * 0.13), -1, 1)
    assert model_bench.steering_overdrive(holds, steering) == pytest.approx(0.13)
    with pytest.raises(ValueError):
        model_bench.steering_overdrive(holds, -steering)


def test_a_held_quantity_averages_over_the_lo_in_both_signs():
    states = {"hold": np.array([0.0, 0.5]), "g": np.array([3e-3, 2e-3])}
    waveform = np.array([0.5, -0.5, 0.0, 0.25])
    assert model_bench.over_lo(states, "g", waveform) == pytest.approx((2e-3 + 2e-3 + 3e-3 + 2.5e-3) / 4)


def test_wiring_sums_each_node_and_averages_the_pair():
    text = "Cw1 ifp vss 1e-15\nCw2 gp ifp 2e-15\nCw3 ifn vss 1.5e-15\nCw4 ifp ifn 0.5e-15\nX1 ifp vss cap_cmim\n"
    assert model_bench.wiring(text, ["ifp", "ifn"]) == pytest.approx((3.5e-15 + 2e-15) / 2)
    assert model_bench.wiring(text, ["xp"]) == 0.0


def test_the_top_level_gate_wiring_is_read():
    assert model_bench.gate_wiring() > 0
    assert merge_fingers.number("20f") == pytest.approx(20e-15)
    with pytest.raises(RuntimeError):
        merge_fingers.number("twenty")


# parameters and records

def test_parameters_round_trip(tmp_path):
    parameters = linear(am_curve=(2.5, -1.0 + 0.3j, 0.5, -0.2j))
    model.save(parameters, tmp_path / "parameters.json")
    assert model.load(tmp_path / "parameters.json") == parameters


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load(tmp_path / "absent.json")


@pytest.mark.parametrize("garble", ["truncated", "missing", "text", "nan", "unknown", "short", "negative", "unpaired",
                                    "turned"])
def test_a_garbled_parameter_file_fails(tmp_path, garble):
    path = tmp_path / "parameters.json"
    model.save(linear(), path)
    table = json.loads(path.read_text())
    if garble == "truncated":
        path.write_text(path.read_text()[:40])
    else:
        if garble == "missing":
            del table["quad_overdrive_v"]
        elif garble == "text":
            table["if_conductance_s"] = "1/450"
        elif garble == "nan":
            table["input_transfer"] = float("nan")
        elif garble == "unknown":
            table["gain_db"] = 9.0
        elif garble == "short":
            table["am_curve"] = [[2.5, 0.0]]
        elif garble == "unpaired":
            table["am_curve"] = [2.5, -1.0]
        elif garble == "turned":
            table["am_curve"] = [[2.5, 0.1], [-1.0, 0.0]]
        elif garble == "negative":
            table["gm_s"] = -12e-3
        path.write_text(json.dumps(table))
    with pytest.raises(model.ParameterError):
        model.load(path)


def test_lo_feedthrough_follows_the_if_load_at_the_lo():
    parameters = linear(if_capacitance_f=790e-15)
    impedance = 1 / abs(1 / 450 + 2j * math.pi * model.LO_HZ * 790e-15)
    assert model.lo_feedthrough_v(parameters, 14e-6) == pytest.approx(4 / math.pi * 14e-6 * impedance)
    assert model.lo_feedthrough_v(parameters, -14e-6) == model.lo_feedthrough_v(parameters, 14e-6)


def test_the_search_ends_on_the_nearest_code():
    step = 1.4e-3
    raw = np.array([0.1e-3, 0.6e-3, 0.8e-3, -0.8e-3, 10e-3, -30e-3, 30e-3])
    code, residual = model.trim_search(raw, step, 0.0)
    # codes 15 and 16 sit half a step either side of zero offset
    assert list(code[:4]) == [16, 16, 16, 15]
    assert np.all(np.abs(residual[:5]) <= step / 2 + 1e-12)
    assert list(code[5:]) == [0, 31]
    assert residual[5] == pytest.approx(-30e-3 + 15.5 * step)
    assert residual[6] == pytest.approx(30e-3 - 15.5 * step)


def test_the_comparator_threshold_moves_the_decision():
    code, _ = model.trim_search(0.6e-3, 1.4e-3, 0.7e-3)
    assert int(code) == 15
    code, _ = model.trim_search(-0.6e-3, 1.4e-3, -0.7e-3)
    assert int(code) == 16


def test_the_shifted_run_separates_the_third_order_product_from_the_beat():
    third, beat = 1.2e-4 * np.exp(0.7j), 3.1e-4 * np.exp(-2.1j)
    turn = np.exp(1j * math.radians(model_bench.SHIFT_DEGREES))
    found = model_bench.separate(third + beat, third * turn ** 2 + beat / turn)
    assert found[0] == pytest.approx(third)
    assert found[1] == pytest.approx(beat)


def two_tone_records(third, beat, upper, harmonic, fundamental=0.1):
    time = np.arange(20e-9, 40e-9 + 2.5e-12, 5e-12)
    records = []
    for shift in (0.0, math.pi / 2):
        output = (fundamental * np.cos(2 * math.pi * 100e6 * time)
                  + fundamental * np.cos(2 * math.pi * 150e6 * time + shift)
                  + third * np.cos(2 * math.pi * 50e6 * time + 2 * shift + 0.4)
                  + beat * np.cos(2 * math.pi * 50e6 * time - shift - 1.1)
                  + upper * np.cos(2 * math.pi * 200e6 * time - shift + 2.0)
                  + harmonic * np.cos(2 * math.pi * 200e6 * time + 2 * shift - 0.3))
        pins = 0.04 * np.sin(2 * math.pi * 2.45e9 * time + shift) + 0.03 * np.sin(2 * math.pi * 2.5e9 * time)
        records.append({"ifp": (time, 0.9 + output / 2), "ifn": (time, 0.9 - output / 2),
                        "rfp": (time, pins / 2), "rfn": (time, -pins / 2)})
    return records


def test_the_tone_products_read_each_product_and_pin():
    found = model_bench.tone_products(two_tone_records(third=2e-4, beat=5e-4, upper=1e-4, harmonic=3e-4))
    assert found["im3_low"] == pytest.approx(2e-4, rel=1e-6)
    assert found["beat_low"] == pytest.approx(5e-4, rel=1e-6)
    assert found["im3_high"] == pytest.approx(1e-4, rel=1e-6)
    assert found["harmonic_high"] == pytest.approx(3e-4, rel=1e-6)
    assert found["fundamental"] == pytest.approx(0.1, rel=1e-6)
    assert found["pins_v"] == pytest.approx(0.04, rel=1e-6)
    assert found["pins2_v"] == pytest.approx(0.03, rel=1e-6)


def test_the_tone_products_do_not_swap_the_third_order_product_and_its_neighbour():
    found = model_bench.tone_products(two_tone_records(third=0.0, beat=5e-4, upper=0.0, harmonic=3e-4))
    assert found["im3_low"] < 1e-9
    assert found["im3_high"] < 1e-9


def test_the_tone_products_fail_on_a_short_record():
    records = two_tone_records(third=2e-4, beat=5e-4, upper=1e-4, harmonic=3e-4)
    for record in records:
        for name in record:
            time, value = record[name]
            record[name] = (time[:100], value[:100])
    with pytest.raises(ValueError):
        model_bench.tone_products(records)


# linearity record

def linearity_record(folder, tones, im3_low=0.0, im3_high=0.0, step=20e-12):
    """A settled window of the whole mixer: (pin amplitude, IF amplitude) per tone, 10 MHz apart."""
    time = np.arange(round((linearity.SETTLE_S + linearity.WINDOW_S) / step) + 1) * step
    time = time[time >= linearity.SETTLE_S - step / 2]
    pins = sum(amplitude * np.sin(2 * math.pi * (2.45e9 + index * 10e6) * time)
               for index, (amplitude, _) in enumerate(tones))
    output = sum(level * np.cos(2 * math.pi * (100e6 + index * 10e6) * time) for index, (_, level) in enumerate(tones))
    output = output + im3_low * np.cos(2 * math.pi * 90e6 * time) + im3_high * np.cos(2 * math.pi * 120e6 * time)
    folder.mkdir(parents=True, exist_ok=True)
    table = np.column_stack([time, 0.9 + output / 2, time, 0.9 - output / 2, time, pins / 2, time, -pins / 2])
    np.savetxt(folder / "tones.txt", table)
    (folder / "cpu.txt").write_text("700.0\n")


def cubic_corner(root, corner, intercept_v, compression_v, gain=2.8, order=3):
    for level in linearity.TONE_V:
        im3 = gain * level ** order / intercept_v ** (order - 1)
        linearity_record(root / corner / f"two_{round(level * 1e3)}mv", [(level, gain * level)] * 2, im3, im3)
    for level in linearity.ONE_TONE_V:
        linearity_record(root / corner / f"one_{round(level * 1e3)}mv",
                         [(level, gain * level * (1 - (level / compression_v) ** 2))])


def test_the_im3_slope_of_a_cubic_is_three_and_a_swapped_one_is_not():
    pins = np.array([10e-3, 20e-3, 40e-3])
    assert linearity.im3_slope(pins, 5.0 * pins ** 3) == pytest.approx(3.0)
    assert linearity.im3_slope(pins, 5.0 * pins ** -3) == pytest.approx(-3.0)


def test_the_intercept_of_a_cubic_is_its_known_level():
    gain, intercept = 2.8, 0.9
    level = 0.01
    found = linearity.intercept_dbm(level, gain * level, gain * level ** 3 / intercept ** 2)
    assert found == pytest.approx(model.tone_dbm(intercept), abs=1e-9)


def test_the_one_db_point_is_interpolated_on_a_log_scale():
    pins = np.array([5e-3, 200e-3, 300e-3, 400e-3])
    assert linearity.p1db_v(pins, [9.0, 8.5, 7.0, 5.0]) == pytest.approx(10 ** (math.log10(0.2) + 0.5 / 1.5 *
                                                                                   math.log10(1.5)))
    assert linearity.p1db_v(pins, [9.0, 9.2, 9.5, 9.9]) is None


def test_the_linearity_report_reads_iip3_and_p1db(tmp_path, monkeypatch):
    monkeypatch.setattr(linearity, "OUT", tmp_path / "linearity")
    monkeypatch.setattr(linearity, "MODEL_OUT", tmp_path / "model")
    cubic_corner(tmp_path / "linearity", "tt_1v20_27c", intercept_v=0.9, compression_v=0.6)
    lines = linearity.report("tt_1v20_27c")
    assert "IM3 slope 3.00" in "\n".join(lines)
    assert "unfinished" not in "\n".join(lines)
    assert f"IIP3 {model.tone_dbm(0.9):.2f} dBm" in "\n".join(lines)
    expected = linearity.p1db_v(np.array(linearity.ONE_TONE_V), [20 * math.log10(1 - (level / 0.6) ** 2)
                                                                 for level in linearity.ONE_TONE_V])
    assert f"input P1dB {model.tone_dbm(expected):.2f} dBm" in "\n".join(lines)
    assert "model:" in lines[-1]


def test_the_linearity_report_reads_no_iip3_off_the_cubic_slope(tmp_path, monkeypatch):
    monkeypatch.setattr(linearity, "OUT", tmp_path / "linearity")
    monkeypatch.setattr(linearity, "MODEL_OUT", tmp_path / "model")
    cubic_corner(tmp_path / "linearity", "tt_1v20_27c", intercept_v=0.9, compression_v=0.6, order=2)
    lines = linearity.report("tt_1v20_27c")
    assert "IM3 slope 2.00" in "\n".join(lines)
    assert "no IIP3" in "\n".join(lines)


def test_a_garbled_linearity_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(linearity, "OUT", tmp_path / "linearity")
    cubic_corner(tmp_path / "linearity", "tt_1v20_27c", intercept_v=0.9, compression_v=0.6)
    (tmp_path / "linearity" / "tt_1v20_27c" / "two_20mv" / "tones.txt").write_text("0 0.9 0 0.9\nnan\n")
    with pytest.raises(ValueError):
        linearity.report("tt_1v20_27c")


def test_the_linearity_report_names_unfinished_runs_and_reads_no_iip3_from_two_levels(tmp_path, monkeypatch):
    monkeypatch.setattr(linearity, "OUT", tmp_path / "linearity")
    monkeypatch.setattr(linearity, "MODEL_OUT", tmp_path / "model")
    cubic_corner(tmp_path / "linearity", "tt_1v20_27c", intercept_v=0.9, compression_v=0.6)
    (tmp_path / "linearity" / "tt_1v20_27c" / "two_40mv" / "cpu.txt").unlink()
    text = "\n".join(linearity.report("tt_1v20_27c"))
    assert "unfinished runs two_40mv" in text
    assert "IIP3" not in text.replace("model", "")
    assert "input P1dB" in text
