import numpy as np

from table import HALF_WIDTH, Table, decibel, main


def measure(folder, band, centre):
    table = Table(folder / f"isolation_{band}.dat", "frequency", ["s12_re", "s12_im"])
    _, (real, imaginary) = table.span(centre - HALF_WIDTH, centre + HALF_WIDTH, table["s12_re"], table["s12_im"])
    return [(f"s12_{band}_db", decibel(np.hypot(real, imaginary).max()))]


if __name__ == "__main__":
    main(measure)
