import numpy as np
import pytest

from test_measure_table import assert_fails, figures, replace_line, run_script, write_table


def write_reference(folder, final, end=60e-6, supply=1.2, tau=2e-6, drift=0.0):
    time = np.linspace(0, end, 3001)
    ramp = np.clip(time / 10e-6, 0, 1)
    current = final * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / tau)) + drift * time
    write_table(folder / "reference.dat", {"time": time, "i_ref": current, "v_supply": supply * ramp})


@pytest.mark.parametrize("final", [21.7e-6, 10.9e-6])
def test_reference_current_at_the_end(tmp_path, final):
    write_reference(tmp_path, final)
    assert figures(run_script("reference", tmp_path)) == {"iref_ua": pytest.approx(1e6 * final, rel=1e-4)}


def test_reference_resting_at_zero_reads_zero(tmp_path):
    write_reference(tmp_path, 3e-11)
    assert figures(run_script("reference", tmp_path))["iref_ua"] == pytest.approx(3e-5, abs=1e-6)


def test_reference_still_moving_fails(tmp_path):
    write_reference(tmp_path, 21.7e-6, tau=20e-6)
    assert_fails(run_script("reference", tmp_path), "reference.dat: IREF moves")


def test_reference_short_record_fails(tmp_path):
    write_reference(tmp_path, 21.7e-6, end=30e-6)
    assert_fails(run_script("reference", tmp_path), "reference.dat: record ends at 3e-05 s")


def test_reference_low_supply_fails(tmp_path):
    write_reference(tmp_path, 21.7e-6, supply=0.9)
    assert_fails(run_script("reference", tmp_path), "reference.dat: supply ends at 0.9 V")


def test_reference_missing_file_fails(tmp_path):
    assert_fails(run_script("reference", tmp_path), "reference.dat: file not found")


def test_reference_garbled_line_fails(tmp_path):
    write_reference(tmp_path, 21.7e-6)
    replace_line(tmp_path / "reference.dat", 7, " 1.2e-7 2.1e-5 x")
    assert_fails(run_script("reference", tmp_path), "reference.dat: line 8 is not numeric")


def test_reference_missing_column_fails(tmp_path):
    time = np.linspace(0, 60e-6, 31)
    write_table(tmp_path / "reference.dat", {"time": time, "i_ref": 0 * time + 2e-5})
    assert_fails(run_script("reference", tmp_path), "reference.dat: missing column v_supply")
