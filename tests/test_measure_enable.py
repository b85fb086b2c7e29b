import numpy as np
import pytest

from test_measure_table import assert_fails, figures, replace_line, run_script, write_table

DESIGN = 4e-3
RISE, END = 10e-6, 40e-6


def write_enable(folder, band, stage, leakage=0.4e-6, times=None):
    times = np.arange(0, END + 1e-9, 20e-9) if times is None else times
    enable = np.interp(times, [0, RISE, RISE + 1e-9, END], [0, 0, 1.2, 1.2])
    write_table(folder / f"enable_{band}.dat", {
        "time": times,
        "i_stage": stage(times),
        "i_supply": np.where(times < RISE, leakage, 5e-3),
        "v_enable": enable,
        "i_design": np.full_like(times, DESIGN),
    })


def waking(tau):
    """Stage current off until EN rises, then rising to DESIGN with time constant tau."""
    return lambda times: np.where(times < RISE, 1e-12, DESIGN * (1 - np.exp(-(times - RISE) / tau)))


def test_shutdown_and_wake(tmp_path):
    write_enable(tmp_path, "l2", waking(1e-6), leakage=0.4e-6)
    write_enable(tmp_path, "l1", waking(2e-6), leakage=0.2e-6)
    write_enable(tmp_path, "l5", waking(3e-6), leakage=1.5e-6)
    values = figures(run_script("enable", tmp_path))
    assert list(values) == ["shutdown_l2_ua", "wake_l2_pct", "wake_l2_us", "shutdown_l1_ua", "wake_l1_pct",
                            "wake_l1_us", "shutdown_l5_ua", "wake_l5_pct", "wake_l5_us"]
    assert values["shutdown_l2_ua"] == pytest.approx(0.4, rel=1e-6)
    assert values["shutdown_l5_ua"] == pytest.approx(1.5, rel=1e-6)

    # 10 us after the rise the error is exp(-10 us / tau) of the final value, which is itself short by exp(-30 us / tau)
    for band, tau in (("l2", 1e-6), ("l1", 2e-6), ("l5", 3e-6)):
        final = 1 - np.exp(-30e-6 / tau)
        assert values[f"wake_{band}_pct"] == pytest.approx(100 * (final - (1 - np.exp(-10e-6 / tau))) / final, rel=1e-3)
        # within 2 % once exp(-t / tau) falls under 2 % of the final value, on the 20 ns grid
        assert values[f"wake_{band}_us"] == pytest.approx(1e6 * tau * -np.log(0.02 * final), abs=0.03)


@pytest.mark.parametrize("level", [1e-9, 0.35 * DESIGN, 2.6 * DESIGN])
def test_stage_outside_range_reads_100(tmp_path, level):
    write_enable(tmp_path, "l2", lambda times: np.where(times < RISE, 0.0, level))
    write_enable(tmp_path, "l1", waking(1e-6))
    write_enable(tmp_path, "l5", waking(1e-6))
    values = figures(run_script("enable", tmp_path))
    assert values["wake_l2_pct"] == 100.0
    assert values["wake_l2_us"] == pytest.approx(30.0)


def test_enable_never_low_fails(tmp_path):
    times = np.arange(0, END + 1e-9, 20e-9)
    write_enable(tmp_path, "l2", waking(1e-6), times=times)
    write_enable(tmp_path, "l1", waking(1e-6))
    write_enable(tmp_path, "l5", waking(1e-6))
    path = tmp_path / "enable_l2.dat"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v_enable")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "1.2"
    path.write_text("\n".join([lines[0]] + [" " + " ".join(row) for row in rows]) + "\n")
    assert_fails(run_script("enable", tmp_path), "EN is not low before the step and high after it")


def test_negative_supply_current_fails(tmp_path):
    write_enable(tmp_path, "l2", waking(1e-6), leakage=-1e-6)
    write_enable(tmp_path, "l1", waking(1e-6))
    write_enable(tmp_path, "l5", waking(1e-6))
    assert_fails(run_script("enable", tmp_path), "is negative")


def test_coarse_step_fails(tmp_path):
    times = np.concatenate((np.arange(0, 20e-6, 20e-9), np.arange(20e-6, END + 1e-9, 100e-9)))
    write_enable(tmp_path, "l2", waking(1e-6), times=times)
    write_enable(tmp_path, "l1", waking(1e-6))
    write_enable(tmp_path, "l5", waking(1e-6))
    assert_fails(run_script("enable", tmp_path), "too coarse")


def test_short_record_fails(tmp_path):
    times = np.arange(0, 30e-6 + 1e-9, 20e-9)
    write_enable(tmp_path, "l2", waking(1e-6), times=times)
    write_enable(tmp_path, "l1", waking(1e-6))
    write_enable(tmp_path, "l5", waking(1e-6))
    assert_fails(run_script("enable", tmp_path), "record ends at")


def test_garbled_line_fails(tmp_path):
    for band in ("l2", "l1", "l5"):
        write_enable(tmp_path, band, waking(1e-6))
    replace_line(tmp_path / "enable_l1.dat", 40, " 1.0e-6 garbled")
    assert_fails(run_script("enable", tmp_path), "line 41")
