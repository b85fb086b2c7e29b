from table import BANDS, Table, main, shunt

# L5 is printed beside the two signed-off bands, with no row yet.
PAD_BANDS = BANDS + (("l5", 1.17645e9),)


def measure(folder, band, centre):
    capacitance, quality = shunt(Table(folder / f"pad_{band}.dat", "frequency", ["y_re", "y_im"]), centre)
    return [(f"c_{band}_ff", 1e15 * capacitance), (f"q_{band}", quality)]


if __name__ == "__main__":
    main(measure, bands=PAD_BANDS)
