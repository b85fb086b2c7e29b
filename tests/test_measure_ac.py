import numpy as np
import pytest

from test_measure_table import assert_fails, figures, replace_line, run_script, write_table

CENTRES = {"l2": 1.2276e9, "l1": 1.57542e9, "l5": 1.17645e9}
EDGE = 10.23e6


def write_ac(folder, band, gain, s11_slope, low=-40e6, high=40e6, points=33):
    """Gain and S11 linear in frequency, so interpolation is exact."""
    centre = CENTRES[band]
    offset = np.linspace(low, high, points) + 0.37e6  # keeps the centre and edges off the grid
    s11 = 0.1 + s11_slope * offset
    write_table(folder / f"ac_{band}.dat", {
        "frequency": centre + offset,
        "gain_re": gain.real + 2e-9 * offset,
        "gain_im": gain.imag - 1e-9 * offset,
        "s11_re": s11 * 0.6,
        "s11_im": -s11 * 0.8,
    })


@pytest.fixture
def folder(tmp_path):
    write_ac(tmp_path, "l2", 8 - 6j, -1e-9)
    write_ac(tmp_path, "l1", 3 + 4j, 1e-9)
    write_ac(tmp_path, "l5", 12 + 5j, -2e-9)
    return tmp_path


def test_gain_and_worst_s11(folder):
    result = run_script("ac", folder)
    values = figures(result)
    assert list(values) == ["gain_l2_db", "s11_l2_db", "gain_l1_db", "s11_l1_db", "gain_l5_db", "s11_l5_db"]
    assert values["gain_l2_db"] == pytest.approx(20.0, abs=1e-4)
    assert values["gain_l1_db"] == pytest.approx(20 * np.log10(5), abs=1e-4)
    assert values["gain_l5_db"] == pytest.approx(20 * np.log10(13), abs=1e-4)

    # worst S11 on the lower edge for l2 and the upper edge for l1
    worst = 20 * np.log10(0.1 + 1e-9 * EDGE)
    assert values["s11_l2_db"] == pytest.approx(worst, abs=1e-4)
    assert values["s11_l1_db"] == pytest.approx(worst, abs=1e-4)
    assert values["s11_l5_db"] == pytest.approx(20 * np.log10(0.1 + 2e-9 * EDGE), abs=1e-4)


def test_band_not_covered_fails(folder):
    write_ac(folder, "l1", 3 + 4j, 1e-9, low=-9e6)
    assert_fails(run_script("ac", folder), "ac_l1.dat")


def test_missing_column_fails(folder):
    replace_line(folder / "ac_l2.dat", 0, " frequency gain_re gain_im s11_re s11_imag")
    assert_fails(run_script("ac", folder), "missing column s11_im")


def test_garbled_line_fails(folder):
    replace_line(folder / "ac_l2.dat", 7, " 1.2e9 0.5 0.2 ** 0.1")
    assert_fails(run_script("ac", folder), "line 8 is not numeric")
