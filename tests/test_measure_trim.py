import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import trim  # noqa: E402
from table import BANDS, MeasureError  # noqa: E402
from test_measure_table import replace_line, write_table  # noqa: E402

QUALITY = 7.4
TOP_DB = 22.0


def tank(frequency, peak):
    """Gain of a loaded tank of QUALITY peaking at TOP_DB."""
    detuning = 2 * QUALITY * (frequency - peak) / peak
    return 10 ** (TOP_DB / 20) / np.sqrt(1 + detuning ** 2)


def write_codes(folder, band, centre, shift):
    """Eight sweeps of +-5 % about the centre, each code's tank peak at centre * shift(code)."""
    frequency = np.linspace(0.95 * centre, 1.05 * centre, 21)
    for code in range(8):
        gain = tank(frequency, centre * shift(code))
        write_table(folder / f"trim_{band}_{code:03b}.dat",
                    {"frequency": frequency, "gain_re": gain, "gain_im": np.zeros_like(gain)})


def test_best_code_and_its_distance(tmp_path):
    # each step lowers the peak by 1.2 %, and code 5 lands 0.3 % over the centre
    shift = lambda code: 1 + 0.003 - 0.012 * (code - 5)  # noqa: E731
    for band, centre in BANDS:
        write_codes(tmp_path, band, centre, shift)
    for band, centre in BANDS:
        values = dict(trim.search(tmp_path, band, centre))
        assert values[f"trim_code_{band}"] == 5
        centre_db = 20 * np.log10(tank(centre, centre * 1.003))
        assert values[f"trim_gain_{band}_db"] == pytest.approx(centre_db, abs=1e-6)
        assert values[f"untrimmed_gain_{band}_db"] == pytest.approx(20 * np.log10(tank(centre, centre * shift(4))), abs=1e-6)
        assert values[f"trim_distance_{band}_db"] == pytest.approx(TOP_DB - centre_db, abs=0.01)
        assert values[f"trim_fpeak_{band}_mhz"] == pytest.approx(centre * 1.003 / 1e6, rel=2e-4)


def test_known_peak(tmp_path):
    # every code peaks exactly at the centre, so the first code is taken and the distance is zero
    write_codes(tmp_path, "l2", 1.2276e9, lambda code: 1.0)
    values = dict(trim.search(tmp_path, "l2", 1.2276e9))
    assert values["trim_code_l2"] == 0
    assert values["trim_distance_l2_db"] == pytest.approx(0.0, abs=1e-3)


def test_peak_outside_sweep_fails(tmp_path):
    # the best code still peaks beyond the sweep's edge, so its distance cannot be read
    write_codes(tmp_path, "l1", 1.57542e9, lambda code: 1.08 - 0.001 * code)
    with pytest.raises(MeasureError, match="edge"):
        trim.search(tmp_path, "l1", 1.57542e9)


def test_missing_code_fails(tmp_path):
    write_codes(tmp_path, "l5", 1.17645e9, lambda code: 1.0)
    (tmp_path / "trim_l5_011.dat").unlink()
    with pytest.raises(MeasureError, match="file not found"):
        trim.search(tmp_path, "l5", 1.17645e9)


def test_garbled_sweep_fails(tmp_path):
    write_codes(tmp_path, "l2", 1.2276e9, lambda code: 1.0)
    replace_line(tmp_path / "trim_l2_110.dat", 5, " 1.2e9 garbled 0")
    with pytest.raises(MeasureError, match="line 6"):
        trim.search(tmp_path, "l2", 1.2276e9)


def test_sweep_off_centre_fails(tmp_path):
    write_codes(tmp_path, "l2", 1.3e9, lambda code: 1.0)
    with pytest.raises(MeasureError, match="record runs from"):
        trim.search(tmp_path, "l2", 1.2276e9)
