import numpy as np
import pytest

from test_measure_table import assert_fails, figures, replace_line, run_script, write_table

CENTRES = {"l2": 1.2276e9, "l1": 1.57542e9, "l5": 1.17645e9}


def times(end, step, seed=1):
    # uneven steps, as a simulator with a step limit writes them
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.0, int(2 * end / step))
    points = np.concatenate(([0], np.cumsum(steps)))
    return np.append(points[points < end], end)


def write_tone(folder, band, gain, periods=12.3):
    centre = CENTRES[band]
    time = times(periods / centre, 1 / (40 * centre))
    phase = 2 * np.pi * centre * time
    emf = 0.05 * np.sin(phase)

    # the first half carries a start-up burst at five times the level
    burst = np.where(time < periods / centre / 2, 5.0, 1.0)
    out = 0.05 * gain * burst * np.sin(phase + 0.7) + 0.3 + 0.02 * np.cos(2 * phase)
    write_table(folder / f"function_{band}.dat", {"time": time, "v_out": out, "v_emf": emf})


def test_gain(tmp_path):
    write_tone(tmp_path, "l2", 12.0)
    write_tone(tmp_path, "l1", 0.5)
    write_tone(tmp_path, "l5", 3.0)
    values = figures(run_script("tone", tmp_path))
    assert list(values) == ["gain_l2_db", "gain_l1_db", "gain_l5_db"]
    assert values["gain_l2_db"] == pytest.approx(20 * np.log10(12.0), abs=0.01)
    assert values["gain_l1_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert values["gain_l5_db"] == pytest.approx(20 * np.log10(3.0), abs=0.01)


def test_too_few_periods_fails(tmp_path):
    write_tone(tmp_path, "l2", 12.0)
    write_tone(tmp_path, "l1", 12.0, periods=9.5)
    assert_fails(run_script("tone", tmp_path), "need 5")


def test_coarse_steps_fail(tmp_path):
    write_tone(tmp_path, "l1", 12.0)
    centre = CENTRES["l2"]
    time = np.linspace(0, 12 / centre, 12 * 5 + 1)
    write_table(tmp_path / "function_l2.dat",
                {"time": time, "v_out": np.sin(2 * np.pi * centre * time), "v_emf": np.cos(2 * np.pi * centre * time)})
    assert_fails(run_script("tone", tmp_path), "too coarse")


def test_garbled_line_fails(tmp_path):
    write_tone(tmp_path, "l2", 12.0)
    write_tone(tmp_path, "l1", 12.0)
    replace_line(tmp_path / "function_l1.dat", 20, " 1.0e-10 0.3")
    assert_fails(run_script("tone", tmp_path), "function_l1.dat: line 21 has 2 fields")
