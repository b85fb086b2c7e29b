import numpy as np

from table import HALF_WIDTH, Table, decibel, main

SPACING = HALF_WIDTH  # the tones sit on the band edges
SAMPLES = 8  # points per period of the highest product, at least
SOURCE = 50


def dbm(amplitude):
    return decibel(amplitude) - 10 * np.log10(8 * SOURCE * 1e-3)


def measure(folder, band, centre):
    table = Table(folder / f"iip3_{band}.dat", "time", ["v_out", "v_emf"])

    # WINDOW
    harmonic = round(centre / SPACING)
    if abs(centre - harmonic * SPACING) > 1e-6 * centre:
        table.fail(f"centre {centre:g} Hz is not a multiple of {SPACING:g} Hz")
    period = 1 / SPACING
    stop = table.scale[-1]
    periods = int((stop - table.scale[0]) / 2 / period + 1e-6)
    if periods < 1:
        table.fail(f"record is shorter than two periods of {SPACING:g} Hz")
    start = stop - periods * period
    table.check_step(start, stop, 1 / ((harmonic + 3) * SPACING * SAMPLES))

    # Eight points per carrier period resolve the second harmonic and keep
    # the third from folding onto the band.
    count = table.grid(start, stop, periods, SAMPLES * harmonic)

    def level(name, frequency):
        return abs(table.amplitude(table[name], frequency, start, stop, count))

    # TONES AND PRODUCTS
    lower, upper = centre - SPACING, centre + SPACING
    figures = []
    for tone, product in ((lower, 2 * lower - upper), (upper, 2 * upper - lower)):
        gap = decibel(level("v_out", tone)) - decibel(level("v_out", product))
        figures.append(dbm(level("v_emf", tone)) + gap / 2)

    return [(f"iip3_{band}_dbm", min(figures))]


if __name__ == "__main__":
    main(measure)
