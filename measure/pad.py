from table import Table, main, shunt


def measure(folder, band, centre):
    capacitance, quality = shunt(Table(folder / f"pad_{band}.dat", "frequency", ["y_re", "y_im"]), centre)
    return [(f"c_{band}_ff", 1e15 * capacitance), (f"q_{band}", quality)]


if __name__ == "__main__":
    main(measure)
