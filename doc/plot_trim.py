"""The datasheet's trim curve: gain against frequency at one corner, at the default code 100 and at the best code.

Reads the trim search's sweeps from a run folder of the trim bench (the folder that holds trim_BAND_CODE.dat) and
writes doc/plot_trim.png. Usage: plot_trim.py FOLDER RUN_NAME
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "measure"))
from table import BANDS, Table  # noqa: E402
from trim import CODES, DEFAULT, centre_gain  # noqa: E402

COLOURS = {"l2": "tab:blue", "l1": "tab:red", "l5": "tab:green"}


def sweep(path):
    table = Table(path, "frequency", ["gain_re", "gain_im"])
    return table.scale, 20 * np.log10(np.hypot(table["gain_re"], table["gain_im"]))


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_trim.py FOLDER RUN_NAME")
    folder, run = Path(sys.argv[1]), sys.argv[2]
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for band, centre in BANDS:
        gains = [centre_gain(folder / f"trim_{band}_{code:03b}.dat", centre) for code in CODES]
        best = int(np.argmax(gains))
        for code, style in ((DEFAULT, "--"), (best, "-")):
            frequency, gain = sweep(folder / f"trim_{band}_{code:03b}.dat")
            axis.plot(frequency / 1e9, gain, style, color=COLOURS[band], linewidth=1,
                      label=f"{band.upper()} code {code:03b}" + (" (default)" if code == DEFAULT else " (best)"))
        axis.axvline(centre / 1e9, color=COLOURS[band], linewidth=0.4)
    axis.set(xlabel="frequency (GHz)", ylabel="gain from EMF (dB)", title=f"trim search at {folder.name}")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, loc="lower center", ncol=3)
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(HERE / "plot_trim.png", dpi=100)


if __name__ == "__main__":
    main()
