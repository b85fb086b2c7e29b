import sys
from pathlib import Path

import numpy as np

from table import MeasureError, Table, folder

END = 60e-6
AVERAGE = 1e-6
DRIFT_WINDOW = 10e-6
DRIFT_LIMIT = 0.01  # of the final current
DRIFT_FLOOR = 10e-9  # a reference resting at zero still reads as settled
SUPPLY_MIN = 1.08


def measure(path):
    table = Table(path / "reference.dat", "time", ["i_ref", "v_supply"])

    end = table.scale[-1]
    if abs(end - END) > 0.01 * END:
        table.fail(f"record ends at {end:.6g} s, expected {END:g} s")
    supply = table["v_supply"][-1]
    if supply < SUPPLY_MIN - 1e-3:
        table.fail(f"supply ends at {supply:.4g} V, below {SUPPLY_MIN:g} V")

    times, (current,) = table.span(end - AVERAGE, end, table["i_ref"])
    final = np.trapezoid(current, times) / (times[-1] - times[0])

    # A current still moving at the end is no operating point.
    earlier = table.at(end - DRIFT_WINDOW, table["i_ref"])
    if abs(final - earlier) > DRIFT_LIMIT * abs(final) + DRIFT_FLOOR:
        table.fail(f"IREF moves from {1e6 * earlier:.4g} uA to {1e6 * final:.4g} uA "
                   f"over the last {1e6 * DRIFT_WINDOW:g} us")

    return [("iref_ua", 1e6 * final)]


if __name__ == "__main__":
    try:
        figures = measure(folder())
    except MeasureError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
