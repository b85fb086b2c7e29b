import numpy as np

from table import Table, main

END = 60e-6
PROBE = 30e-6
POWER_WINDOW = 2e-6
STARTED = (0.4, 2.5)  # final stage current over design current


def measure(folder, band, centre):
    table = Table(folder / f"startup_{band}.dat", "time",
                  ["i_stage", "i_supply", "v_supply", "i_design"])

    end = table.scale[-1]
    if abs(end - END) > 0.01 * END:
        table.fail(f"record ends at {end:.6g} s, expected {END:g} s")

    design = table["i_design"][-1]
    if not design > 0 or np.ptp(table["i_design"]) > 1e-6 * design:
        table.fail("i_design must be a positive constant")

    # A reference that never started has a flat stage current too, so a
    # final current outside the expected range reads as not settled.
    final = table["i_stage"][-1]
    if STARTED[0] * design <= final <= STARTED[1] * design:
        settle = 100 * abs(table.at(PROBE, table["i_stage"]) - final) / abs(final)
    else:
        settle = 100.0

    times, (current, voltage) = table.span(end - POWER_WINDOW, end,
                                           table["i_supply"], table["v_supply"])
    power = np.trapezoid(voltage * current, times) / (times[-1] - times[0])
    if not power > 0:
        table.fail(f"supply power {power:.3g} W is not positive, check the sign of i_supply")

    return [(f"settle_{band}_pct", settle), (f"power_{band}_mw", 1e3 * power)]


if __name__ == "__main__":
    main(measure)
