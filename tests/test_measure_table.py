import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ("ac", "noise", "sparams", "startup", "tone", "iip3", "loop", "input", "tank", "mirror", "isolation", "pad",
           "reference", "enable")


# HELPERS
def write_table(path, columns):
    """Write a table the way wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def run_script(name, folder=None, env=None):
    command = [sys.executable, str(ROOT / "measure" / f"{name}.py")]
    if folder is not None:
        command.append(str(folder))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, **(env or {})}, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.split()
        assert equals == "="
        values[name] = float(number)
    return values


def assert_fails(result, text):
    assert result.returncode != 0
    assert result.stdout == ""
    assert text in result.stderr


def replace_line(path, number, text):
    lines = Path(path).read_text().splitlines()
    lines[number] = text
    Path(path).write_text("\n".join(lines) + "\n")


def write_raw(path, vectors):
    """Write a real ASCII rawfile the way ngspice's write does, the scale first."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: * test", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def noise_columns(frequency):
    frequency = np.asarray(frequency, dtype=float)
    return {"frequency": frequency, "inoise": np.full_like(frequency, 1e-9), "onoise": np.full_like(frequency, 1e-8)}


def noise_parts(frequency, gates):
    """Device noise as the noise deck writes it: two gate resistances of total gates V/rtHz and a drain source."""
    frequency = np.asarray(frequency, dtype=float)
    return {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-8),
            "onoise_n.xdut.x1.nsg13_lv_nmos_rgate": np.full_like(frequency, gates * 0.6),
            "onoise_n.xdut.x2.nsg13_lv_nmos_rgate": np.full_like(frequency, gates * 0.8),
            "onoise_n.xdut.x1.nsg13_lv_nmos_idid": np.full_like(frequency, 5e-9)}


def noise_bands(folder):
    frequency = np.linspace(1.1e9, 1.7e9, 601)
    for band in ("l2", "l1", "l5"):
        write_table(folder / f"noise_{band}.dat", noise_columns(frequency))
        write_raw(folder / f"noise_{band}.raw", noise_parts(frequency, 2e-9))


# EMPTY FOLDER
@pytest.mark.parametrize("name", SCRIPTS)
def test_missing_file_fails(tmp_path, name):
    assert_fails(run_script(name, tmp_path), "file not found")


def test_missing_folder_fails(tmp_path):
    assert_fails(run_script("noise", tmp_path / "absent"), "folder not found")


# FOLDER CHOICE
def test_folder_from_environment(tmp_path):
    noise_bands(tmp_path)
    assert set(figures(run_script("noise", env={"SIGNOFF_DIR": str(tmp_path)}))) == {"nf_l2_db", "rg_share_l2_pct", "nf_l1_db", "rg_share_l1_pct", "nf_l5_db", "rg_share_l5_pct"}


def test_folder_defaults_to_working_directory(tmp_path):
    noise_bands(tmp_path)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "noise.py")], cwd=tmp_path,
                            capture_output=True, text=True, env=env, timeout=120)
    assert figures(result)["nf_l2_db"] > 0


# BAD RECORDS
@pytest.mark.parametrize("line, text", [
    (5, "garbage"),
    (5, " 1.2e9 zz 1e-8"),
    (5, " 1.2e9"),
    (5, " 1.2e9 1e-9 1e-8 3"),
    (5, " 1.2e9 nan 1e-8"),
    (0, " frequency inoise_spectrum onoise"),
    (0, " time inoise onoise"),
])
def test_bad_record_fails(tmp_path, line, text):
    noise_bands(tmp_path)
    replace_line(tmp_path / "noise_l1.dat", line, text)
    result = run_script("noise", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "noise_l1.dat" in result.stderr


def test_reversed_sweep_fails(tmp_path):
    noise_bands(tmp_path)
    write_table(tmp_path / "noise_l2.dat", noise_columns(np.linspace(1.7e9, 1.1e9, 601)))
    assert_fails(run_script("noise", tmp_path), "not increasing")


def test_single_row_fails(tmp_path):
    noise_bands(tmp_path)
    write_table(tmp_path / "noise_l2.dat", noise_columns([1.2276e9]))
    assert_fails(run_script("noise", tmp_path), "at least 2")
