import numpy as np
import pytest

from test_measure_table import assert_fails, figures, replace_line, run_script, write_table

BANDS = {"l2": 1.2276e9, "l1": 1.57542e9, "l5": 1.17645e9}


def write_pad(folder, band, capacitance, quality):
    """A parallel RC at PAD: Y = jwC + wC/Q, swept across the band."""
    frequency = np.linspace(BANDS[band] - 10.23e6, BANDS[band] + 10.23e6, 21)
    susceptance = 2 * np.pi * frequency * capacitance
    write_table(folder / f"pad_{band}.dat", {"frequency": frequency, "y_re": susceptance / quality, "y_im": susceptance})


def write_all(folder, values=None):
    values = values or {"l2": (85e-15, 600.0), "l1": (86e-15, 450.0), "l5": (84e-15, 650.0)}
    for band, (capacitance, quality) in values.items():
        write_pad(folder, band, capacitance, quality)


def test_pad_capacitance_and_q(tmp_path):
    write_all(tmp_path)
    values = figures(run_script("pad", tmp_path))
    assert values == {"c_l2_ff": pytest.approx(85.0, rel=1e-5), "q_l2": pytest.approx(600.0, rel=1e-5),
                      "c_l1_ff": pytest.approx(86.0, rel=1e-5), "q_l1": pytest.approx(450.0, rel=1e-5),
                      "c_l5_ff": pytest.approx(84.0, rel=1e-5), "q_l5": pytest.approx(650.0, rel=1e-5)}


def test_inductive_pad_fails(tmp_path):
    write_all(tmp_path, {"l2": (85e-15, 600.0), "l1": (-86e-15, -450.0), "l5": (84e-15, 650.0)})
    assert_fails(run_script("pad", tmp_path), "pad_l1.dat: susceptance")


def test_negative_loss_fails(tmp_path):
    write_all(tmp_path, {"l2": (85e-15, -600.0), "l1": (86e-15, 450.0), "l5": (84e-15, 650.0)})
    assert_fails(run_script("pad", tmp_path), "pad_l2.dat: conductance")


def test_garbled_line_fails(tmp_path):
    write_all(tmp_path)
    replace_line(tmp_path / "pad_l5.dat", 4, " 1.17e9 1e-6 x")
    assert_fails(run_script("pad", tmp_path), "pad_l5.dat: line 5 is not numeric")


def test_missing_band_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "pad_l5.dat").unlink()
    assert_fails(run_script("pad", tmp_path), "pad_l5.dat: file not found")


def test_sweep_off_centre_fails(tmp_path):
    write_all(tmp_path)
    frequency = np.linspace(1.3e9, 1.4e9, 21)
    write_table(tmp_path / "pad_l2.dat", {"frequency": frequency, "y_re": np.full(21, 1e-6), "y_im": np.full(21, 7e-4)})
    assert_fails(run_script("pad", tmp_path), "pad_l2.dat: record runs from")
