import os
import sys
from pathlib import Path

import numpy as np

BANDS = (("l2", 1.2276e9), ("l1", 1.57542e9), ("l5", 1.17645e9))
HALF_WIDTH = 10.23e6

# Numbers written by wrdata carry nine significant digits, so a sweep that
# starts exactly on a band edge can read back a few hertz inside it.
EDGE_TOLERANCE = 1e-7


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, scale, names):
        self.path = Path(path)
        if not self.path.is_file():
            raise MeasureError(f"{self.path}: file not found")

        rows = [(number, line.split())
                for number, line in enumerate(self.path.read_text().splitlines(), start=1)
                if line.strip()]
        if not rows:
            self.fail("file is empty")

        # HEADER
        header = rows[0][1]
        if header[0] != scale:
            self.fail(f"first column is '{header[0]}', expected '{scale}'")
        if len(set(header)) != len(header):
            self.fail("repeated column name in header")
        missing = [name for name in names if name not in header]
        if missing:
            self.fail(f"missing column {', '.join(missing)}")

        # DATA
        values = []
        for number, fields in rows[1:]:
            if len(fields) != len(header):
                self.fail(f"line {number} has {len(fields)} fields, header has {len(header)}")
            try:
                values.append([float(field) for field in fields])
            except ValueError:
                self.fail(f"line {number} is not numeric")
        data = np.array(values).reshape(-1, len(header))
        if len(data) < 2:
            self.fail(f"{len(data)} data rows, need at least 2")
        bad = ~np.isfinite(data).all(axis=1)
        if bad.any():
            self.fail(f"line {rows[1 + np.argmax(bad)][0]} holds NaN or infinity")

        self.scale = data[:, 0]
        if np.any(np.diff(self.scale) < 0) or self.scale[-1] <= self.scale[0]:
            self.fail(f"{scale} is not increasing")
        self.columns = {name: data[:, header.index(name)] for name in names}

    def __getitem__(self, name):
        return self.columns[name]

    def fail(self, message):
        raise MeasureError(f"{self.path}: {message}")

    def cover(self, start, stop):
        slack = EDGE_TOLERANCE * max(abs(start), abs(stop))
        if self.scale[0] > start + slack or self.scale[-1] < stop - slack:
            self.fail(f"record runs from {self.scale[0]:.6g} to {self.scale[-1]:.6g}, "
                      f"needs {start:.6g} to {stop:.6g}")
        return max(start, self.scale[0]), min(stop, self.scale[-1])

    def at(self, point, column):
        point, _ = self.cover(point, point)
        return float(np.interp(point, self.scale, column))

    def span(self, start, stop, *columns):
        """Record points strictly inside, plus interpolated values at both ends."""
        start, stop = self.cover(start, stop)
        inside = (self.scale > start) & (self.scale < stop)
        points = np.concatenate(([start], self.scale[inside], [stop]))
        return points, [np.interp(points, self.scale, column) for column in columns]

    def check_step(self, start, stop, limit):
        first = max(np.searchsorted(self.scale, start, side="right") - 1, 0)
        last = min(np.searchsorted(self.scale, stop, side="left"), len(self.scale) - 1)
        step = np.diff(self.scale[first:last + 1]).max()
        if step > limit:
            self.fail(f"time step {step:.3g} s after {start:.6g} s is too coarse, "
                      f"must be at most {limit:.3g} s")

    def grid(self, start, stop, periods, minimum):
        """Resampled points for a window of whole periods."""
        # Resample at least four times as densely as the record. A sparser grid
        # folds the kinks of the linear interpolation back onto weak tones and
        # shifts them by tenths of a dB.
        points = np.count_nonzero((self.scale >= start) & (self.scale <= stop))
        return periods * max(minimum, -(-4 * points // periods))

    def amplitude(self, column, frequency, start, stop, count):
        """Complex amplitude of one frequency over [start, stop), resampled on count points."""
        times = start + (stop - start) * np.arange(count) / count
        values = np.interp(times, self.scale, column)
        return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * times))


def decibel(magnitude):
    if not magnitude > 0:
        raise MeasureError(f"magnitude {magnitude:.3g} has no value in dB")
    return 20 * np.log10(magnitude)


def folder():
    if len(sys.argv) > 2:
        raise MeasureError(f"usage: {Path(sys.argv[0]).name} [FOLDER]")
    name = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR") or "."
    path = Path(name)
    if not path.is_dir():
        raise MeasureError(f"{path}: folder not found")
    return path


def shunt(table, centre):
    """Capacitance and Q of a shunt admittance read at the centre from columns y_re and y_im."""
    conductance, susceptance = (table.at(centre, table[name]) for name in ("y_re", "y_im"))
    if not susceptance > 0:
        table.fail(f"susceptance {susceptance:.3g} S at the centre is not capacitive")
    if not conductance > 0:
        table.fail(f"conductance {conductance:.3g} S at the centre is not a loss")
    return susceptance / (2 * np.pi * centre), susceptance / conductance


def main(measure, combine=None, bands=BANDS):
    """Print the figures of each band, and those that combine() takes from all of them."""
    script = Path(sys.argv[0]).name
    try:
        path = folder()
        figures = []
        for band, centre in bands:
            figures += measure(path, band, centre)
        if combine:
            figures += combine(dict(figures))
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures:
        print(f"{name} = {value:.6g}")
