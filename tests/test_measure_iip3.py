import numpy as np
import pytest

from test_measure_table import assert_fails, figures, replace_line, run_script, write_table
from test_measure_tone import times

CENTRES = {"l2": 1.2276e9, "l1": 1.57542e9, "l5": 1.17645e9}
SPACING = 10.23e6


def write_two_tone(folder, band, low_product, high_product, base_periods=2.4):
    centre = CENTRES[band]
    lower, upper = centre - SPACING, centre + SPACING
    time = times(base_periods / SPACING, 1 / (40 * centre))

    def tone(frequency, amplitude, phase=0.0):
        return amplitude * np.cos(2 * np.pi * frequency * time + phase)

    emf = tone(lower, 0.010) + tone(upper, 0.012, 1.1)
    burst = np.where(time < (base_periods - 1) / SPACING, 3.0, 1.0)  # outside the last whole period
    out = (burst * (tone(lower, 0.10, 0.3) + tone(upper, 0.15, 2.0))
           + tone(2 * lower - upper, low_product, 0.9) + tone(2 * upper - lower, high_product, -0.4)
           + tone(2 * centre, 0.05) + 0.2)
    write_table(folder / f"iip3_{band}.dat", {"time": time, "v_out": out, "v_emf": emf})


def expected(tone_in, tone_out, product):
    return 10 * np.log10(tone_in ** 2 / 400 / 1e-3) + 10 * np.log10(tone_out / product)


def test_lower_of_the_two_products(tmp_path):
    write_two_tone(tmp_path, "l2", 1e-4, 1e-3)
    write_two_tone(tmp_path, "l1", 1e-3, 1e-4)
    write_two_tone(tmp_path, "l5", 3e-3, 6e-3)
    values = figures(run_script("iip3", tmp_path))
    assert list(values) == ["iip3_l2_dbm", "iip3_l1_dbm", "iip3_l5_dbm"]

    # each product pairs with the tone next to it
    assert values["iip3_l2_dbm"] == pytest.approx(expected(0.012, 0.15, 1e-3), abs=0.02)
    assert values["iip3_l1_dbm"] == pytest.approx(expected(0.010, 0.10, 1e-3), abs=0.02)
    assert values["iip3_l5_dbm"] == pytest.approx(expected(0.010, 0.10, 3e-3), abs=0.02)


def test_record_without_settling_time_fails(tmp_path):
    write_two_tone(tmp_path, "l2", 1e-4, 1e-3, base_periods=1.2)
    write_two_tone(tmp_path, "l1", 1e-4, 1e-3)
    assert_fails(run_script("iip3", tmp_path), "iip3_l2.dat: record is shorter")


def test_garbled_line_fails(tmp_path):
    write_two_tone(tmp_path, "l2", 1e-4, 1e-3)
    write_two_tone(tmp_path, "l1", 1e-4, 1e-3)
    replace_line(tmp_path / "iip3_l1.dat", 0, " time v_out")
    assert_fails(run_script("iip3", tmp_path), "missing column v_emf")
