import numpy as np

from table import Table, main

RISE = 10e-6            # EN steps high here
END = 40e-6
OFF_WINDOW = (9e-6, 9.9e-6)  # clear of the EN edge
PROBE = RISE + 10e-6
BAND_PCT = 2.0          # the wake-up window about the final stage current
STARTED = (0.4, 2.5)    # final stage current over design current
LEAKAGE_FLOOR = -1e-8   # A; a supply current below this means a sign or solver fault, not leakage


def measure(folder, band, centre):
    table = Table(folder / f"enable_{band}.dat", "time", ["i_stage", "i_supply", "v_enable", "i_design"])

    end = table.scale[-1]
    if abs(end - END) > 0.01 * END:
        table.fail(f"record ends at {end:.6g} s, expected {END:g} s")
    table.check_step(0.0, END, 20.5e-9)

    # EN must sit low through the shutdown window and high at the probe.
    supply = max(abs(table["v_enable"]).max(), 1e-3)
    _, (enable,) = table.span(*OFF_WINDOW, table["v_enable"])
    if enable.max() > 0.05 * supply or table.at(PROBE, table["v_enable"]) < 0.9 * supply:
        table.fail("EN is not low before the step and high after it")

    times, (current,) = table.span(*OFF_WINDOW, table["i_supply"])
    shutdown = np.trapezoid(current, times) / (times[-1] - times[0])
    if shutdown < LEAKAGE_FLOOR:
        table.fail(f"shutdown supply current {shutdown:.3g} A is negative")

    # A stage that never started is flat too, so it reads as not settled.
    design, final = table["i_design"][-1], table["i_stage"][-1]
    if STARTED[0] * design <= final <= STARTED[1] * design:
        error = 100 * abs(table.at(PROBE, table["i_stage"]) - final) / final
        outside = np.flatnonzero(np.abs(table["i_stage"] - final) > BAND_PCT / 100 * final)
        wake = table.scale[outside[-1] + 1] - RISE if outside.size else 0.0
    else:
        error, wake = 100.0, END - RISE

    return [(f"shutdown_{band}_ua", 1e6 * shutdown), (f"wake_{band}_pct", error), (f"wake_{band}_us", 1e6 * wake)]


if __name__ == "__main__":
    main(measure)
