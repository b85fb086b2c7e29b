from pathlib import Path

import numpy as np
import skrf

from table import MeasureError, main

START, STOP = 0.1e9, 10e9
SLACK = 0.001  # relative, on both ends of the sweep
REFERENCE = 50.0


def check_lines(path):
    # skrf joins all numbers before reshaping, so a short line can shift the
    # rest of the file without an error. Every data line is checked here first.
    options = 0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("!")[0].split()
        if not fields:
            continue
        if fields[0] == "#":
            options += 1
            try:
                reference = float(fields[5]) if len(fields) == 6 else None
            except ValueError:
                reference = None
            if [field.upper() for field in fields[1:5]] != ["HZ", "S", "RI", "R"] or reference != REFERENCE:
                raise MeasureError(f"{path}: option line '{line.strip()}' is not '# Hz S RI R 50'")
            continue
        if len(fields) != 9:
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected 9")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
        if not np.isfinite(values).all():
            raise MeasureError(f"{path}: line {number} holds NaN or infinity")
    if options != 1:
        raise MeasureError(f"{path}: expected one option line, found {options}")


def load(path):
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    check_lines(path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: {error}") from None

    frequency = network.f
    if network.nports != 2 or len(frequency) < 2:
        raise MeasureError(f"{path}: need a two-port with at least two points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency is not increasing")
    if frequency[0] > START * (1 + SLACK) or frequency[-1] < STOP * (1 - SLACK):
        raise MeasureError(f"{path}: sweep runs from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
                           f"needs {START:g} to {STOP:g} Hz")
    return network


def measure(folder, band, centre):
    network = load(Path(folder) / f"sp_{band}.s2p")

    frequency = network.f
    inside = (frequency >= START * (1 - SLACK)) & (frequency <= STOP * (1 + SLACK))
    s = network.s[inside]
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]

    # STABILITY
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError(f"sp_{band}.s2p: S12*S21 is zero, K is not defined")
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * loop)
    b1 = 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2

    return [(f"kmin_{band}", k.min()), (f"b1min_{band}", b1.min())]


if __name__ == "__main__":
    main(measure)
