from table import Table, main

CURRENT_TOLERANCE = 0.01  # servo error allowed on the stage current
DESIGN = {"l2": 4.6e-3, "l1": 2.5e-3, "l5": 4.85e-3}


def measure(folder, band, centre):
    table = Table(folder / f"input_{band}.dat", "frequency", ["z_re", "z_im", "i_stage"])

    # A servo that lost its grip leaves the stage at another current, where the real part means nothing.
    current = table.at(centre, table["i_stage"])
    if abs(current / DESIGN[band] - 1) > CURRENT_TOLERANCE:
        table.fail(f"stage current {1e3 * current:.4g} mA, expected {1e3 * DESIGN[band]:g} mA")

    return [(f"rin_{band}_ohm", table.at(centre, table["z_re"])), (f"xin_{band}_ohm", table.at(centre, table["z_im"]))]


if __name__ == "__main__":
    main(measure)
