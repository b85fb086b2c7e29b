import numpy as np
import pytest

from test_measure_table import assert_fails, figures, replace_line, run_script, write_table

DESIGN = 2e-3


END = 60e-6


def grid(end=END):
    # dense during the ramp and near the end, sparse in between
    return np.unique(np.concatenate((np.linspace(0, 12e-6, 241), np.linspace(12e-6, 58e-6, 47),
                                     np.linspace(58e-6, 59e-6, 101), [59.001e-6, end])))


def write_startup(folder, band, stage, times=None):
    times = grid() if times is None else times
    supply = np.interp(times, [0, 10e-6], [0, 1.2])

    # 50 mA before the power window, then 10 mA for 1 us and 20 mA for the rest
    current = np.interp(times, [0, 57.9e-6, 57.95e-6, 59e-6, 59.001e-6, 60e-6],
                        [50e-3, 50e-3, 10e-3, 10e-3, 20e-3, 20e-3])
    write_table(folder / f"startup_{band}.dat", {
        "time": times,
        "i_stage": stage(times),
        "i_supply": current,
        "v_supply": supply,
        "i_design": np.full_like(times, DESIGN),
    })


def drifting(excess):
    """Stage current that is DESIGN at the end and DESIGN * (1 + excess) at 30 us."""
    return lambda times: DESIGN * (1 + excess * (END - times) / (END - 30e-6))


def test_settle_and_power(tmp_path):
    write_startup(tmp_path, "l2", drifting(0.02))
    write_startup(tmp_path, "l1", drifting(-0.005))
    write_startup(tmp_path, "l5", drifting(0.03))
    values = figures(run_script("startup", tmp_path))
    assert list(values) == ["settle_l2_pct", "power_l2_mw", "settle_l1_pct", "power_l1_mw", "settle_l5_pct", "power_l5_mw"]
    assert values["settle_l2_pct"] == pytest.approx(2.0, abs=1e-4)
    assert values["settle_l1_pct"] == pytest.approx(0.5, abs=1e-4)
    assert values["settle_l5_pct"] == pytest.approx(3.0, abs=1e-4)

    # (10 mA * 1 us + 15 mA * 1 ns + 20 mA * 0.999 us) / 2 us at 1.2 V
    power = 1.2 * (10 * 1 + 15 * 0.001 + 20 * 0.999) / 2
    assert values["power_l2_mw"] == pytest.approx(power, abs=1e-4)
    assert values["power_l1_mw"] == pytest.approx(power, abs=1e-4)
    assert values["power_l5_mw"] == pytest.approx(power, abs=1e-4)


@pytest.mark.parametrize("level", [1e-9, 0.35 * DESIGN, 2.6 * DESIGN])
def test_reference_outside_range_reads_100(tmp_path, level):
    write_startup(tmp_path, "l2", lambda times: np.full_like(times, level))
    write_startup(tmp_path, "l1", drifting(0.01))
    write_startup(tmp_path, "l5", drifting(0.01))
    values = figures(run_script("startup", tmp_path))
    assert values["settle_l2_pct"] == 100
    assert values["settle_l1_pct"] == pytest.approx(1.0, abs=1e-4)


def test_short_record_fails(tmp_path):
    write_startup(tmp_path, "l2", drifting(0.01))
    write_startup(tmp_path, "l1", drifting(0.01), np.linspace(0, 50e-6, 501))
    assert_fails(run_script("startup", tmp_path), "startup_l1.dat: record ends")


def test_garbled_line_fails(tmp_path):
    write_startup(tmp_path, "l2", drifting(0.01))
    write_startup(tmp_path, "l1", drifting(0.01))
    replace_line(tmp_path / "startup_l2.dat", 100, " 5e-06 2e-3 1e-2 0.6 #")
    assert_fails(run_script("startup", tmp_path), "line 101 is not numeric")
