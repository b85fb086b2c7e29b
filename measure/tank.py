import math

from table import Table, main


def measure(folder, band, centre):
    table = Table(folder / f"tank_{band}.dat", "frequency", ["y_re", "y_im"])
    conductance, susceptance = (table.at(centre, table[name]) for name in ("y_re", "y_im"))
    if not susceptance > 0:
        table.fail(f"susceptance {susceptance:.3g} S at the centre is not capacitive")
    if not conductance > 0:
        table.fail(f"conductance {conductance:.3g} S at the centre is not a loss")
    return [(f"c_{band}_pf", 1e12 * susceptance / (2 * math.pi * centre)), (f"q_{band}", susceptance / conductance)]


if __name__ == "__main__":
    main(measure)
