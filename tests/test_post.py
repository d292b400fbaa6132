"""Bench post-processing tests."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from albtile.benches import post

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
ENABLE = 1e-9
DISABLE = 3e-9


def times(stop, step=1e-12, seed=2):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(1.2 * stop / step)) * step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def write(path, t, v):
    np.savetxt(path, np.column_stack((t, v)), fmt="%.9e")


def run(capsys, monkeypatch, folder, *argv):
    """Exit status, figures and other stdout lines of one post run in folder."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(list(argv))
    output = capsys.readouterr()
    lines = output.out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    return status, figures, [line for line in lines if " = " not in line], output.err


def tuning_folder(folder, points):
    """One tuning_K.txt per (vctrl, frequency, amplitude, harmonic), with vctrl as the second vector."""
    t = times(5e-9)
    for number, (vctrl, frequency, amplitude, harmonic) in enumerate(points):
        phase = 2 * math.pi * frequency * t
        v = amplitude * (np.sin(phase) + harmonic * np.sin(2 * phase))
        np.savetxt(folder / f"tuning_{number}.txt", np.column_stack([t, v, t, np.full_like(t, vctrl)]))
    return folder


def startup_folder(folder, carriers):
    """startup_K.txt, one per (frequency, delay, decay, offset)."""
    t = times(5e-9, seed=3)
    for number, (frequency, delay, decay, offset) in enumerate(carriers):
        on = t >= ENABLE + delay
        envelope = np.where(t < DISABLE, 1.0, np.exp(-(t - DISABLE) / decay))
        v = np.where(on, 0.3 * np.cos(2 * math.pi * frequency * (t - ENABLE - delay)), 0.0) * envelope
        write(folder / f"startup_{number}.txt", t, v + np.where(t >= DISABLE, offset, 0.0))
    return folder


SWEEP = [(0.1, 2.9e9, 0.3, 0.0), (0.2, 3.3e9, 0.3, 0.0), (0.3, 3.8e9, 0.02, 0.0), (0.4, 4.2e9, 0.3, 0.0),
         (0.5, 4.6e9, 0.25, 0.0), (0.6, 5.0e9, 0.3, 0.0), (0.7, 5.3e9, 0.3, 0.8)]
CARRIERS = [(3.1e9, 120e-12, 60e-12, 0.0), (3.4944e9, 40e-12, 90e-12, 0.0), (4.9e9, 0.0, 50e-12, 0.0)]


# Tuning
def test_tuning_prints_the_range(tmp_path, capsys, monkeypatch):
    folder = tuning_folder(tmp_path, SWEEP)
    status, figures, lines, _ = run(capsys, monkeypatch, folder, "tuning", "--from", "1.5n")
    assert status == 0
    assert figures == {"fmin_ghz": "4.200", "fmax_ghz": "5.000", "vpp_min_mv": "500.0"}

    # Check the per-point lines
    assert len([line for line in lines if line.startswith("point ")]) == len(SWEEP)
    assert "under 0.100 Vpp" in lines[2]
    assert "not oscillating" in lines[6] and "spectrum" in lines[6]
    assert lines[-1] == "range: vctrl 0.400 V to 0.600 V, 3 of 7 points"


def test_tuning_min_vpp_option(tmp_path, capsys, monkeypatch):
    folder = tuning_folder(tmp_path, SWEEP)
    status, figures, _, _ = run(capsys, monkeypatch, folder, "tuning", "--min-vpp", "10m")
    assert status == 0
    assert figures == {"fmin_ghz": "2.900", "fmax_ghz": "5.000", "vpp_min_mv": "40.0"}


@pytest.mark.parametrize(
    "damage, message",
    [("missing", "does not follow"), ("empty", "empty"), ("garbled", "not numeric"), ("nan", "not finite"),
     ("extra", "does not follow"), ("dead", "no tuning point oscillates"), ("drift", "not constant"),
     ("one_vector", "at least 4 needed"), ("none", "at least 2 needed")],
)
def test_tuning_refuses_damage(tmp_path, capsys, monkeypatch, damage, message):
    folder = tuning_folder(tmp_path, SWEEP)
    target = folder / "tuning_3.txt"
    if damage == "missing":
        target.unlink()
    elif damage == "empty":
        target.write_text("")
    elif damage == "garbled":
        shutil.copy(CASES / "wrdata_header.txt", target)
    elif damage == "nan":
        lines = target.read_text().splitlines()
        fields = lines[40].split()
        lines[40] = " ".join([fields[0], "nan"] + fields[2:])
        target.write_text("\n".join(lines) + "\n")
    elif damage == "extra":
        shutil.copy(target, folder / "tuning_9.txt")
    elif damage == "dead":
        tuning_folder(tmp_path, [(point[0], point[1], 0.001, 0.0) for point in SWEEP])
    elif damage == "drift":
        data = np.loadtxt(target)
        data[50:, 3] += 0.01
        np.savetxt(target, data)
    elif damage == "one_vector":
        np.savetxt(target, np.loadtxt(target)[:, :2])
    elif damage == "none":
        for path in folder.glob("tuning_*.txt"):
            path.unlink()
    status, figures, _, error = run(capsys, monkeypatch, folder, "tuning")
    assert status == 1
    assert figures == {}
    assert message in error


# Startup
@pytest.mark.parametrize("flip", [False, True], ids=["start_first", "start_last"])
def test_startup_prints_the_worst(tmp_path, capsys, monkeypatch, flip):
    carriers = [(3.1e9, 120e-12, 60e-12, 0.0), (3.4944e9, 40e-12, 80e-12, 0.0), (4.9e9, 0.0, 110e-12, 0.0)]
    if flip:
        carriers = carriers[::-1]
    folder = startup_folder(tmp_path, carriers)
    status, figures, lines, _ = run(capsys, monkeypatch, folder, "startup", "--enable", "1n", "--disable", "3e-9")
    assert status == 0
    assert set(figures) == {"t_start_ps", "t_stop_ps", "vpp_steady_mv"}
    assert float(figures["t_start_ps"]) == pytest.approx(120, abs=2)
    assert float(figures["t_stop_ps"]) == pytest.approx(110 * math.log(10), abs=3)
    assert float(figures["vpp_steady_mv"]) == pytest.approx(600, abs=1)
    assert [line.split(":")[0] for line in lines] == ["carrier 0", "carrier 1", "carrier 2"]
    assert "3.494 GHz" in lines[1]


def test_startup_dc_offset_prints_no_figure(tmp_path, capsys, monkeypatch):
    carriers = list(CARRIERS)
    carriers[1] = (3.4944e9, 40e-12, 90e-12, 0.05)
    folder = startup_folder(tmp_path, carriers)
    status, figures, _, error = run(capsys, monkeypatch, folder, "startup", "--enable", "1n", "--disable", "3n")
    assert status == 1
    assert figures == {}
    assert "end of the record" in error


def test_startup_missing_carrier(tmp_path, capsys, monkeypatch):
    folder = startup_folder(tmp_path, CARRIERS[:2])
    status, figures, _, error = run(capsys, monkeypatch, folder, "startup", "--enable", "1n", "--disable", "3n")
    assert status == 1 and figures == {} and "startup_2.txt is missing" in error


def test_startup_edges_outside_the_record(tmp_path, capsys, monkeypatch):
    folder = startup_folder(tmp_path, CARRIERS)
    status, figures, _, error = run(capsys, monkeypatch, folder, "startup", "--enable", "3n", "--disable", "1n")
    assert status == 1 and figures == {} and "not in order" in error


TARGETS = "3.1e9,3.4944e9,4.9e9"


def test_startup_holds_the_trimmed_carriers(tmp_path, capsys, monkeypatch):
    folder = startup_folder(tmp_path, CARRIERS)
    status, figures, _, _ = run(capsys, monkeypatch, folder, "startup", "--enable", "1n", "--disable", "3n",
                                "--carriers", TARGETS)
    assert status == 0 and set(figures) == {"t_start_ps", "t_stop_ps", "vpp_steady_mv"}


@pytest.mark.parametrize("scale, passes", [(1.045, True), (1.055, False), (0.955, True), (0.945, False)])
def test_startup_carrier_just_past_the_tolerance(tmp_path, capsys, monkeypatch, scale, passes):
    carriers = list(CARRIERS)
    carriers[2] = (4.9e9 * scale,) + tuple(carriers[2][1:])
    folder = startup_folder(tmp_path, carriers)
    status, figures, _, error = run(capsys, monkeypatch, folder, "startup", "--enable", "1n", "--disable", "3n",
                                    "--carriers", TARGETS)
    assert (status == 0) == passes
    if not passes:
        assert figures == {} and "carrier 2 runs at" in error


@pytest.mark.parametrize("value", ["3.1e9,4.9e9", "3.1e9,x,4.9e9", "3.1e9,0,4.9e9"])
def test_garbled_carrier_option_exits(value):
    with pytest.raises(SystemExit) as stop:
        post.main(["startup", "--enable", "1n", "--disable", "3n", "--carriers", value])
    assert stop.value.code == 2


# Options and folder
@pytest.mark.parametrize("value", ["1.5x", "abc", "1.5nn", ""])
def test_garbled_time_option_exits(value):
    with pytest.raises(SystemExit) as stop:
        post.main(["tuning", "--from", value])
    assert stop.value.code == 2


def test_folder_from_dir_option(tmp_path, capsys, monkeypatch):
    folder = tuning_folder(tmp_path, SWEEP)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["tuning", "--dir", str(folder)]) == 0
    assert "fmin_ghz = 4.200" in capsys.readouterr().out


def test_signoff_dir_comes_first(tmp_path, capsys, monkeypatch):
    folder = tuning_folder(tmp_path, SWEEP)
    status, figures, _, _ = run(capsys, monkeypatch, folder, "tuning", "--dir", str(tmp_path / "elsewhere"))
    assert status == 0 and figures["fmax_ghz"] == "5.000"


def test_no_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["tuning"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_line(tmp_path):
    folder = startup_folder(tmp_path, CARRIERS)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "albtile.benches.post", "startup", "--enable", "1n", "--disable", "3n"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line] == [
        "t_start_ps", "t_stop_ps", "vpp_steady_mv"]
