from table import MeasureError, Table, main, shunt


def bank(folder, name, centre):
    return shunt(Table(folder / f"tank_{name}.dat", "frequency", ["y_re", "y_im"]), centre)


def trim(folder, centre, default):
    """Net step of each trim bit from the default code 100, and the steps of bits 1 and 2 over that of bit 0."""
    codes = {code: bank(folder, f"l2_{code}", centre)[0] for code in ("000", "101", "110")}
    steps = [codes["101"] - default, codes["110"] - default, default - codes["000"]]
    if not steps[0] > 0:
        raise MeasureError(f"trim bit 0 steps the bank by {1e12 * steps[0]:.3g} pF, not upward")
    figures = [(f"trim_step{bit}_pf", 1e12 * step) for bit, step in enumerate(steps)]
    return figures + [(f"trim_ratio_{bit}", steps[bit] / steps[0]) for bit in (1, 2)]


def measure(folder, band, centre):
    capacitance, quality = bank(folder, band, centre)
    figures = [(f"c_{band}_pf", 1e12 * capacitance), (f"q_{band}", quality)]
    if band == "l2":
        figures += trim(folder, centre, capacitance)
    return figures


if __name__ == "__main__":
    main(measure)
