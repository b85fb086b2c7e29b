import sys
from pathlib import Path

import numpy as np

from model import peak, run_folder, simulate
from table import BANDS, MeasureError, Table, decibel

DECK = Path(__file__).resolve().parents[1] / "benches" / "trim" / "search.sp"
CODES = range(8)
DEFAULT = 0b100


def centre_gain(path, centre):
    table = Table(path, "frequency", ["gain_re", "gain_im"])
    return decibel(abs(complex(table.at(centre, table["gain_re"]), table.at(centre, table["gain_im"]))))


def search(folder, band, centre):
    """The code with the highest centre gain, and how far that gain lies under the peak of its own sweep."""
    gains = [centre_gain(folder / f"trim_{band}_{code:03b}.dat", centre) for code in CODES]
    best = int(np.argmax(gains))
    top, frequency = peak(folder / f"trim_{band}_{best:03b}.dat")
    return [(f"trim_code_{band}", best), (f"trim_gain_{band}_db", gains[best]),
            (f"untrimmed_gain_{band}_db", gains[DEFAULT]), (f"trim_distance_{band}_db", top - gains[best]),
            (f"trim_fpeak_{band}_mhz", frequency / 1e6)]


def main():
    folder = run_folder()
    simulate(DECK, folder)
    for band, centre in BANDS:
        for name, value in search(folder, band, centre):
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
