import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from model import simulate  # noqa: E402
from table import BANDS, MeasureError, Table  # noqa: E402

RECORDS = ROOT / "records"
OUT = ROOT / "build" / "spread"
REPORT = ROOT / "doc" / "spread.rst"
LIMITS = ROOT / "signoff" / "klaro_lna.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

REFERENCES = {"today": ROOT / "build" / "netlist" / "bias_ref.spice",
              "textbook": RECORDS / "spread_textbook.spice"}
SEEDS = range(1, 51)
TEMPERATURES = (-40, 27, 85)
VDD = 1.2
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
AMPLIFIER = {"tt": 27, "ss_hot": 85}  # corner, and the temperature whose spread scales IREF there
WORKERS = 3

# Started-state checks on each run of bias_ref. A started reference carries about 22 uA, the zero state
# nanoamperes, so a floor of 5 uA tells them apart at every corner.
FLOOR = 5e-6
SETTLE_WINDOW = 10e-6  # s, at the end of the transient
SETTLED = 1e-3  # largest relative change of IREF across that window
AGREEMENT = 0.01  # operating point against the end of the ramp

# Rows of the whole amplifier: (figure, bench, limit at every corner, limit at tt, target at tt, target elsewhere).
# A gain is a minimum and S11 and power are maxima.
ROWS = {
    "ac gain": ("gain", "ac", 18.0, 18.0, 21.5, None),
    "function gain": ("gain", "function", 18.0, 18.0, 22.0, None),
    "S11": ("s11", "ac", -8.0, -10.0, -15.0, -12.0),
    "supply power": ("power", "ac", None, 7.2, None, None),
}
UNITS = {"gain": "dB", "s11": "dB", "power": "mW"}
MATERIAL = 0.1  # least gain in margin, in the row's unit, that pays for a redraw of the reference


# STATISTICS

def spread(values):
    """Mean and sample standard deviation of a set of draws."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError(f"{values.size} values, need at least 2 for a spread")
    if not np.isfinite(values).all():
        raise MeasureError("a value is NaN or infinite")
    mean = float(values.mean())
    if not mean > 0:
        raise MeasureError(f"mean {mean:.3g} is not positive")
    return mean, float(values.std(ddof=1))


def summary(values):
    mean, sigma = spread(values)
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "min": float(np.min(values)), "max": float(np.max(values)), "count": len(values)}


# PARSING

def reference_current(path):
    """IREF at the end of the supply ramp, checked against the zero state, settling and the operating point."""
    table = Table(path, "time", ["i_ref", "i_supply", "v_supply", "i_ref_op", "i_supply_op"])
    stop = table.scale[-1]
    if stop <= SETTLE_WINDOW:
        table.fail(f"transient ends at {stop:.3g} s, inside the settling window")
    _, (current, supply, ramp, current_op) = table.span(stop - SETTLE_WINDOW, stop, table["i_ref"], table["i_supply"],
                                                        table["v_supply"], table["i_ref_op"])
    end = float(current[-1])
    if not end > FLOOR:
        table.fail(f"IREF is {end * 1e6:.3g} uA after the supply ramp, under the {FLOOR * 1e6:.3g} uA floor: "
                   "the reference did not start")
    if np.ptp(current) > SETTLED * end:
        table.fail(f"IREF moves by {np.ptp(current) * 1e6:.3g} uA over the last {SETTLE_WINDOW * 1e6:.3g} us")
    if not ramp[-1] > 0.99 * ramp.max() or not ramp.max() > 0:
        table.fail("the supply is not at its end value")
    operating = float(current_op[-1])
    if abs(operating - end) > AGREEMENT * end:
        table.fail(f"the operating point carries {operating * 1e6:.4g} uA, the started reference {end * 1e6:.4g} uA")
    return {"iref": end, "own": float(supply[-1]) - end}


def amplifier_figures(text):
    """{bench: {figure: value}} from the lines that signoff sim prints for each bench run."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"(ac|function) \S+(?: \S+)*?: (.*)$", line)
        if not match:
            continue
        figures = {}
        for item in match[2].split(", "):
            name, equals, value = item.partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"garbled figure '{item}' in: {line}") from None
            if not equals or not math.isfinite(figures[name.strip()]):
                raise MeasureError(f"garbled figure '{item}' in: {line}")
        if match[1] in found:
            raise MeasureError(f"two lines for bench {match[1]}")
        found[match[1]] = figures
    expected = {"ac": [f"{name}_{band}_{unit}" for band, _ in BANDS
                       for name, unit in (("gain", "db"), ("s11", "db"), ("power", "mw"))],
                "function": [f"gain_{band}_db" for band, _ in BANDS]}
    for bench, names in expected.items():
        missing = [name for name in names if name not in found.get(bench, {})]
        if missing:
            raise MeasureError(f"no {bench} figure {', '.join(missing)}")
    return found


# RUNS

def corners():
    entries = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    missing = [name for name in CORNERS if name not in entries]
    if missing:
        raise MeasureError(f"{LIMITS.name} names no corner {', '.join(missing)}")
    return {name: entries[name] for name in CORNERS}


def header(mos, res, cap, temp, vdd, seed=1):
    models = KIT / "models"
    return "\n".join([f".lib {models}/cornerMOSlv.lib {mos}", f".lib {models}/cornerRES.lib {res}",
                      f".lib {models}/cornerCAP.lib {cap}", f".option seed={seed}", f".temp {temp}",
                      f".param vdd={vdd}", ""])


def start_ngspice():
    """One thread a run, and the kit's OSDI models loaded before any deck is read."""
    folder = OUT / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    models = sorted((KIT / "osdi").glob("*.osdi"))
    if not any(path.name == "psp103.osdi" for path in models) or not any(path.name == "r3_cmc.osdi" for path in models):
        raise MeasureError(f"{KIT / 'osdi'}: no psp103.osdi or r3_cmc.osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    (folder / ".spiceinit").write_text("\n".join(lines + [f"osdi {path}" for path in models]) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def run_reference(job):
    name, label, header_text, reference = job
    place = OUT / name / label
    if place.exists():
        shutil.rmtree(place)
    place.mkdir(parents=True)
    (place / "header.spice").write_text(header_text)
    (place / "reference.spice").write_text(reference)
    simulate(RECORDS / "spread_ref.sp", place)
    return reference_current(place / "spread_ref.dat")


def references(limits):
    # Each netlist is read once, because other work may rebuild it while the record runs.
    texts = {name: path.read_text() for name, path in REFERENCES.items()}
    jobs = []
    for name, text in texts.items():
        for temp in TEMPERATURES:
            for seed in SEEDS:
                jobs.append((name, f"stat_{temp}_{seed}",
                             header("mos_tt_stat", "res_typ_stat", "cap_typ", temp, VDD, seed), text))
        for corner, entry in limits.items():
            jobs.append((name, corner, header(f"mos_{entry['process']}", f"res_{entry.get('res', 'typ')}",
                                              f"cap_{entry.get('cap', 'typ')}", entry["temp"], entry["vdd"]), text))
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run_reference, jobs))

    record = {name: {"draws": {str(temp): [] for temp in TEMPERATURES}, "corners": {}} for name in REFERENCES}
    for (name, label, _, _), result in zip(jobs, results):
        if label.startswith("stat_"):
            record[name]["draws"][label.split("_")[1]].append(result["iref"])
        else:
            record[name]["corners"][label] = result
    for entry in record.values():
        entry["stat"] = {temp: summary(draws) for temp, draws in entry["draws"].items()}
    return record


def cases(record):
    """Each amplifier run: today's corner IREF, and it scaled to each candidate's -3 and +3 sigma.

    The textbook reference's own corner IREF, scaled alike, is run as well (reference "textbook own"), because
    its current moves with the corners where today's holds.
    """
    found = []
    for corner, temp in AMPLIFIER.items():
        today = record["today"]["corners"][corner]
        found.append({"corner": corner, "reference": "today", "side": "nominal", "scale": 1.0, "base": today})
        for name, base in (("today", today), ("textbook", today), ("textbook own", record["textbook"]["corners"][corner])):
            stat = record[name.split()[0]]["stat"][str(temp)]
            for side, sign in (("-3 sigma", -1), ("+3 sigma", 1)):
                found.append({"corner": corner, "reference": name, "side": side,
                              "scale": 1 + sign * 3 * stat["sigma"] / stat["mean"], "base": base})
    for case in found:
        base = case.pop("base")
        case["iref"] = base["iref"] * case["scale"]
        case["own"] = base["own"] * case["scale"]
    return found


def run_amplifier(case):
    side = case["side"].replace(" ", "").replace("+", "plus").replace("-", "minus")
    label = f"{case['corner']}_{case['reference'].replace(' ', '_')}_{side}"
    out = OUT / "amplifier" / label
    command = ["signoff", "sim", "records/spread.toml", "ac", "function", "--corner", case["corner"], "--samples", "0",
               "--at", f"iref={case['iref']:.6g}", "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = OUT / "amplifier" / f"{label}.log"
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    try:
        figures = amplifier_figures(done.stdout)
    except MeasureError as error:
        raise MeasureError(f"{error}; see {log.relative_to(ROOT)}") from None
    # The stand-in leaves out bias_ref's own two branches, so their draw at this corner is added back.
    vdd = float(corners()[case["corner"]]["vdd"])
    for band, _ in BANDS:
        figures["ac"][f"power_{band}_mw"] += 1e3 * vdd * case["own"]
    return {**case, "command": " ".join(command), "figures": figures, "out": str(out)}


def amplifier(record):
    (OUT / "amplifier").mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(run_amplifier, cases(record)))
    same_snapshot([Path(run["out"]) for run in runs])
    return runs


def deck_body(path):
    """A run's deck without the lines that the corner and iref set."""
    corner_lines = re.compile(r"^(\* run at|\.lib |\.temp |\.option |\.param (vdd|iref)=)")
    return "\n".join(line for line in path.read_text().splitlines() if not corner_lines.match(line))


def same_snapshot(folders):
    """Fail when the benches, board or core changed between the amplifier runs of one record."""
    kinds = {}
    for folder in folders:
        decks = sorted(folder.glob("spec/*/*/run.sp"))
        if not decks or not (folder / "netlists" / "lna_core.spice").is_file():
            raise MeasureError(f"{folder.relative_to(ROOT)}: no run deck or core netlist")
        for path in decks + [folder / "netlists" / "lna_core.spice"]:
            kind = path.parts[-3] if path.name == "run.sp" else "core"
            kinds.setdefault(kind, set()).add(deck_body(path))
    changed = [kind for kind, bodies in kinds.items() if len(bodies) > 1]
    if changed:
        raise MeasureError(f"the {' and '.join(sorted(changed))} runs differ beyond corner and iref: files changed "
                           "during the record, so run it again")


# JUDGEMENT

def row_values(run, figure, bench):
    return [run["figures"][bench][f"{figure}_{band}_{UNITS[figure].lower()}"] for band, _ in BANDS]


def margins(runs):
    """Least margin of each row to its limit, per candidate, over its extremes at both corners (dB or mW)."""
    found = {}
    for row, (figure, bench, limit_all, limit_tt, _, _) in ROWS.items():
        for run in runs:
            limit = limit_tt if run["corner"] == "tt" else limit_all
            if limit is None:
                continue
            for value in row_values(run, figure, bench):
                margin = value - limit if figure == "gain" else limit - value
                key = (row, run["reference"] if run["side"] != "nominal" else "nominal")
                if key not in found or margin < found[key]["margin"]:
                    found[key] = {"margin": margin, "value": value, "limit": limit, "corner": run["corner"],
                                  "side": run["side"]}
    return found


def sigmas(runs):
    """How many sigma of each candidate's IREF spread each row holds before it reaches its limit.

    The margin is taken as linear in IREF between the -3 and +3 sigma runs, so rows in dB and in mW compare.
    """
    found = {}
    for row, (figure, bench, limit_all, limit_tt, _, _) in ROWS.items():
        for name in [*REFERENCES, "textbook own"]:
            for corner in AMPLIFIER:
                limit = limit_tt if corner == "tt" else limit_all
                pair = {run["side"]: run for run in runs
                        if run["reference"] == name and run["corner"] == corner and run["side"] != "nominal"}
                if limit is None or set(pair) != {"-3 sigma", "+3 sigma"}:
                    continue
                for low, high in zip(row_values(pair["-3 sigma"], figure, bench), row_values(pair["+3 sigma"], figure, bench)):
                    low, high = ((value - limit) if figure == "gain" else (limit - value) for value in (low, high))
                    slope = (high - low) / 6
                    count = abs((low + high) / 2 / slope) if slope else math.inf
                    if (low + high) / 2 < 0:
                        count = 0.0
                    if (row, name) not in found or count < found[(row, name)]:
                        found[(row, name)] = count
    return found


def misses(runs):
    found = []
    for run in runs:
        who = f"{run['corner']}, {run['reference']} {run['side']} ({run['iref'] * 1e6:.2f} uA)"
        for row, (figure, bench, limit_all, limit_tt, target_tt, target_all) in ROWS.items():
            limit = limit_tt if run["corner"] == "tt" else limit_all
            target = target_tt if run["corner"] == "tt" else target_all
            for (band, _), value in zip(BANDS, row_values(run, figure, bench)):
                worse = (lambda bound: value < bound) if figure == "gain" else (lambda bound: value > bound)
                unit = UNITS[figure]
                if limit is not None and worse(limit):
                    found.append(f"{who}: {row} in {band.upper()} is {value:.2f} {unit}, past the limit of {limit:g} {unit}")
                elif target is not None and worse(target):
                    found.append(f"{who}: {row} in {band.upper()} is {value:.2f} {unit}, short of the target of "
                                 f"{target:g} {unit}")
    return found


def choose(record, runs, limits):
    """The reference whose extremes keep the most margin on the row that gives first.

    A change of reference means a redraw, so the textbook one is kept only if it buys at least MATERIAL on that
    row and its own corner IREF stays inside today's -3 to +3 sigma range at every corner, which the stand-in
    runs, scaled from today's corner IREF, would otherwise not see.
    """
    found, reach = margins(runs), sigmas(runs)
    rows = {row for row, _ in found}
    first = min(rows, key=lambda row: min(reach[(row, name)] for name in REFERENCES))
    today, textbook = (found[(first, name)]["margin"] for name in REFERENCES)
    outside = []
    for corner, result in record["textbook"]["corners"].items():
        stat = record["today"]["stat"][str(limits[corner]["temp"])]
        if not stat["low"] <= result["iref"] <= stat["high"]:
            outside.append(corner)
    kept = "textbook" if textbook >= today + MATERIAL and not outside else "today"
    return {"first": first, "margins": {name: found[(first, name)] for name in REFERENCES},
            "sigmas": {f"{row}, {name}": count for (row, name), count in reach.items()}, "outside": outside, "kept": kept}


# REPORT

def table_rst(header_row, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header_row, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header_row, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule, ""])


def micro(value):
    return f"{value * 1e6:.2f}"


def write_report(record):
    refs, runs, decision = record["references"], record["amplifier"], record["decision"]
    text = ["IREF spread record", "==================", "",
            f"This file was made by records/spread.py (``make spread``) in a run started {record['started']}, which took "
            f"{record['minutes']:.1f} minutes of wall time, on commit {record['checkout']['commit']}"
            + (f" with uncommitted changes to {', '.join(record['checkout']['changed'])}" if record["checkout"]["changed"]
               else "") + ". It is edited through the script, not by hand.", "",
            "bias_ref is a beta multiplier. Today MN2 (four units, L 16 um) has a longer L than the diode MN1 (L 4 um) at "
            "equal W/L, so IREF rests on their threshold difference across R1 (rppd, w 2 um, l 9.5 um). The process "
            "corners move both thresholds together and do not show the spread of that difference, so this record draws "
            "it from the kit's global statistical models (mos_tt_stat and res_typ_stat). The textbook candidate has MN2 "
            "four times wider than MN1 at the same L of 4 um, and R1 of rppd (w 2 um, l 26.5 um) sized so that IREF at "
            "tt matches today's. It lives in records/spread_textbook.spice only.", "",
            "We chose rppd alone for the candidate's R1 because its global sigma (3.3%) is smaller than rsil's (4.7%), "
            "IREF of a weakly inverted beta multiplier goes nearly as 1/R1, and 26.5 um of rppd takes about 13 squares "
            "where rsil would need some 500. Its low TC makes the current rise with temperature, which holds IREF at "
            "ss_hot and lowers it at ss_cold (see the corner table).", "",
            "Method", "------", "",
            "Each reference runs alone into a diode of eight PMOS units (w 4 um, l 1 um), a copy of bias_mirror's "
            f"reference without its cascode, at {VDD} V. Each statistical draw is one ngspice run with ``.option seed=N`` "
            f"for N = 1 to {len(SEEDS)}, at {', '.join(str(temp) for temp in TEMPERATURES)} C, so a seed is the same die "
            "at every temperature. Each run takes the operating point, then a 60 us transient that starts with a 10 us "
            f"supply ramp from 0 V, and IREF is read at its end. A run fails the record if IREF is under {FLOOR * 1e6:.0f} uA "
            f"(the zero state), moves by more than {SETTLED * 100:.1f}% over the last {SETTLE_WINDOW * 1e6:.0f} us, or "
            f"differs from the operating point by more than {AGREEMENT * 100:.0f}%. Sigma is the sample standard "
            "deviation.", ""]

    rows = []
    for name, entry in refs.items():
        for temp, stat in entry["stat"].items():
            rows.append([name, temp, micro(stat["mean"]), micro(stat["sigma"]), f"{100 * stat['sigma'] / stat['mean']:.2f}",
                         f"{micro(stat['low'])} to {micro(stat['high'])}", f"{micro(stat['min'])} to {micro(stat['max'])}"])
    text += ["IREF over the global statistical models", "---------------------------------------", "",
             f"IREF in uA over {len(SEEDS)} draws at {VDD} V.", "",
             table_rst(["reference", "temp C", "mean", "sigma", "sigma/mean %", "mean -3 to +3 sigma", "draws, min to max"],
                       rows)]

    rows = []
    for name, entry in refs.items():
        typical = entry["corners"]["tt"]["iref"]
        for corner, result in entry["corners"].items():
            limit = record["corners"][corner]
            rows.append([name, corner, f"{limit['process']}, {limit['temp']} C, {limit['vdd']} V, res {limit.get('res', 'typ')}",
                         micro(result["iref"]), f"{result['iref'] / typical:.3f}"])
    text += ["IREF at the signoff corners", "---------------------------", "",
             "The corner sections of the kit's libraries as the locked limits name them, side by side with the "
             "statistical spread above.", "",
             table_rst(["reference", "corner", "models", "IREF uA", "of tt"], rows)]

    rows = []
    for run in runs:
        ac, function = run["figures"]["ac"], run["figures"]["function"]
        rows.append([run["corner"], run["reference"], run["side"], micro(run["iref"])]
                    + [f"{ac[f'gain_{band}_db']:.2f}" for band, _ in BANDS]
                    + [f"{function[f'gain_{band}_db']:.2f}" for band, _ in BANDS]
                    + [f"{ac[f's11_{band}_db']:.2f}" for band, _ in BANDS]
                    + [f"{ac[f'power_{band}_mw']:.3f}" for band, _ in BANDS])
    text += ["The whole amplifier at the spread extremes", "------------------------------------------", "",
             "These runs use a stand-in top (records/spread_top.spice), a bench-side record tool and not the IP. "
             "It is today's klaro_lna with bias_ref replaced by an ideal sink from IREF, and RFIN and SRC loaded with "
             "100 fF each (their budget) in place of the drawn pads. The core is the extracted lna_core. The "
             "sink carries today's corner IREF from the table above times 1 -3 or +3 sigma/mean of each candidate, at "
             f"27 C for tt and 85 C for ss_hot. The rows \"textbook own\" scale the textbook reference's own corner IREF "
             "alike. Supply power is that of the DC operating point at the corner's vdd, with "
             "bias_ref's own two branches (its corner draw, scaled alike) added back. Gains are in dB from the source "
             "EMF, S11 in dB and power in mW.", "",
             table_rst(["corner", "reference", "case", "IREF uA"]
                       + [f"{name} {band.upper()}" for name in ("ac", "function", "S11", "power") for band, _ in BANDS], rows),
             "Each row is one run of ``signoff sim records/spread.toml ac function --corner CORNER --samples 0 "
             "--at iref=AMPS -j 1 --out build/spread/amplifier/NAME``.", ""]

    found, reach = margins(runs), decision["sigmas"]
    rows = [[row, who, f"{entry['margin']:.2f} {UNITS[ROWS[row][0]]}", f"{entry['value']:.2f} against {entry['limit']:g}",
             f"{entry['corner']} {entry['side']}",
             f"{reach[f'{row}, {who}']:.1f}" if f"{row}, {who}" in reach else ""] for (row, who), entry in sorted(found.items())]
    text += ["Margins", "-------", "",
             "The least margin of each row to its limit over the runs of each reference, today's nominal IREF on its own "
             "line. The last column is how many sigma of that reference's IREF spread the row holds before it reaches "
             "its limit, with the row taken as linear in IREF between the -3 and +3 sigma runs. The row with the fewest "
             "gives first.", "",
             table_rst(["row", "reference", "margin", "value", "where", "sigma to limit"], rows)]

    first, kept = decision["first"], decision["kept"]
    today, textbook = decision["margins"]["today"], decision["margins"]["textbook"]
    unit = UNITS[ROWS[first][0]]
    ratio = {name: refs[name]["stat"][str(AMPLIFIER["ss_hot"])]["sigma"] / refs[name]["stat"][str(AMPLIFIER["ss_hot"])]["mean"]
             for name in REFERENCES}
    shifts = ", ".join(f"{corner} {refs['textbook']['corners'][corner]['iref'] / refs['textbook']['corners']['tt']['iref']:.2f}"
                       for corner in refs["textbook"]["corners"] if corner != "tt")
    text += ["Conclusion", "----------", "",
             f"The row that gives first is {first}, after {min(reach[f'{first}, {name}'] for name in REFERENCES):.1f} sigma "
             f"of IREF. On it the extremes of today's reference keep {today['margin']:.2f} "
             f"{unit} ({today['corner']}, {today['side']}), and those of the textbook one {textbook['margin']:.2f} {unit} "
             f"({textbook['corner']}, {textbook['side']}). At 85 C sigma/mean is {100 * ratio['today']:.2f}% for today's "
             f"reference and {100 * ratio['textbook']:.2f}% for the textbook one.", "",
             f"A change of reference means a redraw, so we take the textbook one only if it buys {MATERIAL:g} {unit} or "
             "more on that row and its own corner IREF stays inside today's -3 to +3 sigma range at every corner. "
             f"Over the corners the textbook IREF is, as a share of its tt value: {shifts}."
             + (f" It leaves today's range at {', '.join(decision['outside'])}." if decision["outside"] else ""), ""]

    # How far the spread moves the first row, against the other rows' margins.
    figure, bench = ROWS[first][:2]
    worst = min if figure == "gain" else max
    swing = [worst(row_values(run, figure, bench)) for run in runs
             if run["reference"] == "today" and run["corner"] == today["corner"]]
    order = sorted({row for row, _ in found}, key=lambda row: min(reach[f"{row}, {name}"] for name in REFERENCES))
    text += [f"Over today's -3 to +3 sigma at {today['corner']}, {first} runs from {min(swing):.2f} to {max(swing):.2f} "
             f"{unit}. The other rows keep, at the worse candidate's extreme: "
             + ", ".join(f"{row} {min(found[(row, name)]['margin'] for name in REFERENCES):.2f} {UNITS[ROWS[row][0]]} "
                         f"({found[(row, 'today')]['corner']}, "
                         f"{min(reach[f'{row}, {name}'] for name in REFERENCES):.1f} sigma)" for row in order[1:]) + ".", ""]
    if kept == "today":
        text += [f"We keep today's reference. The textbook one gains {textbook['margin'] - today['margin']:.2f} {unit} "
                 "on the row that gives first"
                 + (f", and it moves with mobility and R1 over the corners, where today's holds within "
                    f"{100 * max(abs(entry['iref'] / refs['today']['corners']['tt']['iref'] - 1) for entry in refs['today']['corners'].values()):.1f}%."
                    if decision["outside"] else "."), ""]
    else:
        text += [f"We keep the textbook reference, because its extremes leave {textbook['margin'] - today['margin']:.2f} "
                 f"{unit} more on the row that gives first and its corner IREF stays inside today's spread.", ""]

    text += ["Misses", "------", "",
             "A row past its limit or short of the project's target in any run is listed here.", ""]
    text += [f"- {miss}" for miss in misses(runs)] or ["None in this run."]
    REPORT.write_text("\n".join(text) + "\n")


def checkout():
    """The commit that the record ran on, and the files under design/ and benches/ changed from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "design", "benches"], cwd=ROOT,
                             capture_output=True, text=True)
    if commit.returncode != 0 or changed.returncode != 0:
        raise MeasureError("git can't name the checkout's commit")
    names = [line[3:] for line in changed.stdout.splitlines() if not line[3:].startswith("records/spread_")]
    return {"commit": commit.stdout.strip(), "changed": [name for name in names if name != "records/spread.toml"]}


def main():
    begin = time.monotonic()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    limits = corners()
    for path in REFERENCES.values():
        if not path.is_file():
            raise MeasureError(f"{path.relative_to(ROOT)}: not found (make netlists)")
    start_ngspice()
    record = {"started": started, "corners": limits, "checkout": checkout()}
    record["references"] = references(limits)
    record["amplifier"] = amplifier(record["references"])
    record["decision"] = choose(record["references"], record["amplifier"], limits)
    record["minutes"] = (time.monotonic() - begin) / 60
    (OUT / "summary.json").write_text(json.dumps(record, indent=1))
    write_report(record)
    print(f"spread: {REPORT.relative_to(ROOT)} written, {record['minutes']:.1f} minutes; "
          f"the row that gives first is {record['decision']['first']}, kept: {record['decision']['kept']}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--report"]:
            write_report(json.loads((OUT / "summary.json").read_text()))
        else:
            main()
    except MeasureError as error:
        print(f"spread: {error}", file=sys.stderr)
        sys.exit(1)
