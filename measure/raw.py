from pathlib import Path

import numpy as np

from table import MeasureError


def read_raw(path):
    """Vectors of a real ASCII rawfile from ngspice's write: {name: array}, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    text = path.read_text()
    head, found, values = text.partition("\nValues:\n")
    if not found:
        raise MeasureError(f"{path}: no Values section")

    # HEADER
    fields = {}
    lines = head.split("\n")
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if key == "Variables":
            variables = lines[number + 1:]
            break
        if colon:
            fields[key] = value.strip()
    else:
        raise MeasureError(f"{path}: no Variables section")
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags '{fields.get('Flags')}', expected real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    names = []
    for index, line in enumerate(variables):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise MeasureError(f"{path}: variable line '{line.strip()}' is out of order")
        names.append(words[1])
    if len(names) != count or count < 2 or points < 2:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")

    # VALUES
    words = values.split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} values, expected {points * (count + 1)}")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(point) for point in range(points)]:
        raise MeasureError(f"{path}: point numbers are out of order")
    try:
        data = table[:, 1:].astype(float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not numeric") from None
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: a value is NaN or infinite")

    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, data[:, index])
    return vectors
