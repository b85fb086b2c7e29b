import datetime
import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from iip3 import SETTLE, SPACING, dbm  # noqa: E402
from model import simulate  # noqa: E402
from noise import SOURCE_NOISE  # noqa: E402
from table import BANDS, MeasureError, Table, decibel  # noqa: E402

RECORDS = ROOT / "records"
OUT = ROOT / "build" / "records"
REPORT = ROOT / "doc" / "records.rst"
CORNERS = ("tt", "ss_hot")  # typical, and the corner of lowest gain and highest noise
TRANSISTOR_LEVELS = {"twotone": (-45, -35, -25, -15), "compression": (-40, -30, -25, -20, -15, -10)}  # dBm, at tt
WORKERS = 4


# RUNS

def prepare(corner):
    """The model bench at one corner: its fit, header and extracted netlist, in a folder of its own."""
    out = OUT / corner
    done = subprocess.run(["signoff", "sim", "signoff/klaro_lna.toml", "model", "--corner", corner, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{corner}.log").write_text(done.stdout + done.stderr)
    folder = out / "spec" / "model" / corner
    if done.returncode != 0 or not (folder / "fit.spice").is_file():
        raise MeasureError(f"the model bench at {corner} left no fit; see {OUT / f'{corner}.log'}")
    os.environ["SPICE_USERINIT_DIR"] = str(out / "spice")
    return folder


def on_transistors(folder):
    """One copy of each deck for each band and level, run side by side, each in a folder of its own."""
    jobs = []
    for record, levels in TRANSISTOR_LEVELS.items():
        text = (RECORDS / f"{record}_transistors.sp").read_text()
        for band, centre in BANDS:
            for level in levels:
                place = folder / f"transistors_{record}_{band}_{level}"
                place.mkdir(exist_ok=True)
                for name in ("header.spice", "cells.spice"):
                    shutil.copy(folder / name, place / name)
                line = f".param band={int(band == 'l1')} l5={int(band == 'l5')} f0={centre} level={level}"
                deck = place / f"{record}.sp"
                deck.write_text(text.replace(".param band=0 l5=0 f0=1.2276e9 level=-35", line, 1))
                if line not in deck.read_text():
                    raise MeasureError(f"records/{record}_transistors.sp has lost its .param line")
                jobs.append((deck, place))
    with ThreadPoolExecutor(WORKERS) as pool:
        for future in [pool.submit(simulate, deck, place) for deck, place in jobs]:
            future.result()


# MEASUREMENTS

def tone_levels(path, frequencies, periods_of):
    """Output and EMF amplitudes of each frequency over the last whole periods of periods_of."""
    table = Table(path, "time", ["v_out", "v_emf"])
    period = 1 / periods_of
    stop = table.scale[-1]
    start = stop - period * math.floor((stop - SETTLE) / period)
    if start < SETTLE:
        table.fail("record is too short to settle")
    count = table.grid(start, stop, 1, int(16 * max(frequencies) * (stop - start)))
    return [(abs(table.amplitude(table["v_out"], frequency, start, stop, count)),
             abs(table.amplitude(table["v_emf"], frequency, start, stop, count))) for frequency in frequencies]


def twotone(path, centre):
    lower, upper = centre - SPACING, centre + SPACING
    (out_low, emf), (out_high, _), (product_low, _), (product_high, _) = tone_levels(
        path, [lower, upper, 2 * lower - upper, 2 * upper - lower], SPACING)
    tone = decibel(max(out_low, out_high))
    product = decibel(max(product_low, product_high))
    worst = min(dbm(emf) + (decibel(out_low) - decibel(product_low)) / 2,
                dbm(emf) + (decibel(out_high) - decibel(product_high)) / 2)
    return {"input_dbm": dbm(emf), "tone_dbv": tone, "product_dbv": product, "iip3_dbm": worst}


def intercept(points, count=3):
    """The 3:1 line through the lowest levels: IM3 slope, and IIP3 from the mean of tone minus IM3."""
    low = sorted(points, key=lambda point: point["input_dbm"])[:count]
    inputs = np.array([point["input_dbm"] for point in low])
    products = np.array([point["product_dbv"] for point in low])
    tones = np.array([point["tone_dbv"] for point in low])
    slope = np.polyfit(inputs, products, 1)[0]
    return float(slope), float(np.mean(inputs + (tones - products) / 2))


def compression(paths, centre):
    """Output tone and gain at each level, and the input 1 dB point against the gain of the lowest level."""
    points = []
    for path in paths:
        [(out, emf)] = tone_levels(path, [centre], centre)
        points.append({"input_dbm": dbm(emf), "output_dbv": decibel(out), "gain_db": decibel(out / emf)})
    small = points[0]["gain_db"]
    drop = np.array([small - point["gain_db"] for point in points])
    inputs = np.array([point["input_dbm"] for point in points])
    over = np.nonzero(drop >= 1)[0]
    if not len(over):
        return points, None
    first = over[0]
    if first == 0:
        raise MeasureError("the gain at the lowest level is already 1 dB down")
    p1db = float(np.interp(1, drop[first - 1:first + 1], inputs[first - 1:first + 1]))
    return points, p1db


def wideband(folder, band):
    table = Table(folder / f"wide_{band}.dat", "frequency", ["gain_re", "gain_im", "s11_re", "s11_im"])
    gain = 20 * np.log10(np.hypot(table["gain_re"], table["gain_im"]))
    s11 = 20 * np.log10(np.hypot(table["s11_re"], table["s11_im"]))
    return table.scale, gain, s11


def band_edges(frequency, gain):
    top = int(np.argmax(gain))
    above = gain >= gain[top] - 3
    low, high = top, top
    while low > 0 and above[low - 1]:
        low -= 1
    while high < len(gain) - 1 and above[high + 1]:
        high += 1
    return frequency[low], frequency[high]


def noise_figure(path):
    table = Table(path, "frequency", ["inoise"])
    return table.scale, 10 * np.log10(1 + table["inoise"] ** 2 / SOURCE_NOISE)


def near(frequency, values, centre):
    return float(np.interp(centre, frequency, values))


# REPORT

def fmt(p1db):
    return f"{p1db:.1f}" if p1db is not None else "not reached"


def table_rst(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule, ""])


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    compression_levels = list(range(-40, 1, 2))
    summary, failures = {"started": started, "corners": {}}, []

    for corner in CORNERS:
        folder = prepare(corner)
        for deck in ("wideband", "noise", "compression", "twotone"):
            simulate(RECORDS / f"{deck}.sp", folder)
        if corner == "tt":
            simulate(RECORDS / "noise_transistors.sp", folder)
            on_transistors(folder)

        record = {"fit": (folder / "fit.spice").read_text().splitlines()[-1], "bands": {}}
        for band, centre in BANDS:
            other = dict(BANDS)["l2" if band == "l1" else "l1"]
            frequency, gain, s11 = wideband(folder, band)
            low, high = band_edges(frequency, gain)
            nf_frequency, nf = noise_figure(folder / f"nf_{band}.dat")
            points, p1db = compression([folder / f"compression_{band}_{level}.dat" for level in compression_levels], centre)
            if p1db is None:
                failures.append(f"{corner} {band}: the model's gain fell less than 1 dB up to 0 dBm")
            model_tones = [twotone(folder / f"twotone_{band}_{level}.dat", centre) for level in range(-45, -9, 5)]
            slope, iip3 = intercept(model_tones)
            entry = {
                "wide": {"frequency": frequency.tolist(), "gain_db": gain.tolist(), "s11_db": s11.tolist()},
                "peak_db": float(gain.max()), "peak_mhz": float(frequency[np.argmax(gain)] / 1e6),
                "edges_mhz": [float(low / 1e6), float(high / 1e6)],
                "gain_other_db": near(frequency, gain, other), "s11_centre_db": near(frequency, s11, centre),
                "nf": {"frequency": nf_frequency.tolist(), "nf_db": nf.tolist()},
                "nf_centre_db": near(nf_frequency, nf, centre),
                "compression": points, "p1db_dbm": p1db,
                "twotone": model_tones, "im3_slope": slope, "iip3_dbm": iip3,
            }
            near_band = Table(folder / f"gain_{band}.dat", "frequency", ["gain_re", "gain_im", "s11_re", "s11_im"])
            entry["transistors_sweep"] = {
                "frequency": near_band.scale.tolist(),
                "gain_db": (20 * np.log10(np.hypot(near_band["gain_re"], near_band["gain_im"]))).tolist(),
                "s11_db": (20 * np.log10(np.hypot(near_band["s11_re"], near_band["s11_im"]))).tolist()}
            if corner == "tt":
                nf_frequency, nf = noise_figure(folder / f"nf_transistors_{band}.dat")
                entry["transistors_nf"] = {"frequency": nf_frequency.tolist(), "nf_db": nf.tolist()}
                tones = [twotone(folder / f"transistors_twotone_{band}_{level}" / "twotone.dat", centre)
                         for level in TRANSISTOR_LEVELS["twotone"]]
                entry["transistors_twotone"] = tones
                entry["transistors_im3_slope"], entry["transistors_iip3_dbm"] = intercept(tones)
                paths = [folder / f"transistors_compression_{band}_{level}" / "compression.dat"
                         for level in TRANSISTOR_LEVELS["compression"]]
                entry["transistors_compression"], entry["transistors_p1db_dbm"] = compression(paths, centre)
                if entry["transistors_p1db_dbm"] is None:
                    failures.append(f"tt {band}: the transistors' gain fell less than 1 dB up to -10 dBm")
            record["bands"][band] = entry
        summary["corners"][corner] = record

    summary["failures"] = failures
    (OUT / "summary.json").write_text(json.dumps(summary))
    write_report(summary)


def write_report(summary):
    text = ["Records on the model", "====================", "",
            f"Generated by records/records.py (``make records``, and ``--report`` rewrites this file from that run's summary), run started {summary['started']}. "
            "Each corner's model was fitted by the model bench in that run (``signoff sim signoff/klaro_lna.toml "
            "model --corner CORNER``), on the whole extracted IP. Edit the script, not this file.", ""]
    rows = []
    for corner, record in summary["corners"].items():
        for band, entry in record["bands"].items():
            p1db = fmt(entry["p1db_dbm"])
            rows.append([corner, band.upper(), f"{entry['peak_db']:.2f}", f"{entry['peak_mhz']:.0f}",
                         f"{entry['edges_mhz'][0]:.0f} to {entry['edges_mhz'][1]:.0f}", f"{entry['gain_other_db']:.1f}",
                         f"{entry['s11_centre_db']:.1f}", f"{entry['nf_centre_db']:.2f}", p1db,
                         f"{entry['iip3_dbm']:.1f}", f"{entry['im3_slope']:.2f}"])
    text += ["Model", "-----", "",
             "Peak gain from the source EMF, its frequency and 3 dB band (0.1 to 10 GHz sweep), gain at the other band's "
             "centre (L1's for L2 and L5, L2's for L1), S11 and NF at the band centre, input 1 dB compression (one tone, -40 to 0 dBm), and IIP3 with the "
             "IM3 slope from the three lowest levels of a two-tone sweep (-45 to -10 dBm each).", "",
             table_rst(["corner", "band", "peak dB", "at MHz", "3 dB band MHz", "other band dB", "S11 dB", "NF dB",
                        "P1dB dBm", "IIP3 dBm", "IM3 slope"], rows)]

    text += ["Two tones on the model and the transistors at tt", "-------------------------------------------------", "",
             "Each tone's available power, the larger output tone and IM3 product (dBV at OUT), and the IIP3 read "
             "at that level alone. The transistors are the whole extracted IP.", ""]
    rows = []
    record = summary["corners"]["tt"]
    for band, entry in record["bands"].items():
        for source, points in (("model", entry["twotone"]), ("transistors", entry["transistors_twotone"])):
            for point in points:
                rows.append([band.upper(), source, f"{point['input_dbm']:.1f}", f"{point['tone_dbv']:.2f}",
                             f"{point['product_dbv']:.2f}", f"{point['iip3_dbm']:.2f}"])
    text += [table_rst(["band", "source", "tone dBm", "output dBV", "IM3 dBV", "IIP3 dBm"], rows)]
    rows = [[band.upper(), f"{entry['im3_slope']:.2f}", f"{entry['iip3_dbm']:.1f}",
             f"{entry['transistors_im3_slope']:.2f}", f"{entry['transistors_iip3_dbm']:.1f}"]
            for band, entry in record["bands"].items()]
    text += ["From the three lowest levels:", "",
             table_rst(["band", "model slope", "model IIP3 dBm", "transistor slope", "transistor IIP3 dBm"], rows)]

    rows = []
    for band, entry in record["bands"].items():
        model_gain = {round(point["input_dbm"]): point["gain_db"] for point in entry["compression"]}
        for point in entry["transistors_compression"]:
            level = round(point["input_dbm"])
            rows.append([band.upper(), f"{point['input_dbm']:.1f}", f"{point['gain_db']:.2f}",
                         f"{model_gain[level]:.2f}" if level in model_gain else ""])
    p1db = [f"{band.upper()} {fmt(entry['transistors_p1db_dbm'])} dBm on the transistors, {fmt(entry['p1db_dbm'])} dBm "
            "on the model" for band, entry in record["bands"].items()]
    text += ["One tone at tt", "--------------", "",
             "Gain from the EMF at the band centre against the tone's available power.", "",
             table_rst(["band", "tone dBm", "transistors dB", "model dB"], rows),
             "Input 1 dB compression: " + "; ".join(p1db) + ".", ""]

    rows = [[band.upper(), f"{entry['nf_centre_db']:.2f}",
             f"{near(entry['transistors_nf']['frequency'], entry['transistors_nf']['nf_db'], centre):.2f}"]
            for (band, entry), (_, centre) in zip(record["bands"].items(), BANDS)]
    text += ["Noise figure at the band centre, tt", "-----------------------------------", "",
             table_rst(["band", "model dB", "transistors dB"], rows)]

    text += ["Fitted parameters", "-----------------", ""]
    for corner, record in summary["corners"].items():
        text += [f"{corner}::", "", "    " + record["fit"], ""]

    # MISSES
    # A model figure more than 1 dB from the transistors', the agreement that the specification asks of its gain,
    # is listed with the run's own failures.
    misses = list(summary["failures"])
    for band, entry in summary["corners"]["tt"]["bands"].items():
        for name, model, transistors in (("input 1 dB compression", entry["p1db_dbm"], entry["transistors_p1db_dbm"]),
                                         ("IIP3 from the three lowest levels", entry["iip3_dbm"], entry["transistors_iip3_dbm"])):
            if model is None or transistors is None:
                misses.append(f"tt {band.upper()}: {name} not reached on the model or the transistors")
            elif abs(model - transistors) > 1:
                misses.append(f"tt {band.upper()}: the model's {name} is {model:.1f} dBm, the transistors' {transistors:.1f} dBm")
    text += ["Misses", "------", "", "A model figure more than 1 dB from the transistors' counts as a miss.", ""]
    text += [f"- {miss}" for miss in misses] or ["None in this run."]
    REPORT.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--report"]:
            write_report(json.loads((OUT / "summary.json").read_text()))
        else:
            main()
    except MeasureError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
