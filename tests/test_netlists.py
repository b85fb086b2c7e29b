import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["lna_input", "lna_tank", "bias_mirror", "bias_ref", "rfin_pad", "src_pad"]


def test_no_multiplier_on_own_subcircuits():
    own = set(CELLS) | {"lna_core", "klaro_lna", "board", "bond_wire", "tank_inductor", "mixer_gm"}
    files = [ROOT / "design" / "lna_core.spice", ROOT / "design" / "klaro_lna.spice", ROOT / "model" / "klaro_lna.spice"]
    files += sorted((ROOT / "benches").rglob("*.sp*"))
    files += [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    for path in files:
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0][0] not in "xX":
                continue
            model = next((word for word in words[1:] if "=" not in word and word in own), None)
            if model and any(word.lower().startswith("m=") for word in words):
                pytest.fail(f"{path.name}: {line}")
            if not model and any(word.lower().startswith("m=") and word != "m=1" for word in words):
                pytest.fail(f"{path.name}: kit device with a multiplier: {line}")


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_names_every_net(cell):
    text = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
    assert f"\n.subckt {cell} " in text
    nodes = [word for line in text.splitlines() if line[:1] in "xX" for word in line.split()[1:] if "=" not in word]
    assert nodes and not [node for node in nodes if re.fullmatch(r"(?i)net\d+", node)]
