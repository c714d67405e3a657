import numpy as np
import pytest

from sutmix import measure, ngspice, trim

STEP = 40e-12
LO = 2.35e9


def write(path, columns, time):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))


def grid(stop_ns):
    return np.arange(round(stop_ns * 1e-9 / STEP) + 1) * STEP


def bit_columns(found, time, high, start_s=0.0):
    return [np.where(time >= start_s, high * ((found >> (4 - index)) & 1), 0.0) for index in range(5)]


def search_record(path, raw_mv=2.0, strobe_mv=-1.5, found=0b10110, done_ns=265.05, stop_ns=trim.SEARCH_NS):
    time = grid(stop_ns)
    ripple = 3e-3 * np.sin(2 * np.pi * LO * time)
    offset = np.where(time < 62e-9, raw_mv * 1e-3, 0.3e-3)
    plus, minus = 0.9 + (offset + ripple) / 2, 0.9 - (offset + ripple) / 2
    inp = 0.9 + np.where(time < 85e-9, strobe_mv * 1e-3, 0.0)
    done = np.where(time >= done_ns * 1e-9, 1.2, 0.0)
    write(path, [plus, minus, inp, np.full_like(time, 0.9), *bit_columns(found, time, 1.2, 265e-9), done], time)


def held_record(path, level_mv, found, supply, trim_en_ns=trim.PRECHARGE_NS):
    time = grid(trim.WINDOW[1])
    start = trim.WINDOW[0] * 1e-9
    # a start-up step that a window placed too early would catch
    offset = np.where(time < start - STEP / 2, 50e-3, level_mv * 1e-3)
    ripple = 2e-3 * np.cos(2 * np.pi * LO * time)
    trim_en = np.where(time < trim_en_ns * 1e-9, supply, 0.0)
    write(path, [0.9 + (offset + ripple) / 2, 0.9 - (offset + ripple) / 2, *bit_columns(found, time, supply), trim_en],
          time)


def test_search_reads_raw_offset_strobe_level_and_code(tmp_path):
    search_record(tmp_path / "search.txt")
    found = trim.search_figures(tmp_path / "search.txt")
    assert found["raw_signed_mv"] == pytest.approx(2.0, abs=1e-3)
    assert found["before_strobe_mv"] == pytest.approx(-1.5, abs=1e-6)
    assert found["code"] == 0b10110

    search_record(tmp_path / "negative.txt", raw_mv=-0.7, found=0b01001)
    found = trim.search_figures(tmp_path / "negative.txt")
    assert found["raw_signed_mv"] == pytest.approx(-0.7, abs=1e-3)
    assert found["code"] == 0b01001


def test_search_fails_when_done_is_late_early_or_the_record_short(tmp_path):
    cases = {"late": {"done_ns": 400}, "early": {"done_ns": 245.05}, "short": {"stop_ns": 200}}
    for name, change in cases.items():
        search_record(tmp_path / f"{name}.txt", **change)
        with pytest.raises(measure.MeasurementError):
            trim.search_figures(tmp_path / f"{name}.txt")
    with pytest.raises(measure.MeasurementError):
        trim.search_figures(tmp_path / "absent.txt")


def test_held_level_skips_the_settling_and_checks_the_code(tmp_path):
    point = trim.Point("cold", -40, 1.08)
    held_record(tmp_path / "cold.txt", -0.45, 0b10011, 1.08)
    assert trim.held_level(tmp_path / "cold.txt", point, 0b10011) == pytest.approx(-0.45, abs=1e-3)
    with pytest.raises(measure.MeasurementError):
        trim.held_level(tmp_path / "cold.txt", point, 0b11001)
    with pytest.raises(measure.MeasurementError):
        trim.held_level(tmp_path / "absent.txt", point, 0b10011)
    held_record(tmp_path / "enabled.txt", -0.45, 0b10011, 1.08, trim_en_ns=100)
    with pytest.raises(measure.MeasurementError):
        trim.held_level(tmp_path / "enabled.txt", point, 0b10011)


def test_held_parameters_put_the_code_msb_first():
    values = trim.held_parameters(0b10110, 1.5)
    assert [values[f"code{bit}"] for bit in range(4, -1, -1)] == [1, 0, 1, 1, 0]
    assert values["inject"] == pytest.approx(1.5e-6)
    assert values["precharge"] == pytest.approx(trim.PRECHARGE_NS * 1e-9)
    assert values["supply"] == 1.2


def test_points_names_and_order():
    assert [point.name for point in trim.POINTS] == ["residual", "cold_1p08v", "cold_1p32v", "hot_1p08v",
                                                     "hot_1p32v"]
    assert (trim.POINTS[0].temp, trim.POINTS[0].supply) == (27, 1.2)


def test_held_control_sets_supply_and_temperature_after_every_reset():
    lines = trim.held_control()
    analyses = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(analyses) == len(trim.POINTS)
    previous = 0
    for point, index in zip(trim.POINTS, analyses):
        block = lines[previous:index]
        assert f"option temp={point.temp:g}" in block
        if previous:
            assert block.index(f"alterparam supply={point.supply:g}") < block.index("reset")
            assert block.index("reset") < block.index(f"option temp={point.temp:g}")
        previous = index + 1


def test_same_mismatch_needs_every_print_and_equal_values():
    printed = {"shift_search": -0.85, "shift_residual": -0.85}
    assert trim.same_mismatch(printed, ["search", "residual"]) == -0.85
    with pytest.raises(ngspice.SimulationError):
        trim.same_mismatch(printed, ["search", "residual", "hot_1p32v"])
    with pytest.raises(measure.MeasurementError):
        trim.same_mismatch(printed | {"shift_residual": -0.86}, ["search", "residual"])


def test_decks_leave_the_core_to_the_netlist():
    for template, control in ((trim.SEARCH_DECK, trim.search_control()), (trim.HELD_DECK, trim.held_control())):
        text = trim.deck(template, "/h.spice", "/n.spice", {"inject": 0}, control)
        assert "sutmix_core.sp" not in text
        assert "sutmix_tb.inc" not in text
        assert ".include spice/sutmix.sp" in text
        assert text.splitlines()[1:3] == [".include /h.spice", ".include /n.spice"]
        assert text.rstrip().endswith(".endc\n.end")


def test_surroundings_without_a_core_include_fail(tmp_path, monkeypatch):
    changed = tmp_path / "sutmix_tb.inc"
    changed.write_text(ngspice.SURROUNDINGS.read_text().replace("spice/sutmix_core.sp", "spice/other.sp"))
    monkeypatch.setattr(trim, "SURROUNDINGS", changed)
    with pytest.raises(ngspice.SimulationError):
        trim.surroundings()


def test_core_source_follows_includes(tmp_path):
    core = tmp_path / "extracted" / "sutmix_core.spice"
    core.parent.mkdir()
    core.write_text(".SUBCKT sutmix_core vdd vss\n.ENDS\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {ngspice.ROOT / 'spice' / 'sutmix_bias.sp'}\n.include extracted/sutmix_core.spice\n")
    assert trim.core_source(netlist) == core.resolve()

    netlist.write_text(f".include {ngspice.ROOT / 'spice' / 'sutmix_bias.sp'}\n")
    with pytest.raises(ngspice.SimulationError):
        trim.core_source(netlist)
    netlist.write_text(f".include extracted/sutmix_core.spice\n.include {trim.SCHEMATIC_CORE}\n")
    with pytest.raises(ngspice.SimulationError):
        trim.core_source(netlist)
    netlist.write_text(".include missing.spice\n")
    with pytest.raises(ngspice.SimulationError):
        trim.core_source(netlist)


def test_core_kind_reads_the_comment_above_the_subckt(tmp_path):
    extracted = tmp_path / "cells.spice"
    extracted.write_text("* sg13g2 cells\n.subckt other a\n.ends\n* sutmix_core, extracted by the project\n"
                         "* sutmix_core\n.subckt sutmix_core vdd vss\n.ends\n")
    assert trim.core_kind(extracted) == "extracted"
    assert trim.core_kind(trim.SCHEMATIC_CORE) == "schematic"


def test_signoff_without_the_core_in_its_netlist_stops_before_simulating(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(f".include {ngspice.ROOT / 'spice' / 'sutmix_bias.sp'}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(trim, "DESIGN", netlist)
    monkeypatch.setattr(trim, "run", lambda *arguments: pytest.fail("simulated without a core"))
    monkeypatch.setattr("sys.argv", ["trim", "--dir", str(tmp_path / "run")])
    with pytest.raises(SystemExit) as stopped:
        trim.main()
    assert stopped.value.code not in (0, None)
    assert " = " not in capsys.readouterr().out

    monkeypatch.setattr("sys.argv", ["trim", "--dir", str(tmp_path / "run"), "--core", str(trim.SCHEMATIC_CORE)])
    with pytest.raises(SystemExit) as stopped:
        trim.main()
    assert stopped.value.code not in (0, None)
