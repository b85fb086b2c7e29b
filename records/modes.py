import datetime
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
from model import simulate  # noqa: E402
from table import BANDS, MeasureError, Table, decibel  # noqa: E402

RECORDS = ROOT / "records"
OUT = ROOT / "build" / "modes"
REPORT = ROOT / "doc" / "modes.rst"
CORNER = "tt"
WORKERS = 7
SWITCH = 1e-6           # the pins step here, and the record ends at STOP, as records/modes.sp has it
STOP = 6e-6
WINDOW = 20e-9          # gain read over whole periods in windows of about this length
FINAL = 200e-9          # the final gain is the median of the windows over this last stretch
BOUND_DB = 0.5
PARAM_LINE = ".param band=0 l5=0 en=1 band_next=1 l5_next=0 en_next=1 f0=1.57542e9"

STATES = {"L2": (0, 0), "L1": (1, 0), "L5": (0, 1)}
CENTRES = {"L2": dict(BANDS)["l2"], "L1": dict(BANDS)["l1"], "L5": dict(BANDS)["l5"]}

# name: band before, band after, EN before, EN after
CHANGES = {
    "l2_to_l1": ("L2", "L1", 1, 1),
    "l1_to_l2": ("L1", "L2", 1, 1),
    "l2_to_l5": ("L2", "L5", 1, 1),
    "l5_to_l2": ("L5", "L2", 1, 1),
    "l1_to_l5": ("L1", "L5", 1, 1),
    "enable_l2": ("L2", "L2", 0, 1),
    "disable_l2": ("L2", "L2", 1, 0),
}


# RUNS

def prepare(schematic):
    """Header and netlist of the whole IP at the corner, from the trim bench's run folder.

    The extraction unless schematic is set. A 6 us record with a tone at 25 ps steps takes about an hour on the
    extraction and about 15 minutes on the schematic netlists, which lack the wiring's capacitance.
    """
    out = OUT / "prepare"
    command = ["signoff", "sim", "signoff/klaro_lna.toml", "trim", "--corner", CORNER, "--samples", "0", "--out", str(out)]
    done = subprocess.run(command + (["--schematic"] if schematic else []), cwd=ROOT, capture_output=True, text=True)
    (OUT / "prepare.log").write_text(done.stdout + done.stderr)
    folder = out / "spec" / "trim" / CORNER
    if done.returncode != 0 or not all((folder / name).is_file() for name in ("header.spice", "cells.spice")):
        raise MeasureError(f"the trim bench at {CORNER} left no header or netlist; see {OUT / 'prepare.log'}")
    os.environ["SPICE_USERINIT_DIR"] = str(out / "spice")
    return folder


def deck_for(name, source):
    before, after, enable, enable_next = CHANGES[name]
    place = OUT / name
    place.mkdir(parents=True, exist_ok=True)
    for file in ("header.spice", "cells.spice"):
        shutil.copy(source / file, place / file)
    (band, l5), (band_next, l5_next) = STATES[before], STATES[after]
    line = (f".param band={band} l5={l5} en={enable} band_next={band_next} l5_next={l5_next} en_next={enable_next} "
            f"f0={CENTRES[after]}")
    text = (RECORDS / "modes.sp").read_text()
    if PARAM_LINE not in text:
        raise MeasureError("records/modes.sp has lost its .param line")
    deck = place / "modes.sp"
    deck.write_text(text.replace(PARAM_LINE, line, 1))
    return deck, place


# MEASUREMENT

def gain_track(path, frequency):
    """Gain in dB over consecutive windows of whole periods, with each window's end time."""
    table = Table(path, "time", ["v_out", "v_emf"])
    periods = max(1, round(WINDOW * frequency))
    length = periods / frequency
    ends, gains = [], []
    start = table.scale[0]
    while start + length <= table.scale[-1] + 1e-15:
        count = table.grid(start, start + length, periods, 16)
        out = abs(table.amplitude(table["v_out"], frequency, start, start + length, count))
        emf = abs(table.amplitude(table["v_emf"], frequency, start, start + length, count))
        ends.append(start + length)
        gains.append(decibel(out / emf))
        start += length
    return np.array(ends), np.array(gains)


def settling(ends, gains):
    """Gain before the change, final gain, and the time after the change until it stays within the bound."""
    if ends[-1] < STOP - 2 * WINDOW:
        raise MeasureError(f"the record ends at {ends[-1] * 1e6:.3f} us, short of {STOP * 1e6:g} us")
    before = gains[ends <= SWITCH][-1]
    final = float(np.median(gains[ends >= ends[-1] - FINAL]))
    outside = np.flatnonzero((ends > SWITCH) & (np.abs(gains - final) > BOUND_DB))
    if outside.size and ends[outside[-1]] >= ends[-1] - FINAL:
        return before, final, None
    settle = (ends[outside[-1]] if outside.size else SWITCH) - SWITCH
    return float(before), final, float(settle)


# REPORT

def table_rst(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule, ""])


def write_report(started, results, schematic):
    rows, misses = [], []
    for name, (before, final, settle) in results.items():
        band_before, band_after, enable, enable_next = CHANGES[name]
        change = (f"EN {enable} to {enable_next} in {band_after}" if enable != enable_next
                  else f"{band_before} to {band_after}")
        rows.append([change, f"{CENTRES[band_after] / 1e6:.2f}", f"{before:.2f}", f"{final:.2f}",
                     f"{settle * 1e6:.2f}" if settle is not None else "not settled"])
        if settle is None:
            misses.append(f"- {change}: the gain had not stayed within {BOUND_DB} dB of its last value by the end of "
                          f"the record, {(STOP - SWITCH) * 1e6:g} us after the change.")
    text = [
        "Mode changes at run time",
        "========================",
        "",
        f"Run by ``{'records/modes.py --schematic' if schematic else 'make modes'}`` (records/modes.py), started "
        f"{started}, on the {'schematic netlists' if schematic else 'extraction'} of the whole IP at {CORNER}.",
        "Each run holds one pin change at 1 us, with a 1 ns edge through 1 kohm, and a 1 mV tone at the centre of",
        "the band that follows it. The gain is read over windows of whole periods about 20 ns long. The settling",
        f"time runs from the pin's edge until the gain stays within {BOUND_DB} dB of its final value, the median of",
        "the last 200 ns of a 6 us record. The trim code is 100.",
        "",
        table_rst(["change", "tone (MHz)", "gain before (dB)", "gain after (dB)", "settling (us)"], rows),
        *(["The schematic netlists lack the wiring's capacitance, so at code 100 their tanks sit above the band",
           "centres and the gain levels here are the schematic's, lower than the extraction's in L1 above all. The",
           "settling times are this record's figures.", ""] if schematic else []),
        "Misses",
        "------",
        "",
        "\n".join(misses) if misses else "None in this run.",
        "",
    ]
    REPORT.write_text("\n".join(text))


def main():
    schematic = sys.argv[1:] == ["--schematic"]
    if sys.argv[1:] not in ([], ["--schematic"]):
        raise MeasureError("usage: modes.py [--schematic]")
    OUT.mkdir(parents=True, exist_ok=True)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    source = prepare(schematic)
    jobs = [deck_for(name, source) for name in CHANGES]
    with ThreadPoolExecutor(WORKERS) as pool:
        for future in [pool.submit(simulate, deck, place) for deck, place in jobs]:
            future.result()

    results = {}
    for name in CHANGES:
        ends, gains = gain_track(OUT / name / "modes.dat", CENTRES[CHANGES[name][1]])
        results[name] = settling(ends, gains)
        before, final, settle = results[name]
        print(f"{name}: gain {before:.3f} dB before, {final:.3f} dB after, "
              + ("not settled" if settle is None else f"settled in {settle * 1e6:.3f} us"))
    (OUT / "modes.json").write_text(json.dumps({"started": started, "results": results}, indent=1))
    write_report(started, results, schematic)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"modes: {error}", file=sys.stderr)
        sys.exit(1)
