import numpy as np

from table import HALF_WIDTH, Table, main

BOLTZMANN = 1.380649e-23
SOURCE_NOISE = 4 * BOLTZMANN * 290 * 50  # V^2/Hz of the 50 ohm source EMF at 290 K


def measure(folder, band, centre):
    table = Table(folder / f"noise_{band}.dat", "frequency", ["inoise"])

    # Interpolate the noise power, which is the quantity that adds.
    _, (power,) = table.span(centre - HALF_WIDTH, centre + HALF_WIDTH, table["inoise"] ** 2)
    factor = 1 + power / SOURCE_NOISE

    return [(f"nf_{band}_db", 10 * np.log10(factor.max()))]


if __name__ == "__main__":
    main(measure)
