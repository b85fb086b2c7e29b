import numpy as np
import pytest

from test_measure_table import assert_fails, figures, replace_line, run_script, write_table

STEP = 30e-9
START = 0.59
CHANGE = 2e-3


def times(end=300e-9, step=0.1e-9):
    return np.arange(0, end + step / 2, step)


def second_order(damping, frequency=100e6):
    """Unit step of a second-order loop, whose overshoot is exp(-pi z / sqrt(1 - z^2))."""
    def response(t):
        t = np.clip(t - STEP, 0, None)
        omega = 2 * np.pi * frequency
        root = np.sqrt(1 - damping**2)
        return 1 - np.exp(-damping * omega * t) * (np.cos(omega * root * t) + damping / root * np.sin(omega * root * t))
    return response


def first_order(tau=5e-9):
    return lambda t: 1 - np.exp(-np.clip(t - STEP, 0, None) / tau)


def write_loop(folder, band, shape, change=CHANGE, scale=None):
    scale = times() if scale is None else scale
    write_table(folder / f"loop_{band}.dat", {"time": scale, "v_vg": START + change * shape(scale)})


def test_second_order_overshoot(tmp_path):
    write_loop(tmp_path, "l2", second_order(0.3))
    write_loop(tmp_path, "l1", second_order(0.6), change=-CHANGE)
    write_loop(tmp_path, "l5", second_order(0.45))
    values = figures(run_script("loop", tmp_path))
    assert list(values) == ["overshoot_l2_pct", "overshoot_l1_pct", "overshoot_l5_pct"]
    assert values["overshoot_l2_pct"] == pytest.approx(100 * np.exp(-np.pi * 0.3 / np.sqrt(1 - 0.09)), abs=0.05)
    assert values["overshoot_l1_pct"] == pytest.approx(100 * np.exp(-np.pi * 0.6 / np.sqrt(1 - 0.36)), abs=0.05)
    assert values["overshoot_l5_pct"] == pytest.approx(100 * np.exp(-np.pi * 0.45 / np.sqrt(1 - 0.2025)), abs=0.05)


def test_overshoot_of_each_band_in_either_order(tmp_path):
    write_loop(tmp_path, "l2", second_order(0.6))
    write_loop(tmp_path, "l1", second_order(0.3))
    write_loop(tmp_path, "l5", first_order())
    values = figures(run_script("loop", tmp_path))
    assert values["overshoot_l2_pct"] == pytest.approx(9.48, abs=0.05)
    assert values["overshoot_l1_pct"] == pytest.approx(37.2, abs=0.05)


def test_monotonic_step_reads_zero(tmp_path):
    write_loop(tmp_path, "l2", first_order())
    write_loop(tmp_path, "l1", first_order(), change=-CHANGE)
    write_loop(tmp_path, "l5", first_order())
    values = figures(run_script("loop", tmp_path))
    assert values["overshoot_l2_pct"] == 0
    assert values["overshoot_l1_pct"] == 0
    assert values["overshoot_l5_pct"] == 0


def test_step_that_never_arrives_fails(tmp_path):
    write_loop(tmp_path, "l2", first_order())
    write_loop(tmp_path, "l1", first_order(tau=200e-9))
    assert_fails(run_script("loop", tmp_path), "loop_l1.dat: VG is still moving at the end")


def test_step_that_never_moves_fails(tmp_path):
    write_loop(tmp_path, "l2", first_order(), change=1e-6)
    write_loop(tmp_path, "l1", first_order())
    assert_fails(run_script("loop", tmp_path), "loop_l2.dat: VG moved")


def test_coarse_time_step_fails(tmp_path):
    write_loop(tmp_path, "l2", first_order())
    write_loop(tmp_path, "l1", first_order(), scale=times(step=0.5e-9))
    assert_fails(run_script("loop", tmp_path), "loop_l1.dat: time step")


def test_short_record_fails(tmp_path):
    write_loop(tmp_path, "l2", first_order(), scale=times(end=100e-9))
    write_loop(tmp_path, "l1", first_order())
    assert_fails(run_script("loop", tmp_path), "loop_l2.dat: record ends")


def test_garbled_line_fails(tmp_path):
    write_loop(tmp_path, "l2", first_order())
    write_loop(tmp_path, "l1", first_order())
    replace_line(tmp_path / "loop_l1.dat", 500, " 5e-08 0.59 #")
    assert_fails(run_script("loop", tmp_path), "loop_l1.dat: line 501")
