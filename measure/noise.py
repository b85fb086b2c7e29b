import numpy as np

from raw import read_raw
from table import HALF_WIDTH, Table, main

BOLTZMANN = 1.380649e-23
SOURCE_NOISE = 4 * BOLTZMANN * 290 * 50  # V^2/Hz of the 50 ohm source EMF at 290 K
IP = ".xdut."  # the amplifier's devices, not the mixer load's
GATE = "_rgate"  # ending of each device's gate-resistance noise


def measure(folder, band, centre):
    table = Table(folder / f"noise_{band}.dat", "frequency", ["inoise", "onoise"])

    # Interpolate the noise power, which is the quantity that adds.
    _, (power,) = table.span(centre - HALF_WIDTH, centre + HALF_WIDTH, table["inoise"] ** 2)
    factor = 1 + power / SOURCE_NOISE

    # GATE-RESISTANCE SHARE
    # Device names differ between the schematic and the extraction, so every gate-resistance source of the
    # amplifier counts. Those of devices without the RF model are near zero.
    path = folder / f"noise_{band}.raw"
    parts = read_raw(path)
    frequency = next(iter(parts.values()))
    gates = [values for name, values in parts.items() if name.startswith("onoise_") and IP in name and name.endswith(GATE)]
    if not gates:
        table.fail(f"{path.name} holds no gate-resistance noise")
    if not frequency[0] <= centre <= frequency[-1] or np.any(np.diff(frequency) <= 0):
        table.fail(f"{path.name} runs from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, needs {centre:.6g} Hz")
    gate = np.interp(centre, frequency, np.sum(np.square(gates), axis=0))
    output = table.at(centre, table["onoise"] ** 2)
    if output <= 0 or gate > output:
        table.fail(f"gate noise {gate:.3g} and onoise {output:.3g} V^2/Hz do not make a share")

    return [(f"nf_{band}_db", 10 * np.log10(factor.max())), (f"rg_share_{band}_pct", 100 * gate / output)]


if __name__ == "__main__":
    main(measure)
