import numpy as np

from table import Table, main

STEP = 30e-9  # step time in the deck
EDGE = 1e-9
SAMPLE = 0.101e-9  # the deck's 0.1 ns step, with room for rounding in the record
BEFORE = 10e-9  # window before the step for the start value
SETTLED = 0.1  # last share of the record, which must be flat
FLAT = 0.02  # largest spread in that window, as a share of the change
LEAST = 1e-4  # least change of VG in volts that counts as a response


def measure(folder, band, centre):
    table = Table(folder / f"loop_{band}.dat", "time", ["v_vg"])
    vg = table["v_vg"]
    end = table.scale[-1]
    if end < 4 * STEP:
        table.fail(f"record ends at {end:.6g} s, needs {4 * STEP:.3g} s")
    table.check_step(STEP - BEFORE, end, SAMPLE)

    # START AND FINAL VALUES
    before = (table.scale >= STEP - BEFORE) & (table.scale < STEP)
    tail = table.scale >= end - SETTLED * (end - STEP)
    if before.sum() < 2 or tail.sum() < 2:
        table.fail("too few points before the step or at the end")
    start, final = vg[before].mean(), vg[-1]
    change = final - start
    if abs(change) < LEAST:
        table.fail(f"VG moved {1e3 * change:.3g} mV after the step, no response")
    if np.ptp(vg[tail]) > FLAT * abs(change):
        table.fail(f"VG is still moving at the end: {1e3 * np.ptp(vg[tail]):.3g} mV "
                   f"over the last {100 * SETTLED:g}% against a change of {1e3 * change:.3g} mV")

    # OVERSHOOT
    after = table.scale >= STEP + EDGE
    peak = np.max(np.sign(change) * (vg[after] - final))
    overshoot = 100 * max(peak, 0.0) / abs(change)
    return [(f"overshoot_{band}_pct", overshoot)]


if __name__ == "__main__":
    main(measure)
