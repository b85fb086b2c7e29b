import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["lna_input", "lna_tank", "bias_mirror", "bias_ref"]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_typed_out_from_its_device_list(cell, tmp_path):
    sys.path.insert(0, str(ROOT / "design"))
    import schematics

    ports, devices = schematics.parse(ROOT / "design" / "src" / f"{cell}.dev")
    assert (ROOT / "design" / f"{cell}.sch").read_text() == schematics.schematic(cell, ports, devices)
    assert (ROOT / "design" / f"{cell}.sym").read_text() == schematics.symbol(cell, ports)


def test_no_multiplier_on_own_subcircuits():
    own = set(CELLS) | {"lna_core", "klaro_lna", "board", "tank_inductor", "mixer_gm"}
    files = [ROOT / "design" / "lna_core.spice", ROOT / "design" / "klaro_lna.spice", *sorted((ROOT / "benches").glob("*.sp*"))]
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


def test_unknown_pin_is_refused(tmp_path):
    source = tmp_path / "bad.dev"
    source.write_text("ports A:in VSS:io\nM1 sg13_lv_nmos D=A G=A S=VSS B=VSS X=A w=1u l=0.13u ng=1\n")
    result = subprocess.run([sys.executable, "-c", f"import sys; sys.path.insert(0, '{ROOT / 'design'}'); import schematics; "
                             f"from pathlib import Path; p, d = schematics.parse(Path('{source}')); schematics.schematic('bad', p, d)"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown" in result.stderr + result.stdout
