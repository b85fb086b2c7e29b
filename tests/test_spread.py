import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))

import spread  # noqa: E402
from table import MeasureError  # noqa: E402
from test_measure_table import replace_line, write_table  # noqa: E402

PRINTED = """ac tt iref=2.177e-05: power_l2_mw=5.7662, power_l1_mw=3.0904, gain_l2_db=21.852, s11_l2_db=-13.584, gain_l1_db=20.867, s11_l1_db=-10.378, power_l5_mw=6.0412, gain_l5_db=22.143, s11_l5_db=-15.021
function tt iref=2.177e-05: gain_l2_db=22.31, gain_l1_db=21.04, gain_l5_db=22.62
row gain_l2, met: 21.852 dB (at least 18) at tt iref=2.177e-05
"""


# STATISTICS
def test_spread_of_known_draws():
    mean, sigma = spread.spread([2, 4, 4, 4, 5, 5, 7, 9])
    assert mean == pytest.approx(5.0)
    assert sigma == pytest.approx(math.sqrt(32 / 7))


def test_summary_range_is_three_sigma():
    draws = 20e-6 + 1e-6 * np.array([-1.0, 1.0, -1.0, 1.0])
    found = spread.summary(draws)
    assert found["sigma"] == pytest.approx(1e-6 * math.sqrt(4 / 3))
    assert found["low"] == pytest.approx(20e-6 - 3e-6 * math.sqrt(4 / 3))
    assert found["high"] == pytest.approx(20e-6 + 3e-6 * math.sqrt(4 / 3))
    assert (found["min"], found["max"], found["count"]) == (pytest.approx(19e-6), pytest.approx(21e-6), 4)


@pytest.mark.parametrize("draws", [[22e-6], [22e-6, math.nan, 21e-6], [-1.0, -2.0]])
def test_spread_of_too_few_or_bad_draws_fails(draws):
    with pytest.raises(MeasureError):
        spread.spread(draws)


# REFERENCE RUNS
def write_ramp(path, final, operating=None, own=40e-6):
    time = np.linspace(0, 60e-6, 301)
    supply = np.minimum(time / 10e-6, 1.0) * 1.2
    current = final * np.minimum(time / 20e-6, 1.0)
    write_table(path, {"time": time, "i_ref": current, "i_supply": current + own * supply / 1.2, "v_supply": supply,
                       "i_ref_op": np.full_like(time, final if operating is None else operating),
                       "i_supply_op": np.full_like(time, final + own)})


def test_started_reference(tmp_path):
    write_ramp(tmp_path / "spread_ref.dat", 22e-6)
    found = spread.reference_current(tmp_path / "spread_ref.dat")
    assert found["iref"] == pytest.approx(22e-6)
    assert found["own"] == pytest.approx(40e-6)


def test_reference_at_zero_fails(tmp_path):
    write_ramp(tmp_path / "spread_ref.dat", 2e-9)
    with pytest.raises(MeasureError, match="did not start"):
        spread.reference_current(tmp_path / "spread_ref.dat")


def test_operating_point_elsewhere_fails(tmp_path):
    write_ramp(tmp_path / "spread_ref.dat", 22e-6, operating=11e-6)
    with pytest.raises(MeasureError, match="operating point"):
        spread.reference_current(tmp_path / "spread_ref.dat")


def test_missing_reference_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        spread.reference_current(tmp_path / "spread_ref.dat")


def test_garbled_reference_record_fails(tmp_path):
    write_ramp(tmp_path / "spread_ref.dat", 22e-6)
    replace_line(tmp_path / "spread_ref.dat", 7, " 1.2e-06 2.2e-05 x 1.2 2.2e-05 6.2e-05")
    with pytest.raises(MeasureError, match="not numeric"):
        spread.reference_current(tmp_path / "spread_ref.dat")


# AMPLIFIER RUNS
def test_amplifier_figures():
    found = spread.amplifier_figures(PRINTED)
    assert found["ac"]["gain_l2_db"] == pytest.approx(21.852)
    assert found["ac"]["power_l1_mw"] == pytest.approx(3.0904)
    assert found["ac"]["gain_l5_db"] == pytest.approx(22.143)
    assert found["function"] == {"gain_l2_db": pytest.approx(22.31), "gain_l1_db": pytest.approx(21.04),
                                 "gain_l5_db": pytest.approx(22.62)}


def test_amplifier_missing_figure_fails():
    with pytest.raises(MeasureError, match="no function figure gain_l1_db"):
        spread.amplifier_figures(PRINTED.replace(", gain_l1_db=21.04", ""))


def test_amplifier_missing_bench_fails():
    with pytest.raises(MeasureError, match="no function figure"):
        spread.amplifier_figures(PRINTED.splitlines()[0])


def test_amplifier_garbled_figure_fails():
    with pytest.raises(MeasureError, match="garbled"):
        spread.amplifier_figures(PRINTED.replace("gain_l2_db=21.852", "gain_l2_db=failed"))


# ONE SNAPSHOT
def write_run(folder, iref, inductor="3.8n"):
    deck = folder / "spec" / "ac" / f"tt_iref_{iref}" / "run.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text(f"* run at tt, 1.2 V, 27 C\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n.param iref={iref}\n"
                    f"LT vdd nt {inductor}\n")
    (folder / "netlists").mkdir()
    (folder / "netlists" / "lna_core.spice").write_text(".subckt lna_core\n.ends\n")
    return folder


def test_runs_of_one_snapshot(tmp_path, monkeypatch):
    monkeypatch.setattr(spread, "ROOT", tmp_path)
    spread.same_snapshot([write_run(tmp_path / "a", 2e-05), write_run(tmp_path / "b", 1.8e-05)])


def test_bench_changed_during_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spread, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="ac runs differ"):
        spread.same_snapshot([write_run(tmp_path / "a", 2e-05), write_run(tmp_path / "b", 1.8e-05, "4n")])
