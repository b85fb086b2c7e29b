import numpy as np
import pytest

from test_measure_table import assert_fails, figures, replace_line, run_script, write_table

BANDS = {"l2": 1.2276e9, "l1": 1.57542e9, "l5": 1.17645e9}


def sweep(centre, half=10.23e6, points=21):
    return np.linspace(centre - half, centre + half, points)


# INPUT STAGE
def write_input(folder, band, real, current):
    frequency = sweep(BANDS[band])
    write_table(folder / f"input_{band}.dat", {"frequency": frequency, "z_re": real + 1e-9 * (frequency - BANDS[band]),
                                               "z_im": np.full_like(frequency, -130.0), "i_stage": np.full_like(frequency, current)})


def test_input_real_part(tmp_path):
    write_input(tmp_path, "l2", 44.0, 4.6e-3)
    write_input(tmp_path, "l1", 52.0, 2.5e-3)
    write_input(tmp_path, "l5", 39.0, 4.85e-3)
    values = figures(run_script("input", tmp_path))
    assert values == {"rin_l2_ohm": pytest.approx(44.0), "xin_l2_ohm": pytest.approx(-130.0),
                      "rin_l1_ohm": pytest.approx(52.0), "xin_l1_ohm": pytest.approx(-130.0),
                      "rin_l5_ohm": pytest.approx(39.0), "xin_l5_ohm": pytest.approx(-130.0)}


def test_input_l5_at_l2_current_fails(tmp_path):
    # A branch C that never turns on leaves L5 at the L2 current.
    write_input(tmp_path, "l2", 44.0, 4.6e-3)
    write_input(tmp_path, "l1", 52.0, 2.5e-3)
    write_input(tmp_path, "l5", 39.0, 4.6e-3)
    assert_fails(run_script("input", tmp_path), "input_l5.dat: stage current 4.6 mA, expected 4.85 mA")


@pytest.mark.parametrize("band", ["l2", "l1"])
def test_input_at_wrong_current_fails(tmp_path, band):
    # Each band's current in the other band's place.
    write_input(tmp_path, "l2", 44.0, 2.5e-3 if band == "l2" else 4.6e-3)
    write_input(tmp_path, "l1", 52.0, 4.6e-3 if band == "l1" else 2.5e-3)
    assert_fails(run_script("input", tmp_path), f"input_l2.dat: stage current 2.5 mA, expected 4.6 mA"
                 if band == "l2" else "input_l1.dat: stage current 4.6 mA, expected 2.5 mA")


def test_input_garbled_line_fails(tmp_path):
    write_input(tmp_path, "l2", 44.0, 4.6e-3)
    write_input(tmp_path, "l1", 52.0, 2.5e-3)
    replace_line(tmp_path / "input_l1.dat", 4, " 1.57e9 52 x 2.5e-3")
    assert_fails(run_script("input", tmp_path), "input_l1.dat: line 5 is not numeric")


# TANK BANK
def write_tank(folder, band, capacitance, quality):
    frequency = sweep(BANDS[band.split("_")[0]])
    susceptance = 2 * np.pi * frequency * capacitance
    write_table(folder / f"tank_{band}.dat", {"frequency": frequency, "y_re": susceptance / quality, "y_im": susceptance})


def write_trim(folder, default, steps):
    """The L2 bank at codes 000, 101 and 110 about a default bank, from each bit's net step."""
    for code, capacitance in (("000", default - steps[2]), ("101", default + steps[0]), ("110", default + steps[1])):
        write_tank(folder, f"l2_{code}", capacitance, 120.0)


def test_tank_capacitance_and_q(tmp_path):
    write_tank(tmp_path, "l2", 4.0e-12, 120.0)
    write_tank(tmp_path, "l1", 2.3e-12, 55.0)
    write_tank(tmp_path, "l5", 4.4e-12, 90.0)
    write_trim(tmp_path, 4.0e-12, (0.14e-12, 0.28e-12, 0.56e-12))
    values = figures(run_script("tank", tmp_path))
    assert values == {"c_l2_pf": pytest.approx(4.0, rel=1e-5), "q_l2": pytest.approx(120.0, rel=1e-5),
                      "trim_step0_pf": pytest.approx(0.14, rel=1e-4), "trim_step1_pf": pytest.approx(0.28, rel=1e-4),
                      "trim_step2_pf": pytest.approx(0.56, rel=1e-4), "trim_ratio_1": pytest.approx(2.0, rel=1e-4),
                      "trim_ratio_2": pytest.approx(4.0, rel=1e-4),
                      "c_l1_pf": pytest.approx(2.3, rel=1e-5), "q_l1": pytest.approx(55.0, rel=1e-5),
                      "c_l5_pf": pytest.approx(4.4, rel=1e-5), "q_l5": pytest.approx(90.0, rel=1e-5)}


def test_tank_weight4_at_unit_size(tmp_path):
    # The planted trim fault: TRIM2 steps the bank by one unit, so its ratio reads 1.
    write_tank(tmp_path, "l2", 4.0e-12, 120.0)
    write_tank(tmp_path, "l1", 2.3e-12, 55.0)
    write_tank(tmp_path, "l5", 4.4e-12, 90.0)
    write_trim(tmp_path, 4.0e-12, (0.14e-12, 0.28e-12, 0.14e-12))
    assert figures(run_script("tank", tmp_path))["trim_ratio_2"] == pytest.approx(1.0, rel=1e-4)


def test_tank_trim_bit_stepping_down_fails(tmp_path):
    # TRIM0 wired inverted takes a plate out where it should add one.
    write_tank(tmp_path, "l2", 4.0e-12, 120.0)
    write_trim(tmp_path, 4.0e-12, (-0.14e-12, 0.28e-12, 0.56e-12))
    assert_fails(run_script("tank", tmp_path), "trim bit 0 steps the bank by -0.14 pF, not upward")


def test_tank_missing_trim_sweep_fails(tmp_path):
    write_tank(tmp_path, "l2", 4.0e-12, 120.0)
    write_trim(tmp_path, 4.0e-12, (0.14e-12, 0.28e-12, 0.56e-12))
    (tmp_path / "tank_l2_110.dat").unlink()
    assert_fails(run_script("tank", tmp_path), "tank_l2_110.dat")


def test_tank_with_inductive_bank_fails(tmp_path):
    write_tank(tmp_path, "l2", 4.0e-12, 120.0)
    write_trim(tmp_path, 4.0e-12, (0.14e-12, 0.28e-12, 0.56e-12))
    write_tank(tmp_path, "l1", -2.3e-12, -55.0)
    assert_fails(run_script("tank", tmp_path), "tank_l1.dat: susceptance")


def test_tank_with_negative_loss_fails(tmp_path):
    write_tank(tmp_path, "l2", 4.0e-12, -120.0)
    write_tank(tmp_path, "l1", 2.3e-12, 55.0)
    assert_fails(run_script("tank", tmp_path), "tank_l2.dat: conductance")


# BIAS MIRROR
def write_mirror(folder, band, current):
    reference = np.linspace(19e-6, 21e-6, 5)
    write_table(folder / f"mirror_{band}.dat", {"i-sweep": reference, "i_stage": current * reference / 20e-6})


@pytest.mark.parametrize("l2, l1, l5", [(4.6e-3, 2.5e-3, 4.85e-3), (2.5e-3, 4.6e-3, 2.4e-3)])
def test_mirror_ratio_in_either_order(tmp_path, l2, l1, l5):
    write_mirror(tmp_path, "l2", l2)
    write_mirror(tmp_path, "l1", l1)
    write_mirror(tmp_path, "l5", l5)
    values = figures(run_script("mirror", tmp_path))
    assert values["ratio_l2_l1"] == pytest.approx(l2 / l1, rel=1e-5)
    assert values["ratio_l5_l2"] == pytest.approx(l5 / l2, rel=1e-5)
    assert values["i_stage_l2_ma"] == pytest.approx(1e3 * l2, rel=1e-5)
    assert values["i_stage_l5_ma"] == pytest.approx(1e3 * l5, rel=1e-5)


def test_mirror_with_no_current_fails(tmp_path):
    write_mirror(tmp_path, "l2", 4.6e-3)
    write_mirror(tmp_path, "l1", -1e-9)
    assert_fails(run_script("mirror", tmp_path), "mirror_l1.dat: stage current")


def test_mirror_sweep_missing_design_reference_fails(tmp_path):
    write_mirror(tmp_path, "l2", 4.6e-3)
    write_table(tmp_path / "mirror_l1.dat", {"i-sweep": [10e-6, 15e-6], "i_stage": [1e-3, 1.5e-3]})
    assert_fails(run_script("mirror", tmp_path), "mirror_l1.dat: record runs from")


# ISOLATION
def write_isolation(folder, band, peak_db, at=0.0):
    frequency = sweep(BANDS[band], half=20e6, points=4001)
    magnitude = 10 ** ((peak_db - 3 * ((frequency - BANDS[band] - at) / 10e6) ** 2) / 20)
    write_table(folder / f"isolation_{band}.dat", {"frequency": frequency, "s12_re": magnitude * 0.6, "s12_im": magnitude * -0.8})


def test_isolation_highest_in_band(tmp_path):
    write_isolation(tmp_path, "l2", -40.0)
    write_isolation(tmp_path, "l1", -35.0, at=15e6)  # peak outside the band, edge at +10.23 MHz is highest
    write_isolation(tmp_path, "l5", -37.0, at=-15e6)  # and here the lower edge
    values = figures(run_script("isolation", tmp_path))
    assert values["s12_l2_db"] == pytest.approx(-40.0, abs=1e-4)
    assert values["s12_l1_db"] == pytest.approx(-35.0 - 3 * (4.77 / 10) ** 2, abs=1e-3)
    assert values["s12_l5_db"] == pytest.approx(-37.0 - 3 * (4.77 / 10) ** 2, abs=1e-3)


def test_isolation_narrow_sweep_fails(tmp_path):
    write_isolation(tmp_path, "l2", -40.0)
    frequency = sweep(BANDS["l1"], half=5e6)
    write_table(tmp_path / "isolation_l1.dat", {"frequency": frequency, "s12_re": 0 * frequency + 0.01, "s12_im": 0 * frequency})
    assert_fails(run_script("isolation", tmp_path), "isolation_l1.dat: record runs from")
