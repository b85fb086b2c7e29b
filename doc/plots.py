import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SUMMARY = ROOT / "build" / "records" / "summary.json"
HERE = Path(__file__).resolve().parent
COLOURS = {"l2": "tab:blue", "l1": "tab:red", "l5": "tab:green"}
STYLES = {"tt": "-", "ss_hot": "--"}
SIZE = (6.4, 3.6)


def save(figure, name, started):
    figure.text(0.99, 0.01, f"records run of {started}", ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(HERE / name, dpi=100)
    plt.close(figure)


def frequency_plots(summary):
    started = summary["started"]
    corners = summary["corners"]

    # GAIN
    figure, (wide, close) = plt.subplots(1, 2, figsize=SIZE)
    for corner, record in corners.items():
        for band, entry in record["bands"].items():
            label = f"{band.upper()} model {corner}"
            wide.semilogx(np.array(entry["wide"]["frequency"]) / 1e9, entry["wide"]["gain_db"], STYLES[corner],
                          color=COLOURS[band], label=label, linewidth=1)
            close.plot(np.array(entry["wide"]["frequency"]) / 1e9, entry["wide"]["gain_db"], STYLES[corner],
                       color=COLOURS[band], linewidth=1)
            sweep = entry["transistors_sweep"]
            close.plot(np.array(sweep["frequency"][::10]) / 1e9, sweep["gain_db"][::10], "o" if corner == "tt" else "x",
                       color=COLOURS[band], markersize=3, label=f"{band.upper()} transistors {corner}")
    wide.set(xlabel="frequency (GHz)", ylabel="gain from EMF (dB)", ylim=(-40, 30), title="0.1 to 10 GHz, model")
    close.set(xlabel="frequency (GHz)", xlim=(1.0, 1.8), ylim=(5, 25), title="near the bands")
    wide.grid(True, which="both", linewidth=0.3)
    close.grid(True, linewidth=0.3)
    close.legend(fontsize=5, loc="lower center")
    wide.legend(fontsize=5, loc="lower center")
    save(figure, "plot_gain.png", started)

    # S11
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, record in corners.items():
        for band, entry in record["bands"].items():
            axis.plot(np.array(entry["wide"]["frequency"]) / 1e9, entry["wide"]["s11_db"], STYLES[corner],
                      color=COLOURS[band], linewidth=1, label=f"{band.upper()} model {corner}")
            sweep = entry["transistors_sweep"]
            axis.plot(np.array(sweep["frequency"][::10]) / 1e9, sweep["s11_db"][::10], "o" if corner == "tt" else "x",
                      color=COLOURS[band], markersize=3, label=f"{band.upper()} transistors {corner}")
    axis.axhline(-10, color="grey", linewidth=0.5)
    axis.set(xlabel="frequency (GHz)", ylabel="S11 (dB)", xlim=(1.0, 1.8), ylim=(-30, 0))
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=5, ncol=2)
    save(figure, "plot_s11.png", started)

    # NOISE FIGURE
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, record in corners.items():
        for band, entry in record["bands"].items():
            axis.plot(np.array(entry["nf"]["frequency"]) / 1e9, entry["nf"]["nf_db"], STYLES[corner],
                      color=COLOURS[band], linewidth=1, label=f"{band.upper()} model {corner}")
            if "transistors_nf" in entry:
                axis.plot(np.array(entry["transistors_nf"]["frequency"][::4]) / 1e9,
                          entry["transistors_nf"]["nf_db"][::4], "o", color=COLOURS[band], markersize=3,
                          label=f"{band.upper()} transistors {corner}")
    axis.set(xlabel="frequency (GHz)", ylabel="NF (dB)", xlim=(1.0, 1.8), ylim=(0, 4))
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=5, ncol=2)
    save(figure, "plot_nf.png", started)


def linearity_plots(summary):
    started = summary["started"]
    figure, (single, double) = plt.subplots(1, 2, figsize=SIZE)
    for corner, record in summary["corners"].items():
        for band, entry in record["bands"].items():
            points = entry["compression"]
            single.plot([point["input_dbm"] for point in points], [point["output_dbv"] for point in points],
                        STYLES[corner], color=COLOURS[band], linewidth=1, label=f"{band.upper()} model {corner}")
            if "transistors_compression" in entry:
                points = entry["transistors_compression"]
                single.plot([point["input_dbm"] for point in points], [point["output_dbv"] for point in points], "o",
                            color=COLOURS[band], markersize=3, label=f"{band.upper()} transistors {corner}")
    single.set(xlabel="input power (dBm)", ylabel="output tone (dBV)", title="one tone")
    single.grid(True, linewidth=0.3)
    single.legend(fontsize=5)

    record = summary["corners"]["tt"]
    for band, entry in record["bands"].items():
        for points, marker, source in ((entry["twotone"], "-", "model"), (entry["transistors_twotone"], "o", "transistors")):
            inputs = [point["input_dbm"] for point in points]
            double.plot(inputs, [point["tone_dbv"] for point in points], marker, color=COLOURS[band], linewidth=1,
                        markersize=3, label=f"{band.upper()} {source}")
            double.plot(inputs, [point["product_dbv"] for point in points], marker, color=COLOURS[band], linewidth=0.6,
                        markersize=3, alpha=0.6)
    double.set(xlabel="input power each tone (dBm)", ylabel="tone and IM3 (dBV)", title="two tones, tt")
    double.grid(True, linewidth=0.3)
    double.legend(fontsize=5)
    save(figure, "plot_linearity.png", started)


def main():
    if not SUMMARY.is_file():
        print(f"plots: {SUMMARY} not found; run make records first", file=sys.stderr)
        sys.exit(1)
    summary = json.loads(SUMMARY.read_text())
    frequency_plots(summary)
    linearity_plots(summary)


if __name__ == "__main__":
    main()
