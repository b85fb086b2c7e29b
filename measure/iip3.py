import numpy as np

from table import HALF_WIDTH, Table, decibel, main

SPACING = HALF_WIDTH  # the tones sit on the band edges
SAMPLES = 8  # points per period of the highest product, at least
SETTLE = 25e-9  # the schematic's IIP3 moves 0.03 dB between windows that start 25 ns and 102 ns in
SOURCE = 50


def dbm(amplitude):
    return decibel(amplitude) - 10 * np.log10(8 * SOURCE * 1e-3)


def measure(folder, band, centre):
    table = Table(folder / f"iip3_{band}.dat", "time", ["v_out", "v_emf"])

    # WINDOW
    # The last whole period of the tone spacing, once the input match and the tank have settled.
    harmonic = round(centre / SPACING)
    if abs(centre - harmonic * SPACING) > 1e-6 * centre:
        table.fail(f"centre {centre:g} Hz is not a multiple of {SPACING:g} Hz")
    period = 1 / SPACING
    stop = table.scale[-1]
    start = stop - period
    if start < table.scale[0] + SETTLE:
        table.fail(f"record is shorter than {SETTLE * 1e9:g} ns of settling and one period of {SPACING:g} Hz")
    table.check_step(start, stop, 1 / ((harmonic + 3) * SPACING * SAMPLES))

    # Eight points per carrier period resolve the second harmonic and keep
    # the third from folding onto the band.
    count = table.grid(start, stop, 1, SAMPLES * harmonic)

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
