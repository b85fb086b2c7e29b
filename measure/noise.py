import numpy as np

from table import HALF_WIDTH, Table, main

BOLTZMANN = 1.380649e-23
SOURCE_NOISE = 4 * BOLTZMANN * 290 * 50  # V^2/Hz of the 50 ohm source EMF at 290 K


def measure(folder, band, centre):
    table = Table(folder / f"noise_{band}.dat", "frequency", ["inoise", "onoise", "rg_noise"])

    # Interpolate the noise power, which is the quantity that adds.
    _, (power,) = table.span(centre - HALF_WIDTH, centre + HALF_WIDTH, table["inoise"] ** 2)
    factor = 1 + power / SOURCE_NOISE

    # M1's gate resistance as a share of all the output noise, at the centre
    gate, output = (table.at(centre, table[name] ** 2) for name in ("rg_noise", "onoise"))
    if output <= 0 or gate > output:
        table.fail(f"rg_noise {gate:.3g} and onoise {output:.3g} V^2/Hz do not make a share")

    return [(f"nf_{band}_db", 10 * np.log10(factor.max())), (f"rg_share_{band}_pct", 100 * gate / output)]


if __name__ == "__main__":
    main(measure)
