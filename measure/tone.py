from table import Table, decibel, main

MIN_PERIODS = 5
POINTS = 64  # resampled points per period
SAMPLES = 8  # record points per period, at least


def measure(folder, band, centre):
    table = Table(folder / f"function_{band}.dat", "time", ["v_out", "v_emf"])

    # WINDOW
    period = 1 / centre
    stop = table.scale[-1]
    periods = int((stop - table.scale[0]) / 2 / period + 1e-6)
    if periods < MIN_PERIODS:
        table.fail(f"{periods} whole periods in the second half, need {MIN_PERIODS}")
    start = stop - periods * period
    table.check_step(start, stop, period / SAMPLES)

    count = table.grid(start, stop, periods, POINTS)
    out, emf = (abs(table.amplitude(table[name], centre, start, stop, count))
                for name in ("v_out", "v_emf"))

    return [(f"gain_{band}_db", decibel(out) - decibel(emf))]


if __name__ == "__main__":
    main(measure)
