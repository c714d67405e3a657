import numpy as np
import pytest

from sutmix import measure, post

TARGETS = {name: 0.3 + 0.05 * index for index, name in enumerate(post.STARTUP_LINES)}


def startup_records(path, settle_s=None, ripple_v=0.0, sign=1.0, stuck=None):
    """Each line rises as a first-order step and then holds its target; vgsw carries a 2LO tone once the LO runs."""
    time = np.concatenate([np.arange(0, 2.4e-6, 1e-9), np.arange(2.4e-6, 2.46e-6 + 2e-12, 2e-12)])
    settle_s = settle_s or {}
    columns = []
    for name in post.STARTUP_LINES:
        target = TARGETS[name]
        # reaches exactly 1% of its target at the given time
        tau = settle_s.get(name, 0.8e-6) / np.log(100)
        value = target * (1 - sign * np.exp(-time / tau)) if sign > 0 else target * (1 + np.exp(-time / tau))
        if name == stuck:
            value = np.zeros_like(time)
        if name == "vgsw":
            value = value + ripple_v / 2 * np.where(time >= 2.4e-6, np.cos(2 * np.pi * 2 * post.LO_HZ * time), 0)
        columns.append(value)
    np.savetxt(path / "startup.txt", np.column_stack([part for column in columns for part in (time, column)]))
    op = [np.array([TARGETS[name]]) for name in post.STARTUP_LINES]
    np.savetxt(path / "startup_op.txt", np.column_stack([part for column in op for part in (np.zeros(1), column)]))


def test_startup_reads_the_slowest_line_and_the_ripple(tmp_path):
    startup_records(tmp_path, settle_s={"idac": 1.5e-6, "vg": 1.1e-6}, ripple_v=0.02)
    found = post.startup(tmp_path)
    assert found["settle_us"] == pytest.approx(1.5, abs=2e-3)
    assert found["vg_settle_us"] == pytest.approx(1.1, abs=2e-3)
    assert found["unsettled_lines"] == 0
    assert found["vgsw_ripple_mv"] == pytest.approx(20.0, rel=1e-2)


def test_startup_from_above_settles_the_same(tmp_path):
    startup_records(tmp_path, settle_s={"pdr": 1.3e-6}, sign=-1.0)
    assert post.startup(tmp_path)["settle_us"] == pytest.approx(1.3, abs=2e-3)


def test_a_stuck_line_never_settles_and_fails_the_limit(tmp_path):
    startup_records(tmp_path, stuck="vcd")
    found = post.startup(tmp_path)
    assert found["unsettled_lines"] == 1
    assert found["settle_us"] == pytest.approx(2.4)
    assert found["settle_us"] > 2


def test_a_target_at_vss_is_refused(tmp_path):
    startup_records(tmp_path)
    op = np.loadtxt(tmp_path / "startup_op.txt", ndmin=2)
    op[0, 1] = 0.0
    np.savetxt(tmp_path / "startup_op.txt", op)
    with pytest.raises(measure.MeasurementError):
        post.startup(tmp_path)


@pytest.mark.parametrize("garble", ["missing", "truncated", "short"])
def test_a_garbled_record_fails(tmp_path, garble):
    startup_records(tmp_path)
    table = np.loadtxt(tmp_path / "startup.txt")
    if garble == "missing":
        (tmp_path / "startup.txt").unlink()
    elif garble == "truncated":
        np.savetxt(tmp_path / "startup.txt", table[:, :-2])
    else:
        np.savetxt(tmp_path / "startup.txt", table[:1000])
    with pytest.raises(measure.MeasurementError):
        post.startup(tmp_path)
