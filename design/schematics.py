#!/usr/bin/env python3
"""Types out the xschem schematic and symbol of each leaf cell from its device list in design/src."""
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT_SYMBOLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/xschem/sg13g2_pr")
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}
PIN_DIRECTIONS = {"in": "in", "out": "out", "io": "inout"}
COLUMN = 360
ROW = 200
COLUMNS = 6


def symbol_pins(name):
    """Pin name to (x, y) of a kit symbol, from its B 5 boxes."""
    pins = {}
    for line in (KIT_SYMBOLS / f"{name}.sym").read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if match:
            x1, y1, x2, y2 = map(float, match.groups()[:4])
            pins[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise SystemExit(f"symbol {name} has no pins")
    return pins


def parse(path):
    ports, devices = [], []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line, _, comment = raw.partition(";")
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "ports":
            for word in words[1:]:
                name, _, kind = word.partition(":")
                if kind not in PIN_SYMBOLS:
                    raise SystemExit(f"{path}:{number}: port {word} needs :in, :out or :io")
                ports.append((name, kind))
            continue
        if len(words) < 3:
            raise SystemExit(f"{path}:{number}: a device needs a name, a symbol and its pins")
        name, symbol, *assignments = words
        pins, params = {}, {}
        for word in assignments:
            key, _, value = word.partition("=")
            if not value:
                raise SystemExit(f"{path}:{number}: {word} is not key=value")
            (pins if key.isupper() or key in ("c0", "c1") else params)[key] = value
        repeat = int(params.pop("repeat", 1))
        names = [name] if repeat == 1 else [f"{name}_{index}" for index in range(1, repeat + 1)]
        for each in names:
            devices.append((each, symbol, pins, params, comment.strip() if each == names[0] else ""))
    return ports, devices


def label(index, x, y, net, flip):
    return f"C {{lab_pin.sym}} {x:g} {y:g} 0 {flip} {{name=l{index} lab={net}}}"


def schematic(cell, ports, devices):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{Typed out by design/schematics.py from design/src/{cell}.dev. Edit that file, not this one.}} "
             f"0 -120 0 0 0.3 0.3 {{}}"]
    for index, (name, kind) in enumerate(ports):
        x, y = index * 140, -60
        lines.append(f"C {{{PIN_SYMBOLS[kind]}}} {x} {y} 0 0 {{name=p{index + 1} lab={name}}}")
    for index, (name, symbol, pins, params, comment) in enumerate(devices):
        x, y = (index % COLUMNS) * COLUMN + 40, (index // COLUMNS) * ROW + 80
        known = symbol_pins(symbol)
        missing = set(known) - set(pins) - ({"B"} if symbol.startswith("rppd") else set())
        unknown = set(pins) - set(known)
        if missing or unknown:
            raise SystemExit(f"{cell}.{name}: pins {sorted(missing)} missing, {sorted(unknown)} unknown for {symbol}")
        attributes = " ".join([f"name={name}"] + [f"{key}={value}" for key, value in params.items()])
        lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in pins.items():
            px, py = known[pin]
            lines.append(label(len(lines), x + px, y + py, net, 1 if px > 0 else 0))
        if comment:
            lines.append(f"T {{{comment}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbol(cell, ports):
    left = [port for port in ports if port[1] == "in"]
    right = [port for port in ports if port[1] != "in"]
    height = 20 * max(len(left), len(right)) + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {type=subcircuit", "format=\"@name @pinlist @symname\"",
             "template=\"name=x1\"", "}", "V {}", "S {}", "E {}", f"B 4 -80 -20 80 {height - 20} {{}}",
             f"T {{@symname}} -60 {height - 10} 0 0 0.25 0.25 {{}}", "T {@name} -60 -40 0 0 0.25 0.25 {}"]
    for side, group in ((-1, left), (1, right)):
        for index, (name, kind) in enumerate(group):
            y = 20 * index
            x = side * 100
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={PIN_DIRECTIONS[kind]}}}")
            lines.append(f"L 4 {x} {y} {side * 80} {y} {{}}")
            anchor = -75 if side < 0 else 75
            lines.append(f"T {{{name}}} {anchor} {y - 6} 0 {0 if side < 0 else 1} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(cells):
    for cell in cells:
        ports, devices = parse(HERE / "src" / f"{cell}.dev")
        (HERE / f"{cell}.sch").write_text(schematic(cell, ports, devices))
        (HERE / f"{cell}.sym").write_text(symbol(cell, ports))


if __name__ == "__main__":
    main(sys.argv[1:] or [path.stem for path in sorted((HERE / "src").glob("*.dev"))])
