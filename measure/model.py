import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from table import BANDS, MeasureError, Table

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"

# Any of these in an ngspice log voids the run. ngspice keeps the first definition of a subcircuit and
# only warns, so a second one would let a schematic stand in for the extraction.
LOG_ERRORS = re.compile(
    r"(?im)^\s*(error|fatal)\b|\berror:|redefinition of \.subckt|timestep too small|simulation\(s\) aborted|"
    r"undefined parameter|unable to open|could not find|is not a valid .* line|too (few|many) parameters for subcircuit|"
    r"no such (vector|command)")

# LARGE-SIGNAL FITS
CUBIC_SPAN = 0.05  # V either side of the bias over which the transconductor's odd part is fitted
KNEE = (0.5, 0.9)  # shares of the idle stage current that place the output's knee
LINEAR = 2.0  # V, the largest saturation voltage, taken where the sweep bends less than that


def simulate(deck, folder):
    """Run one deck in the run folder, where it finds header.spice, cells.spice and fit.spice."""
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = sorted({match.group(0).strip() for match in LOG_ERRORS.finditer(text)})
    if done.returncode != 0 or found:
        raise MeasureError(f"{log.name}: ngspice exit {done.returncode}" + (f", {'; '.join(found)}" if found else ""))


def board_values(subcircuit, inductor):
    """An inductor and its Q as a subcircuit of the bench's board file has them."""
    text = (ROOT / "benches" / "board.spice").read_text()
    line = re.search(rf"(?im)^\.subckt\s+{subcircuit}\s+(.*)$", text)
    values = dict(re.findall(r"(\w+)=(\S+)", line[1])) if line else {}
    try:
        return spice_number(values[inductor]), spice_number(values["q"])
    except (KeyError, ValueError):
        raise MeasureError(f"benches/board.spice: no {subcircuit} line with {inductor} and q") from None


def spice_number(word):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise ValueError(word)
    return float(match[1]) * scales.get(match[2], 1.0)


def complex_at(table, centre, real, imag):
    return complex(table.at(centre, table[real]), table.at(centre, table[imag]))


def fit_small_signal(folder, band, centre, bond_wire):
    inductance, quality = bond_wire
    omega = 2 * math.pi * centre
    params = {}

    # INPUT
    table = Table(folder / f"input_{band}.dat", "frequency", ["zin_re", "zin_im", "gm_re", "gm_im"])
    impedance = complex_at(table, centre, "zin_re", "zin_im")
    transfer = complex_at(table, centre, "gm_re", "gm_im")
    reactance = impedance.imag - omega * inductance
    params["rin"] = impedance.real - omega * inductance / quality
    if params["rin"] <= 0 or reactance >= 0:
        table.fail(f"input impedance {impedance:.4g} ohm leaves no series R and C beside the bond wire")
    params["cin"] = -1 / (omega * reactance)

    # TRANSCONDUCTANCE
    # The model's current is gm times the voltage on cin, which is the drive over the series input.
    params["gm"] = abs(transfer * impedance * 1j * omega * params["cin"])

    # OUTPUT
    table = Table(folder / f"output_{band}.dat", "frequency", ["yout_re", "yout_im"])
    admittance = complex_at(table, centre, "yout_re", "yout_im")
    if admittance.real <= 0 or admittance.imag <= 0:
        table.fail(f"output admittance {admittance:.4g} S is not a lossy capacitance")
    params["rout"] = 1 / admittance.real
    params["cout"] = admittance.imag / omega

    # NOISE
    table = Table(folder / f"noise_{band}.dat", "frequency", ["inoise"])
    params["vn"] = table.at(centre, table["inoise"])
    return params


def saturation_voltage(delta, current):
    """The tanh's saturation voltage with the same third-order term as the odd part of the sweep at small drive, and
    so the same IM3. A stage that expands (a positive cubic term) takes the tanh of the same size of term, and one
    that bends less than a tanh of LINEAR takes LINEAR."""
    inside = np.abs(delta) <= CUBIC_SPAN + 1e-9
    odd = (current[inside] - current[inside][::-1]) / 2
    basis = np.stack([delta[inside] ** power for power in (1, 3, 5, 7)], axis=1)
    (linear, cubic, *_), *_ = np.linalg.lstsq(basis, odd, rcond=None)
    if not linear > 0:
        raise MeasureError(f"the sweep's slope {linear:.3g} S is not a transconductance")
    if 3 * abs(cubic) * LINEAR ** 2 < linear:
        return LINEAR
    return math.sqrt(linear / (3 * abs(cubic)))


def tank_load(params, centre, tank_inductor):
    """The tank's resistance at resonance: rout beside the parallel loss of the bench's tank inductor."""
    inductance, quality = tank_inductor
    return 1 / (1 / params["rout"] + 1 / (2 * math.pi * centre * inductance * quality))


def fit_large_signal(folder, band, params):
    table = Table(folder / f"tanh_{band}.dat", "v-sweep", ["iout", "supply"])
    middle = len(table.scale) // 2
    delta = table.scale - table.scale[middle]
    if len(table.scale) % 2 != 1 or not np.allclose(delta, -delta[::-1], atol=1e-6):
        table.fail("the sweep is not centred on the bias")
    if delta[-1] < CUBIC_SPAN - 1e-9:
        table.fail(f"the sweep reaches {delta[-1]:.3g} V either side of the bias, the fit needs {CUBIC_SPAN:g} V")
    saturation = saturation_voltage(delta, table["iout"] - table["iout"][middle])

    # The sweep sets the saturation voltage. The current scale follows the small-signal gm, so that the
    # model's gain is the one fitted at RF.
    params["isat"] = params["gm"] * saturation
    params["idd"] = table["supply"][middle]


def fit_knee(folder, band, params):
    """The stage's idle current and the tanh knee that its current follows as OUT falls, from the swing sweep."""
    table = Table(folder / f"swing_{band}.dat", "v-sweep", ["iout"])
    current = table["iout"]
    idle = current[-1]
    if not idle > 0:
        table.fail(f"stage current {idle:.3g} A at the top of the sweep does not flow into OUT")
    share = current / idle
    crossings = []
    for level in KNEE:
        below = np.nonzero(share < level)[0]
        if not len(below) or below[-1] == len(share) - 1:
            table.fail(f"the stage current never falls to {level:g} of its idle value")
        index = below[-1]
        crossings.append(float(np.interp(level, share[[index, index + 1]], table.scale[[index, index + 1]])))
    half, high = crossings
    if not high > half:
        table.fail(f"the stage current reaches {KNEE[1]:g} of its idle value at {high:.3g} V, below its half at {half:.3g} V")
    params["idc"] = idle
    params["vknee"] = half
    params["vwidth"] = (high - half) / math.atanh(2 * KNEE[1] - 1)


def write_fit(path, fitted):
    words = " ".join(f"{name}_{band}={value:.6g}" for band, params in fitted.items() for name, value in params.items())
    path.write_text(f"* Written by measure/model.py from the block runs of this corner\n.model klaro_lna_fit klaro_lna_va {words}\n")


def peak(path):
    """Peak gain in dB and its frequency, from a parabola through the highest point and its neighbours."""
    table = Table(path, "frequency", ["gain_re", "gain_im"])
    gain = 20 * np.log10(np.hypot(table["gain_re"], table["gain_im"]))
    top = int(np.argmax(gain))
    if top in (0, len(gain) - 1):
        table.fail(f"the gain peaks at the sweep's edge, {table.scale[top]:.6g} Hz")
    left, middle, right = gain[top - 1:top + 2]
    step = table.scale[top + 1] - table.scale[top]
    offset = 0.5 * (left - right) / (left - 2 * middle + right)
    return middle - 0.25 * (left - right) * offset, table.scale[top] + offset * step


def run_folder():
    """signoff's run folder, where the decks find header.spice and cells.spice."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        given = Path(os.environ[variable])
        if given.resolve() != (folder / name).resolve() or not given.is_file():
            raise MeasureError(f"{variable} is {given}, the decks read {folder / name}")
    return folder


def main():
    folder = run_folder()
    bond_wire, tank_inductor = board_values("bond_wire", "ls"), board_values("tank_inductor", "lt")

    # BLOCK RUNS
    for fixture in ("input", "output", "noise"):
        simulate(DECKS / f"{fixture}.sp", folder)
    fitted = {band: fit_small_signal(folder, band, centre, bond_wire) for band, centre in BANDS}
    loads = " ".join(f"rload_{band}={tank_load(fitted[band], centre, tank_inductor):.6g}" for band, centre in BANDS)
    (folder / "load.spice").write_text(f"* Written by measure/model.py: the tank's resistance at resonance\n.param {loads}\n")
    for fixture in ("tanh", "swing"):
        simulate(DECKS / f"{fixture}.sp", folder)
    for band, _ in BANDS:
        fit_large_signal(folder, band, fitted[band])
        fit_knee(folder, band, fitted[band])
    for band, params in fitted.items():
        print(f"fit {band}: " + ", ".join(f"{name} {value:.4g}" for name, value in params.items()))
    write_fit(folder / "fit.spice", fitted)

    # MODEL AND TRANSISTORS
    # Both decks write gain_BAND.dat, so the model's records are renamed before the transistors run.
    simulate(DECKS / "gain_model.sp", folder)
    for band, _ in BANDS:
        (folder / f"gain_{band}.dat").replace(folder / f"model_gain_{band}.dat")
    simulate(DECKS / "gain.sp", folder)
    model = {band: peak(folder / f"model_gain_{band}.dat") for band, _ in BANDS}
    transistors = {band: peak(folder / f"gain_{band}.dat") for band, _ in BANDS}

    for band, _ in BANDS:
        (model_gain, model_frequency), (gain, frequency) = model[band], transistors[band]
        print(f"gain_err_{band}_db = {abs(model_gain - gain):.4f}")
        print(f"model_peak_{band}_db = {model_gain:.4f}")
        print(f"model_fpeak_{band}_mhz = {model_frequency / 1e6:.3f}")
        print(f"peak_{band}_db = {gain:.4f}")
        print(f"fpeak_{band}_mhz = {frequency / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
