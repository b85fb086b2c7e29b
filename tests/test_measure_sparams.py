import shutil
from pathlib import Path

import numpy as np
import pytest

from test_measure_table import assert_fails, figures, replace_line, run_script

CASES = Path(__file__).parent / "cases"


def write_s2p(path, frequency, s11, s21, s12, s22):
    """Two-port in the layout that ngspice's wrs2p writes."""
    lines = ["!2-port S-parameter file", "# Hz S RI R 50",
             "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    parameters = [np.broadcast_to(np.asarray(value, dtype=complex), frequency.shape)
                  for value in (s11, s21, s12, s22)]
    for index, point in enumerate(frequency):
        values = [point]
        for parameter in parameters:
            values += [parameter[index].real, parameter[index].imag]
        lines.append(" " + "  ".join(f"{value: .6e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def attenuator(path, gains, frequency):
    write_s2p(path, frequency, 0, gains, gains, 0)


def sweep(low=0.05e9, high=12e9):
    inside = np.linspace(0.1e9, 10e9, 100)
    return np.concatenate(([low], inside, [high])) if low < 0.1e9 else inside


def tee(frequency, series_in=20.0, shunt_farad=2e-12, series_out=30.0, reference=50.0):
    """S-parameters of the RC tee in cases/sp_rc.cir, from its ABCD matrix."""
    admittance = 2j * np.pi * frequency * shunt_farad
    a = 1 + series_in * admittance
    b = series_in + series_out + series_in * series_out * admittance
    c = admittance
    d = 1 + series_out * admittance
    denominator = a + b / reference + c * reference + d
    s11 = (a + b / reference - c * reference - d) / denominator
    s22 = (-a + b / reference - c * reference + d) / denominator
    s21 = 2 / denominator
    return s11, s21, s21, s22


def stability(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2


def test_matched_attenuator_picks_worst_point(tmp_path):
    # The loss falls towards 10 GHz in l2 and towards 0.1 GHz in l1. The
    # points outside the range are almost lossless and must be ignored.
    frequency = sweep()
    rising = np.interp(frequency, [0.1e9, 10e9], [0.3, 0.5])
    rising[[0, -1]] = 0.95
    falling = np.interp(frequency, [0.1e9, 10e9], [0.5, 0.3])
    falling[[0, -1]] = 0.95
    attenuator(tmp_path / "sp_l2.s2p", rising, frequency)
    attenuator(tmp_path / "sp_l1.s2p", falling, frequency)
    attenuator(tmp_path / "sp_l5.s2p", rising[::-1], frequency)

    values = figures(run_script("sparams", tmp_path))
    assert list(values) == ["kmin_l2", "b1min_l2", "kmin_l1", "b1min_l1", "kmin_l5", "b1min_l5"]
    for band in ("l2", "l1", "l5"):
        assert values[f"kmin_{band}"] == pytest.approx((1 + 0.5 ** 4) / (2 * 0.5 ** 2), rel=1e-4)
        assert values[f"b1min_{band}"] == pytest.approx(1 - 0.5 ** 4, rel=1e-4)


def test_potentially_unstable_two_port(tmp_path):
    frequency = sweep(0.1e9, 10e9)
    write_s2p(tmp_path / "sp_l2.s2p", frequency, 0.9, 4.0, 0.2, 0.5)
    write_s2p(tmp_path / "sp_l1.s2p", frequency, 0.5, 4.0, -0.2, 0.9)
    write_s2p(tmp_path / "sp_l5.s2p", frequency, 0.9, 4.0, 0.2, 0.5)
    values = figures(run_script("sparams", tmp_path))

    # the second file swaps S11 with S22 and the sign of S12, which moves both figures
    assert values["kmin_l2"] == pytest.approx(0.0625 / 1.6, rel=1e-4)
    assert values["b1min_l2"] == pytest.approx(1.4375, rel=1e-4)
    assert values["kmin_l1"] == pytest.approx(1.5025 / 1.6, rel=1e-4)
    assert values["b1min_l1"] == pytest.approx(-1.1225, rel=1e-4)
    assert values["kmin_l5"] == values["kmin_l2"]


def test_ngspice_wrs2p_file(tmp_path):
    for band in ("l2", "l1", "l5"):
        shutil.copy(CASES / "sp_rc.touchstone", tmp_path / f"sp_{band}.s2p")
    values = figures(run_script("sparams", tmp_path))

    k, b1 = stability(*tee(np.linspace(1e8, 1e10, 101)))
    assert values["kmin_l2"] == pytest.approx(k.min(), rel=1e-4)
    assert values["b1min_l2"] == pytest.approx(b1.min(), rel=1e-4)
    assert values["kmin_l1"] == values["kmin_l2"]


def test_short_sweep_fails(tmp_path):
    frequency = sweep(0.1e9, 10e9)
    attenuator(tmp_path / "sp_l2.s2p", 0.5, frequency)
    attenuator(tmp_path / "sp_l1.s2p", 0.5, frequency[frequency < 9e9])
    assert_fails(run_script("sparams", tmp_path), "sp_l1.s2p: sweep runs")


@pytest.mark.parametrize("line, text", [
    (5, " 2.0e+09 0.1 zz 0.2 0 0 0 0 0"),
    (5, " 2.0e+09 0.1 0 0.2 0 0.2 0"),
    (5, " 2.0e+09 0.1 0 0.2 0 0.2 0 nan 0"),
    (1, "# GHz S MA R 50"),
    (1, "# Hz S RI R 75"),
])
def test_garbled_file_fails(tmp_path, line, text):
    frequency = sweep(0.1e9, 10e9)
    attenuator(tmp_path / "sp_l2.s2p", 0.5, frequency)
    attenuator(tmp_path / "sp_l1.s2p", 0.5, frequency)
    replace_line(tmp_path / "sp_l2.s2p", line, text)
    assert_fails(run_script("sparams", tmp_path), "sp_l2.s2p")
