import json
import math
from dataclasses import replace

import numpy as np
import pytest

from sutmix import model, model_bench


def linear(**changes):
    values = dict(corner="tt_1v20_27c", transfer=(0.0, 12e-3), transfer_span_v=0.5, input_transfer=0.9,
                  input_transfer_200=0.88, efficiency=0.9, efficiency_200=0.85, if_conductance_s=1 / 450,
                  if_capacitance_f=0.0, quad_source_ohm=100.0, quad_source_wiring_f=50e-15, if_wiring_f=60e-15,
                  lo_gate_peak_v=0.48, nf_dsb_db=6.0)
    return model.Parameters(**(values | changes))


def test_linear_gain_is_two_over_pi_gm_rl_times_the_terms():
    parameters = linear()
    expected = 2 / math.pi * 12e-3 * 450 * 0.9 * 0.9
    assert model.gain(parameters) == pytest.approx(expected, rel=1e-12)
    assert model.gain(parameters, model.IF2_HZ) == pytest.approx(expected * 0.88 * 0.85 / 0.81, rel=1e-12)


def test_the_record_of_a_linear_transconductor_gives_the_same_gain():
    parameters = linear(if_capacitance_f=790e-15)
    time, output = model.if_record(parameters, [(model.RF_HZ, 10e-3)])
    assert model.amplitude(time, output, model.IF_HZ) / 10e-3 == pytest.approx(model.gain(parameters), rel=1e-9)
    assert abs(model.compression_db(parameters, 0.1)) < 1e-9


def test_the_if_pole_lowers_the_gain_at_200_mhz():
    parameters = linear(if_capacitance_f=790e-15, input_transfer_200=0.9, efficiency_200=0.9)
    pole = 1 / (2 * math.pi * 450 * 790e-15)
    ratio = math.hypot(1, model.IF_HZ / pole) / math.hypot(1, model.IF2_HZ / pole)
    assert model.gain(parameters, model.IF2_HZ) / model.gain(parameters) == pytest.approx(ratio, rel=1e-12)


def test_a_cubic_term_gives_the_closed_form_intercept():
    gm, cubic = 12e-3, -0.05
    parameters = linear(transfer=(0.0, gm, 0.0, cubic))
    # two tones: the intercept at the gates is sqrt(4/3 |a1/a3|), the pins lie behind the input network
    gate = math.sqrt(4 / 3 * gm / abs(cubic))
    expected = model.tone_dbm(gate / 0.9)
    assert model.iip3_dbm(parameters, pins_v=2e-3) == pytest.approx(expected, abs=0.01)


def test_a_compressive_cubic_lowers_the_gain_by_the_describing_function():
    gm, cubic = 12e-3, -0.05
    parameters = linear(transfer=(0.0, gm, 0.0, cubic))
    amplitude = 0.1 * 0.9
    expected = 20 * math.log10(1 + 0.75 * cubic / gm * amplitude ** 2)
    assert model.compression_db(parameters, 0.1) == pytest.approx(expected, abs=1e-6)
    assert model.compression_db(parameters, 0.1) < 0


def test_swings_past_the_fitted_span_are_refused():
    with pytest.raises(ValueError):
        model.compression_db(linear(transfer_span_v=0.05), 0.1)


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


def test_parameters_round_trip(tmp_path):
    parameters = linear(transfer=(1e-6, 12e-3, -2e-4, -0.05))
    model.save(parameters, tmp_path / "parameters.json")
    assert model.load(tmp_path / "parameters.json") == parameters


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load(tmp_path / "absent.json")


@pytest.mark.parametrize("garble", ["truncated", "missing", "text", "nan", "unknown", "short"])
def test_a_garbled_parameter_file_fails(tmp_path, garble):
    path = tmp_path / "parameters.json"
    model.save(linear(), path)
    table = json.loads(path.read_text())
    if garble == "truncated":
        path.write_text(path.read_text()[:40])
    else:
        if garble == "missing":
            del table["efficiency"]
        elif garble == "text":
            table["if_conductance_s"] = "1/450"
        elif garble == "nan":
            table["input_transfer"] = float("nan")
        elif garble == "unknown":
            table["gain_db"] = 9.0
        elif garble == "short":
            table["transfer"] = [0.0]
        path.write_text(json.dumps(table))
    with pytest.raises(model.ParameterError):
        model.load(path)


def test_wiring_sums_each_node_and_averages_the_pair():
    text = "Cw1 ifp vss 1e-15\nCw2 gp ifp 2e-15\nCw3 ifn vss 1.5e-15\nCw4 ifp ifn 0.5e-15\nX1 ifp vss cap_cmim\n"
    assert model_bench.wiring(text, ["ifp", "ifn"]) == pytest.approx((3.5e-15 + 2e-15) / 2)
    assert model_bench.wiring(text, ["xp"]) == 0.0


def test_the_phasor_reads_amplitude_and_sign():
    time = np.arange(2000) * 10e-12
    value = -3e-3 * np.sin(2 * math.pi * 100e6 * time)
    reference = np.sin(2 * math.pi * 100e6 * time)
    ratio = model_bench.phasor(time, value, 100e6) / model_bench.phasor(time, reference, 100e6)
    assert ratio == pytest.approx(-3e-3)


def test_efficiency_is_not_fitted_to_the_gain():
    parameters = linear()
    assert model.gain(replace(parameters, efficiency=0.45)) == pytest.approx(model.gain(parameters) / 2)
