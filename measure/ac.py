import numpy as np

from table import HALF_WIDTH, Table, decibel, main


def measure(folder, band, centre):
    table = Table(folder / f"ac_{band}.dat", "frequency",
                  ["gain_re", "gain_im", "s11_re", "s11_im"])

    gain = abs(complex(table.at(centre, table["gain_re"]), table.at(centre, table["gain_im"])))

    _, (real, imaginary) = table.span(centre - HALF_WIDTH, centre + HALF_WIDTH,
                                      table["s11_re"], table["s11_im"])
    s11 = np.hypot(real, imaginary).max()

    return [(f"gain_{band}_db", decibel(gain)), (f"s11_{band}_db", decibel(s11))]


if __name__ == "__main__":
    main(measure)
