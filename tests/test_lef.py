import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30}
LABEL = 25


# HELPERS
def write_gds(path, shapes, labels, parts=()):
    """shapes and parts: (layer, x1, y1, x2, y2) in um, parts in a subcell placed at the origin; labels: (net, layer, x, y)."""
    layout = db.Layout()
    top = layout.create_cell("block")
    for layer, *box in shapes:
        top.shapes(layout.layer(LAYERS[layer], 0)).insert(db.DBox(*box))
    if parts:
        part = layout.create_cell("part")
        for layer, *box in parts:
            part.shapes(layout.layer(LAYERS[layer], 0)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(part.cell_index(), db.DTrans()))
    for net, layer, x, y in labels:
        top.shapes(layout.layer(LAYERS[layer], LABEL)).insert(db.DText(net, x, y))
    layout.write(str(path))
    return path


def run_lef(source, target):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "lef.py"), str(source), str(target)],
                          capture_output=True, text=True, timeout=120)


def read_lef(path):
    """{'SIZE': (w, h), 'PIN name': {'DIRECTION': ..., 'USE': ..., layer: [rect, ...]}, 'OBS': {layer: [rect, ...]}}."""
    found, section, layer = {}, None, None
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "SIZE":
            found["SIZE"] = (float(words[1]), float(words[3]))
        elif words[0] in ("CLASS", "ORIGIN", "MACRO") and section is None:
            found[words[0]] = " ".join(words[1:])
        elif words[0] == "PIN":
            section = found.setdefault(f"PIN {words[1]}", {})
        elif words[0] == "OBS":
            section = found.setdefault("OBS", {})
        elif words[0] in ("DIRECTION", "USE"):
            section[words[0]] = words[1]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            section.setdefault(layer, []).append(tuple(map(float, words[1:5])))
        elif words[0] == "END" and len(words) == 2 and words[1] != "LIBRARY" and f"PIN {words[1]}" in found:
            section = None
    return found


def inside(rect, rects):
    x1, y1, x2, y2 = rect
    return any(a <= x1 and b <= y1 and c >= x2 and d >= y2 for a, b, c, d in rects)


@pytest.fixture
def block(tmp_path):
    # BAND's metal is a top-cell box joined to a subcell's box, VDD one box, and two unlabelled wires.
    shapes = [("Metal2", 0, 4, 2, 6), ("Metal3", 18, 4, 20, 6), ("Metal1", 5, 5, 15, 6), ("Metal2", 8, 0, 10, 2),
              ("Metal1", 0, 9, 20, 10)]
    parts = [("Metal2", 2, 4, 6, 6)]
    labels = [("BAND", "Metal2", 0.5, 5), ("VDD", "Metal3", 19, 5)]
    return write_gds(tmp_path / "block.gds", shapes, labels, parts)


# ABSTRACT
def test_macro_size_and_class(tmp_path, block):
    result = run_lef(block, tmp_path / "block.lef")
    assert result.returncode == 0, result.stderr
    lef = read_lef(tmp_path / "block.lef")
    assert lef["MACRO"] == "block"
    assert lef["CLASS"] == "BLOCK"
    assert lef["ORIGIN"] == "0 0"
    assert lef["SIZE"] == (20, 10)


def test_pins_on_labelled_metal(tmp_path, block):
    run_lef(block, tmp_path / "block.lef")
    lef = read_lef(tmp_path / "block.lef")
    assert sorted(key for key in lef if key.startswith("PIN")) == ["PIN BAND", "PIN VDD"]
    assert lef["PIN BAND"] == {"DIRECTION": "INPUT", "USE": "SIGNAL", "Metal2": [(0, 4, 6, 6)]}
    assert lef["PIN VDD"] == {"DIRECTION": "INOUT", "USE": "POWER", "Metal3": [(18, 4, 20, 6)]}


def test_other_metal_is_obstruction(tmp_path, block):
    run_lef(block, tmp_path / "block.lef")
    obstruction = read_lef(tmp_path / "block.lef")["OBS"]
    assert inside((5, 5, 15, 6), obstruction["Metal1"])
    assert inside((0, 9, 20, 10), obstruction["Metal1"])
    assert inside((8, 0, 10, 2), obstruction["Metal2"])
    assert "Metal3" not in obstruction
    # The obstruction keeps a space clear of the pins on their own layer.
    assert all(x1 >= 6.21 or y2 <= 3.79 for x1, y1, x2, y2 in obstruction["Metal2"])


def test_two_labels_of_one_net_make_two_ports(tmp_path):
    shapes = [("Metal3", 0, 0, 2, 2), ("Metal3", 10, 0, 12, 2)]
    labels = [("VSS", "Metal3", 1, 1), ("VSS", "Metal3", 11, 1)]
    run_lef(write_gds(tmp_path / "vss.gds", shapes, labels), tmp_path / "vss.lef")
    text = (tmp_path / "vss.lef").read_text()
    assert len(re.findall(r"^\s*PIN VSS$", text, re.M)) == 1
    assert len(re.findall(r"^\s*PORT$", text, re.M)) == 2
    assert read_lef(tmp_path / "vss.lef")["PIN VSS"]["USE"] == "GROUND"


# ERRORS
def test_unlabelled_layout_fails(tmp_path):
    path = write_gds(tmp_path / "bare.gds", [("Metal1", 0, 0, 5, 5)], [])
    result = run_lef(path, tmp_path / "bare.lef")
    assert result.returncode != 0
    assert "no port label" in result.stderr
    assert not (tmp_path / "bare.lef").exists()


def test_label_off_metal_fails(tmp_path):
    path = write_gds(tmp_path / "off.gds", [("Metal1", 0, 0, 5, 5)], [("EN", "Metal2", 1, 1)])
    result = run_lef(path, tmp_path / "off.lef")
    assert result.returncode != 0
    assert "lies on no Metal2 shape" in result.stderr


def test_missing_layout_fails(tmp_path):
    result = run_lef(tmp_path / "none.gds", tmp_path / "none.lef")
    assert result.returncode != 0
    assert "no layout at" in result.stderr
    assert not (tmp_path / "none.lef").exists()
