import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


# HELPERS
def write_gds(path, shapes, name="cell"):
    """shapes: (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    top = layout.create_cell(name)
    for layer, *box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1), ("Cont", x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def run_rules(*paths):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)


def line_of(result, cell, rule):
    return next(line for line in result.stdout.splitlines() if line.startswith(f"{cell}: {rule} "))


# LU.b
@pytest.mark.parametrize("gap, passes", [(19.0, True), (21.0, False)])
def test_substrate_tie_distance(tmp_path, gap, passes):
    # The far corner of the N+ area lies gap um from the tie's near edge.
    path = write_gds(tmp_path / "tie.gds", [("Activ", 0, 0, 2, 1), *tie(-gap + 2 - 1, 0)])
    result = run_rules(path)
    assert line_of(result, "cell", "LU.b") == f"cell: LU.b farthest N+ {gap:.3f} um from a substrate tie (at most 20)"
    assert (result.returncode == 0) == passes
    assert ("violation: cell: LU.b" in result.stdout) != passes


def test_diagonal_tie_distance_is_euclidean(tmp_path):
    path = write_gds(tmp_path / "tie.gds", [("Activ", 0, 0, 1, 1), *tie(-13, -13)])
    distance = float(line_of(run_rules(path), "cell", "LU.b").split()[4])
    assert distance == pytest.approx(12 * 2**0.5 + 1 * 2**0.5, abs=0.01)


def test_nplus_inside_a_well_needs_no_tie(tmp_path):
    path = write_gds(tmp_path / "well.gds", [("Activ", 0, 0, 2, 1), ("NWell", -1, -1, 3, 2), *tie(40, 0)])
    result = run_rules(path)
    assert result.returncode == 0
    assert line_of(result, "cell", "LU.b") == "cell: LU.b no N+ area outside a well"


def test_uncontacted_tie_is_no_tie(tmp_path):
    shapes = [("Activ", 0, 0, 2, 1), ("Activ", 4, 0, 5, 1), ("pSD", 3.9, -0.1, 5.1, 1.1)]
    result = run_rules(write_gds(tmp_path / "open.gds", shapes))
    assert result.returncode == 1
    assert "violation: cell: LU.b N+ area outside a well with no substrate tie" in result.stdout


# WIDE-LINE SPACING
@pytest.mark.parametrize("layer, width, run, space", [("Metal1", 0.5, 2, 0.22), ("Metal2", 0.5, 2, 0.24),
                                                      ("Metal5", 0.5, 2, 0.24), ("Metal3", 12, 12, 0.6),
                                                      ("TopMetal2", 6, 60, 5.0)])
@pytest.mark.parametrize("inside", [0.0, 0.01])
def test_space_beside_wide_line(tmp_path, layer, width, run, space, inside):
    gap = space - inside
    shapes = [(layer, 0, 0, width, run), (layer, width + gap, 0, width + gap + 0.2, run)]
    result = run_rules(write_gds(tmp_path / "space.gds", shapes))
    margin = f"{-inside:+.3f}" if inside else "+0.000"
    assert line_of(result, "cell", layer).startswith(f"cell: {layer} least margin {margin} um ({gap:.3f} um")
    assert (result.returncode == 0) == (inside == 0)


@pytest.mark.parametrize("first", ["limit", "inside"])
def test_worst_pair_wins_in_either_order(tmp_path, first):
    pairs = {"limit": 0.24, "inside": 0.23}
    order = [first, *(name for name in pairs if name != first)]
    shapes = []
    for row, name in enumerate(order):
        shapes += [("Metal2", 0, 10 * row, 1, 10 * row + 3), ("Metal2", 1 + pairs[name], 10 * row, 1.5 + pairs[name], 10 * row + 3)]
    result = run_rules(write_gds(tmp_path / "pairs.gds", shapes))
    assert result.returncode == 1
    assert line_of(result, "cell", "Metal2").startswith("cell: Metal2 least margin -0.010 um (0.230 um")
    assert result.stdout.count("violation: cell: Metal2") == 1


def test_narrow_line_and_short_run_are_not_wide_spacing(tmp_path):
    shapes = [("Metal2", 0, 0, 0.39, 5), ("Metal2", 0.59, 0, 0.79, 5),  # width not above 0.39
              ("Metal2", 10, 0, 11, 1), ("Metal2", 11.21, 0, 11.41, 1)]  # run not above 1
    result = run_rules(write_gds(tmp_path / "narrow.gds", shapes))
    assert result.returncode == 0, result.stdout
    assert line_of(result, "cell", "Metal2") == "cell: Metal2 no wide line within 1 um of its rule"


def test_worst_over_several_layouts(tmp_path):
    good = write_gds(tmp_path / "good.gds", [("Metal2", 0, 0, 1, 3), ("Metal2", 1.3, 0, 1.5, 3)], "good")
    bad = write_gds(tmp_path / "bad.gds", [("Metal2", 0, 0, 1, 3), ("Metal2", 1.2, 0, 1.4, 3)], "bad")
    for order in ((good, bad), (bad, good)):
        result = run_rules(*order)
        assert result.returncode == 1
        assert result.stdout.splitlines()[-1] == "rules: 2 layouts, 1 violations"


# INPUTS
def test_missing_layout_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "file not found" in result.stderr


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    result = run_rules(path)
    assert result.returncode == 1
    assert "unreadable" in result.stderr


def test_no_layout_given_fails():
    assert run_rules().returncode == 2
