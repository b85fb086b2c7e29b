import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import model  # noqa: E402
from table import MeasureError  # noqa: E402

CENTRE = 1.2276e9
BOND_WIRE = (0.9e-9, 30.0)
TRUTH = {"rin": 36.0, "cin": 1.0e-12, "gm": 45e-3, "rout": 1250.0, "cout": 4.4e-12, "vn": 3.0e-10}
SATURATION = 0.12  # V
IDLE = 4.8e-3  # A


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_records(folder, truth, band="l2", transfer_scale=1.0):
    """The four small-signal records that the block runs write, made from a known series RC and tank."""
    frequencies = CENTRE + np.array([-1e6, 0.0, 1e6])
    inductance, quality = BOND_WIRE
    inputs, outputs, noises = [], [], []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        loss = 2 * math.pi * CENTRE * inductance / quality
        impedance = truth["rin"] + loss + 1j * omega * inductance + 1 / (1j * omega * truth["cin"])
        transfer = transfer_scale * truth["gm"] / (impedance * 1j * omega * truth["cin"])
        admittance = 1 / truth["rout"] + 1j * omega * truth["cout"]
        inputs.append([frequency, impedance.real, impedance.imag, transfer.real, transfer.imag])
        outputs.append([frequency, admittance.real, admittance.imag])
        noises.append([frequency, truth["vn"]])
    write(folder / f"input_{band}.dat", ["frequency", "zin_re", "zin_im", "gm_re", "gm_im"], inputs)
    write(folder / f"output_{band}.dat", ["frequency", "yout_re", "yout_im"], outputs)
    write(folder / f"noise_{band}.dat", ["frequency", "inoise"], noises)


def write_sweep(folder, band="l2", saturation=SATURATION, slope=40e-3):
    """A large-signal sweep about a bias of 0.6 V, with an even-order term that the odd part must drop."""
    sweep = 0.6 + np.linspace(-0.2, 0.2, 81)
    delta = sweep - 0.6
    current = 5e-3 + slope * saturation * np.tanh(delta / saturation) + 0.05 * delta ** 2
    write(folder / f"tanh_{band}.dat", ["v-sweep", "iout", "supply", "out"],
          [[v, i, IDLE, 1.2] for v, i in zip(sweep, current)])


def write_swing(folder, band="l2", knee=0.32, width=0.07, idle=4.6e-3):
    """Stage current against OUT's voltage with a tanh knee and a little output conductance above it."""
    out = np.linspace(0.0, 1.2, 121)
    current = idle * (1 + np.tanh((out - knee) / width)) / 2 * (1 + 0.01 * (out - 1.2))
    write(folder / f"swing_{band}.dat", ["v-sweep", "iout"], [[v, i] for v, i in zip(out, current)])


def recovered(fitted, truth, tolerance=0.01):
    return all(abs(fitted[name] / truth[name] - 1) <= tolerance for name in truth)


# KNOWN ANSWERS

def test_known_series_rc_tank_and_transconductance_are_recovered(tmp_path):
    write_records(tmp_path, TRUTH)
    fitted = model.fit_small_signal(tmp_path, "l2", CENTRE, BOND_WIRE)
    assert recovered(fitted, TRUTH)


@pytest.mark.parametrize("saturation", [0.12, 0.4])
def test_saturation_and_idle_current_are_recovered(tmp_path, saturation):
    write_sweep(tmp_path, saturation=saturation)
    params = dict(TRUTH)
    model.fit_large_signal(tmp_path, "l2", params)
    assert params["isat"] == pytest.approx(TRUTH["gm"] * saturation, rel=0.01)
    assert params["idd"] == pytest.approx(IDLE, rel=1e-6)


def test_expanding_stage_takes_the_tanh_of_the_same_third_order_term(tmp_path):
    sweep = 0.6 + np.linspace(-0.2, 0.2, 81)
    delta = sweep - 0.6
    current = 5e-3 + 40e-3 * (delta + delta ** 3 / (3 * 0.25 ** 2))
    write(tmp_path / "tanh_l2.dat", ["v-sweep", "iout", "supply"], [[v, i, IDLE] for v, i in zip(sweep, current)])
    params = dict(TRUTH)
    model.fit_large_signal(tmp_path, "l2", params)
    assert params["isat"] == pytest.approx(TRUTH["gm"] * 0.25, rel=1e-3)


def test_knee_and_stage_current_are_recovered(tmp_path):
    write_swing(tmp_path)
    params = {}
    model.fit_knee(tmp_path, "l2", params)
    assert params["idc"] == pytest.approx(4.6e-3, rel=1e-6)
    assert params["vknee"] == pytest.approx(0.32, abs=0.005)
    assert params["vwidth"] == pytest.approx(0.07, rel=0.05)


def test_knee_twice_as_wide_is_caught(tmp_path):
    write_swing(tmp_path, width=0.14)
    params = {}
    model.fit_knee(tmp_path, "l2", params)
    assert params["vwidth"] == pytest.approx(0.14, rel=0.05)


def test_stage_that_never_falls_is_refused(tmp_path):
    write_swing(tmp_path, knee=-1.0)
    with pytest.raises(MeasureError, match="never falls"):
        model.fit_knee(tmp_path, "l2", {})


def test_missing_swing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        model.fit_knee(tmp_path, "l2", {})


def test_a_factor_of_two_in_the_transconductance_is_caught(tmp_path):
    write_records(tmp_path, TRUTH, transfer_scale=2.0)
    fitted = model.fit_small_signal(tmp_path, "l2", CENTRE, BOND_WIRE)
    assert fitted["gm"] == pytest.approx(2 * TRUTH["gm"], rel=0.01)
    assert not recovered(fitted, TRUTH)


def test_a_factor_of_two_in_the_tank_is_caught(tmp_path):
    write_records(tmp_path, dict(TRUTH, cout=2 * TRUTH["cout"]))
    assert not recovered(model.fit_small_signal(tmp_path, "l2", CENTRE, BOND_WIRE), TRUTH)


def test_tank_load_is_rout_beside_the_inductor_loss():
    load = model.tank_load({"rout": 1000.0}, CENTRE, (4.6e-9, 8.0))
    parallel = 2 * math.pi * CENTRE * 4.6e-9 * 8.0
    assert load == pytest.approx(1000.0 * parallel / (1000.0 + parallel))


def test_nearly_linear_sweep_takes_the_largest_saturation(tmp_path):
    write_sweep(tmp_path, saturation=1e3)
    params = dict(TRUTH)
    model.fit_large_signal(tmp_path, "l2", params)
    assert params["isat"] == pytest.approx(TRUTH["gm"] * model.LINEAR)


def test_falling_sweep_is_refused(tmp_path):
    write_sweep(tmp_path, slope=-40e-3)
    with pytest.raises(MeasureError, match="not a transconductance"):
        model.fit_large_signal(tmp_path, "l2", dict(TRUTH))


# BROKEN RECORDS

@pytest.mark.parametrize("record", ["input", "output", "noise"])
def test_missing_block_record_fails(tmp_path, record):
    write_records(tmp_path, TRUTH)
    (tmp_path / f"{record}_l2.dat").unlink()
    with pytest.raises(MeasureError, match="not found"):
        model.fit_small_signal(tmp_path, "l2", CENTRE, BOND_WIRE)


def test_garbled_block_record_fails(tmp_path):
    write_records(tmp_path, TRUTH)
    path = tmp_path / "input_l2.dat"
    path.write_text(path.read_text().replace("e+01", "e+0x", 1))
    with pytest.raises(MeasureError, match="not numeric"):
        model.fit_small_signal(tmp_path, "l2", CENTRE, BOND_WIRE)


def test_record_beside_the_centre_fails(tmp_path):
    write_records(tmp_path, TRUTH)
    with pytest.raises(MeasureError, match="needs"):
        model.fit_small_signal(tmp_path, "l2", 1.3e9, BOND_WIRE)


def test_off_centre_sweep_fails(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / "tanh_l2.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="not centred"):
        model.fit_large_signal(tmp_path, "l2", dict(TRUTH))


def test_fit_file_holds_every_parameter_of_every_band(tmp_path):
    params = dict(TRUTH, isat=5e-3, idd=4e-3, idc=3.9e-3, vknee=0.3, vwidth=0.08)
    model.write_fit(tmp_path / "fit.spice", {"l2": params, "l1": params, "l5": params})
    line = (tmp_path / "fit.spice").read_text().splitlines()[-1]
    written = set(re.findall(r"(\w+)=", line))
    declared = set(re.findall(r"parameter real (\w+)_l[125] ", (ROOT / "model" / "klaro_lna.va").read_text()))
    assert written == {f"{name}_{band}" for name in declared for band in ("l2", "l1", "l5")}


# INCLUDE ORDER

def run_core(tmp_path, includes):
    (tmp_path / "schematic.spice").write_text(".subckt lna_core a b\nR1 a b 1k\n.ends lna_core\n")
    (tmp_path / "cells.spice").write_text(".subckt lna_core a b\nR1 a b 2k\n.ends lna_core\n")
    deck = tmp_path / "deck.sp"
    lines = ["* include order"] + [f".include {name}" for name in includes]
    deck.write_text("\n".join(lines + ["V1 a 0 1", "X1 a 0 lna_core", ".control", "op", ".endc", ".end"]) + "\n")
    model.simulate(deck, tmp_path)


def test_netlist_alone_runs(tmp_path):
    run_core(tmp_path, ["cells.spice"])


def test_planted_wrong_include_order_fails(tmp_path):
    with pytest.raises(MeasureError, match="redefinition of .subckt"):
        run_core(tmp_path, ["schematic.spice", "cells.spice"])


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* broken\nV1 a 0 1\nX1 a 0 missing_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        model.simulate(deck, tmp_path)


def test_model_decks_take_the_ip_from_the_netlist_alone():
    # The extracted netlist already holds klaro_lna, so a second definition from design/ would be a redefinition.
    for deck in sorted((ROOT / "benches" / "model").glob("*.sp")):
        includes = re.findall(r"(?im)^\.include\s+(\S+)", deck.read_text())
        assert "design/klaro_lna.spice" not in includes, deck.name
        if "model/klaro_lna.spice" not in includes and deck.name != "sweep.sp":
            assert "cells.spice" in includes, deck.name
    assert not re.search(r"(?im)^\.(include|lib)\b", (ROOT / "design" / "klaro_lna.spice").read_text())
