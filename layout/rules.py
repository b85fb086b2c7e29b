import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

# RULES
TIE_DISTANCE = 20.0  # LU.b
WIDE_SPACING = [  # layer, width above, run above, least space, all in um
    ("Metal1", 0.3, 1.0, 0.22),
    *[(f"Metal{n}", width, run, space) for n in range(2, 6) for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))],
    ("TopMetal2", 5.0, 50.0, 5.0),
]
WINDOW = 1.0  # spaces up to this far past the rule are measured for the margin
CIRCLE = 256  # points of the circle that grows each tie; it falls short of the radius by 0.008%


class RuleError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def grown(ties, steps):
    return ties.minkowski_sum(db.Polygon.ellipse(db.Box(-steps, -steps, steps, steps), CIRCLE))


def farthest_nplus(layout, top):
    """The farthest point of N+ active outside a well from a contacted substrate tie, in um, or None without N+."""
    dbu = layout.dbu
    activ, psd, wells = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - wells
    if nplus.is_empty():
        return None
    ties = (activ & psd - wells).interacting(region(layout, top, CONT))
    if ties.is_empty():
        return math.inf
    # The least growth, in database units, that covers every N+ point.
    low, high = 0, (nplus + ties).bbox().perimeter() // 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def least_spaces(layout, top):
    """For each rule, the least space beside a wide line (None where no such pair lies within the window)."""
    dbu = layout.dbu
    found = []
    for name, width, run, space in WIDE_SPACING:
        metal = region(layout, top, METAL[name])
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round((space + WINDOW) / dbu), False, db.Metrics.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        distances = [pair.distance() * dbu for pair in pairs.each()]
        found.append((name, width, run, space, min(distances) if distances else None))
    return found


def check(path):
    """Print the figures of one GDS and return its violations."""
    layout, top = read(path)
    cell, violations = top.name, []

    distance = farthest_nplus(layout, top)
    if distance is None:
        print(f"{cell}: LU.b no N+ area outside a well")
    elif math.isinf(distance):
        print(f"{cell}: LU.b N+ area with no substrate tie")
        violations.append(f"{cell}: LU.b N+ area outside a well with no substrate tie")
    else:
        print(f"{cell}: LU.b farthest N+ {distance:.3f} um from a substrate tie (at most {TIE_DISTANCE:g})")
        if distance > TIE_DISTANCE:
            violations.append(f"{cell}: LU.b N+ area {distance:.3f} um from a substrate tie")

    margins = {}
    for name, width, run, space, least in least_spaces(layout, top):
        if least is None:
            continue
        margin = least - space
        if name not in margins or margin < margins[name][0]:
            margins[name] = (margin, least, width, run, space)
        if least < space - 1e-6:
            violations.append(f"{cell}: {name} {least:.3f} um beside a line wider than {width:g} um "
                              f"over a run above {run:g} um, needs {space:g} um")
    for name in METAL:
        if name in margins:
            margin, least, width, run, space = margins[name]
            print(f"{cell}: {name} least margin {margin:+.3f} um ({least:.3f} um beside a line wider than "
                  f"{width:g} um, needs {space:g} um)")
        else:
            print(f"{cell}: {name} no wide line within {WINDOW:g} um of its rule")
    return violations


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    violations = []
    try:
        for path in paths:
            violations += check(path)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    for line in violations:
        print(f"violation: {line}")
    print(f"rules: {len(paths)} layouts, {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
