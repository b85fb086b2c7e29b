import numpy as np
import pytest

from test_measure_table import assert_fails, figures, replace_line, run_script, write_raw, write_table

BOLTZMANN = 1.380649e-23
CENTRES = {"l2": 1.2276e9, "l1": 1.57542e9, "l5": 1.17645e9}
EDGE = 10.23e6


def write_resistor(folder, band, kelvin, slope=0.0, low=-30e6, high=30e6, gain=10.0, gate_share=0.04):
    """A 50 ohm resistor at a temperature that may change linearly with frequency, seen through a gain."""
    frequency = CENTRES[band] + np.linspace(low, high, 41) + 0.41e6
    temperature = kelvin + slope * (frequency - CENTRES[band])
    inoise = np.sqrt(4 * BOLTZMANN * temperature * 50)
    write_table(folder / f"noise_{band}.dat", {"frequency": frequency, "inoise": inoise, "onoise": gain * inoise})

    # The gate share split over three fingers, as an extracted M1 gives it, beside a drain source.
    gate = np.sqrt(gate_share) * gain * inoise
    write_raw(folder / f"noise_{band}.raw", {
        "frequency": frequency, "onoise_spectrum": gain * inoise,
        "onoise_n.xdut.xcore.x1.nsg13_lv_nmos_rgate": gate * np.sqrt(0.5),
        "onoise_n.xdut.xcore.x2.nsg13_lv_nmos_rgate": gate * np.sqrt(0.3),
        "onoise_n.xdut.xcore.x3.nsg13_lv_nmos_rgate": gate * np.sqrt(0.2),
        "onoise_n.xdut.xcore.x1.nsg13_lv_nmos_idid": gain * inoise * 0.5,
        "onoise_n.xmix.xmgm.nsg13_lv_nmos_rgate": gain * inoise * 0.5})


def test_resistor_at_two_temperatures(tmp_path):
    write_resistor(tmp_path, "l2", 300.15)
    write_resistor(tmp_path, "l1", 358.15)
    write_resistor(tmp_path, "l5", 290.0)
    values = figures(run_script("noise", tmp_path))
    assert list(values) == ["nf_l2_db", "rg_share_l2_pct", "nf_l1_db", "rg_share_l1_pct", "nf_l5_db", "rg_share_l5_pct"]
    assert values["nf_l2_db"] == pytest.approx(3.0856, abs=1e-3)
    assert values["nf_l1_db"] == pytest.approx(3.4928, abs=1e-3)
    assert values["nf_l5_db"] == pytest.approx(3.0103, abs=1e-3)


@pytest.mark.parametrize("slope", [-1e-6, 1e-6])
def test_worst_point_on_either_edge(tmp_path, slope):
    write_resistor(tmp_path, "l2", 290.0, slope)
    write_resistor(tmp_path, "l1", 290.0, -slope)
    write_resistor(tmp_path, "l5", 290.0, slope)
    values = figures(run_script("noise", tmp_path))
    worst = 10 * np.log10(1 + (290.0 + 1e-6 * EDGE) / 290)
    assert values["nf_l2_db"] == pytest.approx(worst, abs=1e-4)
    assert values["nf_l1_db"] == pytest.approx(worst, abs=1e-4)
    assert values["nf_l5_db"] == pytest.approx(worst, abs=1e-4)


def test_band_not_covered_fails(tmp_path):
    write_resistor(tmp_path, "l2", 300.15, high=9e6)
    write_resistor(tmp_path, "l1", 300.15)
    assert_fails(run_script("noise", tmp_path), "noise_l2.dat: record runs")


def test_garbled_line_fails(tmp_path):
    write_resistor(tmp_path, "l2", 300.15)
    write_resistor(tmp_path, "l1", 300.15)
    replace_line(tmp_path / "noise_l2.dat", 3, " 1.2e9 9.1e-10 1e-8 extra")
    assert_fails(run_script("noise", tmp_path), "line 4 has 4 fields")


def test_gate_resistance_share(tmp_path):
    write_resistor(tmp_path, "l2", 300.15, gate_share=0.04)
    write_resistor(tmp_path, "l1", 300.15, gate_share=0.09, gain=20.0)
    write_resistor(tmp_path, "l5", 300.15, gate_share=0.16, gain=5.0)
    values = figures(run_script("noise", tmp_path))
    assert values["rg_share_l2_pct"] == pytest.approx(4.0, rel=1e-4)
    assert values["rg_share_l1_pct"] == pytest.approx(9.0, rel=1e-4)
    assert values["rg_share_l5_pct"] == pytest.approx(16.0, rel=1e-4)


def test_gate_noise_above_total_fails(tmp_path):
    write_resistor(tmp_path, "l2", 300.15, gate_share=1.5)
    write_resistor(tmp_path, "l1", 300.15)
    assert_fails(run_script("noise", tmp_path), "do not make a share")


def test_missing_output_column_fails(tmp_path):
    write_resistor(tmp_path, "l1", 300.15)
    write_resistor(tmp_path, "l2", 300.15)
    frequency = CENTRES["l2"] + np.linspace(-30e6, 30e6, 41)
    write_table(tmp_path / "noise_l2.dat", {"frequency": frequency, "inoise": np.full(41, 9e-10)})
    assert_fails(run_script("noise", tmp_path), "missing column")


# DEVICE NOISE RECORD
def test_missing_device_record_fails(tmp_path):
    write_resistor(tmp_path, "l2", 300.15)
    write_resistor(tmp_path, "l1", 300.15)
    (tmp_path / "noise_l1.raw").unlink()
    assert_fails(run_script("noise", tmp_path), "noise_l1.raw: file not found")


def test_device_record_without_gate_resistance_fails(tmp_path):
    write_resistor(tmp_path, "l2", 300.15)
    write_resistor(tmp_path, "l1", 300.15)
    frequency = CENTRES["l2"] + np.linspace(-30e6, 30e6, 41)
    write_raw(tmp_path / "noise_l2.raw", {"frequency": frequency, "onoise_n.xdut.x1.nsg13_lv_nmos_idid": np.full(41, 1e-9)})
    assert_fails(run_script("noise", tmp_path), "noise_l2.raw holds no gate-resistance noise")


def test_device_record_off_the_centre_fails(tmp_path):
    write_resistor(tmp_path, "l2", 300.15)
    write_resistor(tmp_path, "l1", 300.15, low=15e6)
    assert_fails(run_script("noise", tmp_path), "noise_l1")


@pytest.mark.parametrize("line, text, message", [
    (3, "Flags: complex", "flags 'complex'"),
    (4, "No. Variables: 9", "7 variables listed, 9 declared"),
    (9, "\t2\tonoise_n.xdut.xcore.x1.nsg13_lv_nmos_rgate", "out of order"),
    (16, "\tzz", "not numeric"),
    (16, "\tnan", "NaN"),
    (16, "\t1e-9 1e-9", "values, expected"),
])
def test_garbled_device_record_fails(tmp_path, line, text, message):
    write_resistor(tmp_path, "l2", 300.15)
    write_resistor(tmp_path, "l1", 300.15)
    replace_line(tmp_path / "noise_l2.raw", line, text)
    assert_fails(run_script("noise", tmp_path), message)
