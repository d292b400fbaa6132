"""Bench post-processing tests."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

from albtile.benches import post

import waves

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
ENABLE = 1e-9
DISABLE = 6e-9
RECORD = 7e-9
EDGES = ("--enable", "1n", "--disable", "6n")
FIGURES = ["t_start_ps", "t_stop_ps", "swing_min_mv", "swing_max_mv", "balance", "half_carrier_dbc", "h3_dbc"]


class Wave(NamedTuple):
    """A cosine switched on delay after ENABLE and decaying with decay after DISABLE."""

    delay: float
    decay: float
    amplitude: float
    offset: float = 0.0
    detune: float = 1.0


class Ring(NamedTuple):
    frequency: float
    output_i: Wave
    output_q: Wave
    base_i: Wave
    base_q: Wave


def times(stop, step=1e-12, seed=2):
    return waves.times(stop, step, seed)


def write(path, t, *vectors):
    """One time and value pair per vector, as wrdata writes them."""
    np.savetxt(path, np.column_stack([column for v in vectors for column in (t, v)]), fmt="%.9e")


def run(capsys, monkeypatch, folder, *argv):
    """Exit status, figures and other stdout lines of one post run in folder."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(list(argv))
    output = capsys.readouterr()
    lines = output.out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)

    # Echo the run for the failure report
    print(f"post {' '.join(argv)}: status {status}")
    print(output.out + output.err, end="")
    return status, figures, [line for line in lines if " = " not in line], output.err


def tuning_folder(folder, points):
    """One tuning_K.txt per (vctrl, frequency, amplitude, harmonic), with vctrl as the second vector."""
    t = times(5e-9)
    for number, (vctrl, frequency, amplitude, harmonic) in enumerate(points):
        phase = 2 * math.pi * frequency * t
        v = amplitude * (np.sin(phase) + harmonic * np.sin(2 * phase))
        np.savetxt(folder / f"tuning_{number}.txt", np.column_stack([t, v, t, np.full_like(t, vctrl)]))
    return folder


def waveform(t, frequency, wave):
    on = t >= ENABLE + wave.delay
    envelope = np.where(t < DISABLE, 1.0, np.exp(-(t - DISABLE) / wave.decay))
    phase = 2 * math.pi * frequency * wave.detune * (t - ENABLE - wave.delay)
    v = np.where(on, wave.amplitude * np.cos(phase), 0.0) * envelope
    return v + np.where(t >= DISABLE, wave.offset, 0.0)


def startup_folder(folder, rings):
    """startup_K.txt per ring: the I and Q outputs, then the I and Q bases."""
    t = times(RECORD, seed=3)
    for number, ring in enumerate(rings):
        vectors = [waveform(t, ring.frequency, wave) for wave in ring[1:]]
        write(folder / f"startup_{number}.txt", t, *vectors)
    return folder


def targets(rings):
    return ",".join(f"{ring.frequency:.6g}" for ring in rings)


def swapped(ring):
    return Ring(ring.frequency, ring.output_q, ring.output_i, ring.base_q, ring.base_i)


def progress(lines):
    """Channel label and start, stop and base swing of each progress line."""
    found = {}
    for line in lines:
        match = re.match(r"(ring \d+ [IQ]): .* start (\S+) ps, stop (\S+) ps, .* base (\S+) mV", line)
        if match:
            found[match[1]] = tuple(float(value) for value in match.groups()[1:])
    return found


SWEEP = [(0.1, 2.9e9, 0.3, 0.0), (0.2, 3.3e9, 0.3, 0.0), (0.3, 3.8e9, 0.02, 0.0), (0.4, 4.2e9, 0.3, 0.0),
         (0.5, 4.6e9, 0.25, 0.0), (0.6, 5.0e9, 0.3, 0.0), (0.7, 5.3e9, 0.3, 0.8)]

# Latest start at ring 1 Q, latest stop at ring 2 I, least swing at ring 1 Q, greatest at ring 2 I
RINGS = [
    Ring(1.55e9, Wave(120e-12, 60e-12, 0.30), Wave(90e-12, 70e-12, 0.28), Wave(0.0, 50e-12, 0.080),
         Wave(20e-12, 50e-12, 0.075)),
    Ring(1.7472e9, Wave(40e-12, 80e-12, 0.31), Wave(150e-12, 50e-12, 0.29), Wave(10e-12, 50e-12, 0.095),
         Wave(0.0, 50e-12, 0.052)),
    Ring(2.45e9, Wave(0.0, 110e-12, 0.27), Wave(30e-12, 90e-12, 0.30), Wave(0.0, 50e-12, 0.130),
         Wave(30e-12, 50e-12, 0.100)),
]
TARGETS = targets(RINGS)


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
@pytest.mark.parametrize("swap", [False, True], ids=["worst_q", "worst_i"])
@pytest.mark.parametrize("flip", [False, True], ids=["files_forward", "files_reversed"])
def test_startup_prints_the_worst(tmp_path, capsys, monkeypatch, flip, swap):
    rings = [swapped(ring) for ring in RINGS] if swap else list(RINGS)
    if flip:
        rings = rings[::-1]
    folder = startup_folder(tmp_path, rings)
    status, figures, lines, _ = run(capsys, monkeypatch, folder, "startup", *EDGES, "--rings", targets(rings))
    assert status == 0
    assert list(figures) == FIGURES
    assert float(figures["t_start_ps"]) == pytest.approx(150, abs=2)
    assert float(figures["t_stop_ps"]) == pytest.approx(110 * math.log(10), abs=3)
    assert float(figures["swing_min_mv"]) == pytest.approx(52, abs=0.5)
    assert float(figures["swing_max_mv"]) == pytest.approx(130, abs=0.5)

    # Check the progress lines and where the worst figures came from
    middle = 1
    last = 0 if flip else 2
    first_channel, second_channel = ("I", "Q") if swap else ("Q", "I")
    channels = progress(lines)
    assert list(channels) == [f"ring {number} {channel}" for number in range(3) for channel in "IQ"]
    assert max(channels, key=lambda name: channels[name][0]) == f"ring {middle} {first_channel}"
    assert max(channels, key=lambda name: channels[name][1]) == f"ring {last} {second_channel}"
    assert min(channels, key=lambda name: channels[name][2]) == f"ring {middle} {first_channel}"
    assert max(channels, key=lambda name: channels[name][2]) == f"ring {last} {second_channel}"
    assert all("1.747 GHz" in line for line in lines if line.startswith(f"ring {middle} "))


def test_startup_swing_is_the_base_amplitude(tmp_path, capsys, monkeypatch):
    t = times(RECORD, seed=3)
    frequency = 1.7472e9
    enabled = (t >= ENABLE) & (t < DISABLE)
    phase = 2 * math.pi * frequency * (t - ENABLE)
    output = waveform(t, frequency, Wave(0.0, 60e-12, 0.3))
    base_i = np.where(enabled, 0.060 * np.sin(phase), 0.0)
    base_q = np.where(enabled, 0.090 * np.cos(phase), 0.0)
    write(tmp_path / "startup_0.txt", t, output, output, base_i, base_q)
    status, figures, _, _ = run(capsys, monkeypatch, tmp_path, "startup", *EDGES, "--rings", "1.7472e9")
    assert status == 0

    # The swing is the amplitude, not the peak-to-peak
    assert float(figures["swing_min_mv"]) == pytest.approx(60.0, abs=0.5)
    assert float(figures["swing_max_mv"]) == pytest.approx(90.0, abs=0.5)


def test_startup_dc_offset_prints_no_figure(tmp_path, capsys, monkeypatch):
    rings = list(RINGS)
    rings[1] = rings[1]._replace(output_q=rings[1].output_q._replace(offset=0.05))
    folder = startup_folder(tmp_path, rings)
    status, figures, _, error = run(capsys, monkeypatch, folder, "startup", *EDGES, "--rings", TARGETS)
    assert status == 1
    assert figures == {}
    assert "end of the record" in error


def test_startup_missing_ring(tmp_path, capsys, monkeypatch):
    folder = startup_folder(tmp_path, RINGS[:2])
    status, figures, _, error = run(capsys, monkeypatch, folder, "startup", *EDGES, "--rings", TARGETS)
    assert status == 1 and figures == {} and "startup_2.txt is missing" in error


def test_startup_refuses_a_file_without_a_ring(tmp_path, capsys, monkeypatch):
    folder = startup_folder(tmp_path, RINGS)
    two = ",".join(TARGETS.split(",")[:2])
    status, figures, _, error = run(capsys, monkeypatch, folder, "startup", *EDGES, "--rings", two)
    assert status == 1 and figures == {} and "startup_2.txt has no ring frequency" in error


@pytest.mark.parametrize(
    "kept, message",
    [([0, 1], "has 2 columns, at least 8 needed"), ([0, 1, 2, 3, 4, 5], "has 6 columns, at least 8 needed"),
     ("shifted", "vector 4 has its own time column")],
    ids=["old_two_columns", "six_columns", "own_time"],
)
def test_startup_refuses_a_short_file(tmp_path, capsys, monkeypatch, kept, message):
    folder = startup_folder(tmp_path, RINGS)
    target = folder / "startup_1.txt"
    data = np.loadtxt(target)
    if kept == "shifted":
        data[:, 6] += 0.5e-12
    else:
        data = data[:, kept]
    np.savetxt(target, data, fmt="%.9e")
    status, figures, _, error = run(capsys, monkeypatch, folder, "startup", *EDGES, "--rings", TARGETS)
    assert status == 1 and figures == {} and message in error


@pytest.mark.parametrize("edges", [("--enable", "6n", "--disable", "1n"), ("--enable", "1n", "--disable", "8n")],
                         ids=["reversed", "past_the_end"])
def test_startup_edges_outside_the_record(tmp_path, capsys, monkeypatch, edges):
    folder = startup_folder(tmp_path, RINGS)
    status, figures, _, error = run(capsys, monkeypatch, folder, "startup", *edges, "--rings", TARGETS)
    assert status == 1 and figures == {} and "not in order" in error


@pytest.mark.parametrize(
    "tolerance, scale, passes",
    [(None, 1.045, True), (None, 1.055, False), (None, 0.955, True), (None, 0.945, False),
     ("0.1", 1.095, True), ("0.1", 1.105, False), ("0.1", 0.905, True), ("0.1", 0.895, False)],
)
def test_startup_ring_near_the_tolerance(tmp_path, capsys, monkeypatch, tolerance, scale, passes):
    rings = list(RINGS)
    rings[2] = rings[2]._replace(frequency=rings[2].frequency * scale)
    folder = startup_folder(tmp_path, rings)
    options = ("--tolerance", tolerance) if tolerance else ()
    status, figures, _, error = run(capsys, monkeypatch, folder, "startup", *EDGES, "--rings", TARGETS, *options)
    assert (status == 0) == passes
    if passes:
        assert list(figures) == FIGURES
    else:
        assert figures == {} and "ring 2 I runs at" in error and "ring 2 Q runs at" in error
        assert "not 2.450 GHz" in error


def test_startup_names_the_channel_that_missed(tmp_path, capsys, monkeypatch):
    rings = list(RINGS)
    rings[1] = rings[1]._replace(output_q=rings[1].output_q._replace(detune=1.07))
    folder = startup_folder(tmp_path, rings)
    status, figures, _, error = run(capsys, monkeypatch, folder, "startup", *EDGES, "--rings", TARGETS)
    assert status == 1 and figures == {}
    assert "ring 1 Q runs at" in error
    assert "ring 1 I" not in error


@pytest.mark.parametrize("value", ["", ",", "x", "0", "-1.55e9", "1.55e9,x,2.45e9", "1.55e9,0,2.45e9", "1.55e9,"])
def test_garbled_ring_option_exits(capsys, value):
    # The = form keeps argparse from taking a negative value for an option
    with pytest.raises(SystemExit) as stop:
        post.main(["startup", *EDGES, f"--rings={value}"])
    error = capsys.readouterr().err
    print(error, end="")
    assert stop.value.code == 2 and "argument --rings" in error


@pytest.mark.parametrize("value", ["0", "1", "x", "-0.05", "nan", ""])
def test_garbled_tolerance_option_exits(capsys, value):
    with pytest.raises(SystemExit) as stop:
        post.main(["startup", *EDGES, "--rings", TARGETS, f"--tolerance={value}"])
    error = capsys.readouterr().err
    print(error, end="")
    assert stop.value.code == 2 and "argument --tolerance" in error


@pytest.mark.parametrize("option", ["--carriers", None], ids=["old_carriers", "no_rings"])
def test_startup_needs_rings(capsys, option):
    argv = ["startup", *EDGES] + ([option, TARGETS] if option else [])
    with pytest.raises(SystemExit) as stop:
        post.main(argv)
    error = capsys.readouterr().err
    print(error, end="")
    assert stop.value.code == 2 and "required: --rings" in error


# Doubler model on the bases
class Drive(NamedTuple):
    """Quadrature sines on the bases while enabled, Q smaller than I by balance, with an offset on I."""

    frequency: float
    amplitude: float
    balance: float = 1.0
    offset: float = 0.0


def doubler_folder(folder, drives):
    """startup_K.txt per drive, with clean cosines at the outputs."""
    t = times(RECORD, seed=3)
    enabled = (t >= ENABLE) & (t < DISABLE)
    for number, drive in enumerate(drives):
        output = waveform(t, drive.frequency, Wave(0.0, 60e-12, 0.3))
        phase = 2 * math.pi * drive.frequency * (t - ENABLE)
        base_i = np.where(enabled, drive.amplitude * np.cos(phase) + drive.offset, 0.0)
        base_q = np.where(enabled, drive.amplitude / drive.balance * np.sin(phase), 0.0)
        write(folder / f"startup_{number}.txt", t, output, output, base_i, base_q)
    return folder


def models(lines):
    """Balance, half-carrier and third harmonic of each ring's doubler line."""
    found = []
    for line in lines:
        match = re.match(r"ring (\d+) doubler: .* balance (\S+), half-carrier (\S+) dBc, third harmonic (\S+) dBc", line)
        if match:
            assert int(match[1]) == len(found)
            found.append(tuple(float(value) for value in match.groups()[1:]))
    return found


def readable(balance, drive):
    """True when balance is the drive's with I at its positive or its negative peak.

    The steady amplitude is the median half-cycle extremum, so an offset on I reads as one polarity's peak.
    """
    return any(balance == pytest.approx((drive.amplitude + sign * drive.offset) / drive.amplitude * drive.balance,
                                        abs=0.002) for sign in (1, -1))


# Worst balance and half-carrier at the soft unbalanced drive, worst third harmonic at the hard one
HARD = Drive(1.55e9, 0.160, 1.02, 0.5e-3)
SOFT = Drive(2.45e9, 0.100, 1.08, 3e-3)


@pytest.mark.parametrize("order", [1, -1], ids=["hard_first", "soft_first"])
def test_startup_doubler_worst(tmp_path, capsys, monkeypatch, order):
    drives = [HARD, SOFT][::order]
    folder = doubler_folder(tmp_path, drives)
    status, figures, lines, _ = run(capsys, monkeypatch, folder, "startup", *EDGES, "--rings", targets(drives))
    assert status == 0
    assert list(figures) == FIGURES

    # Check each ring's line, then where the worst came from
    hard, soft = models(lines)[::order]
    assert readable(hard[0], HARD) and readable(soft[0], SOFT)
    assert hard[1] < -45 and -30 < soft[1] < -25
    assert hard[2] == pytest.approx(-24.3, abs=0.5) and soft[2] < -30
    assert float(figures["balance"]) == soft[0]
    assert float(figures["half_carrier_dbc"]) == soft[1]
    assert float(figures["h3_dbc"]) == hard[2]


def test_startup_doubler_balance_either_way(tmp_path, capsys, monkeypatch):
    drives = [Drive(1.55e9, 0.120, 1.06), Drive(2.45e9, 0.120, 1 / 1.04)]
    folder = doubler_folder(tmp_path, drives)
    status, figures, lines, _ = run(capsys, monkeypatch, folder, "startup", *EDGES, "--rings", targets(drives))
    assert status == 0
    assert [found[0] for found in models(lines)] == pytest.approx([1.06, 1.04], abs=0.003)
    assert float(figures["balance"]) == pytest.approx(1.06, abs=0.003)


@pytest.mark.parametrize("damage, message",
                         [("garbled", "not numeric"), ("nan", "not finite"), ("flat", "half cycles"),
                          ("in_phase", "carrier is zero"), ("short", "at least")])
def test_startup_doubler_refuses_damage(tmp_path, capsys, monkeypatch, damage, message):
    drives = [Drive(1.55e9, 0.120), Drive(2.45e9, 0.120)]
    folder = doubler_folder(tmp_path, drives)
    target = folder / "startup_1.txt"
    edges = EDGES
    data = np.loadtxt(target)
    if damage == "garbled":
        lines = target.read_text().splitlines()
        lines[300] = lines[300].replace("e", "x", 1)
        target.write_text("\n".join(lines) + "\n")
    elif damage == "nan":
        data[3000, 7] = np.nan
        np.savetxt(target, data, fmt="%.9e")
    elif damage == "flat":
        data[:, 7] = 0.0
        np.savetxt(target, data, fmt="%.9e")
    elif damage == "in_phase":
        data[:, 7] = data[:, 5]
        np.savetxt(target, data, fmt="%.9e")
    elif damage == "short":
        edges = ("--enable", "1n", "--disable", "2.2n")
    status, figures, _, error = run(capsys, monkeypatch, folder, "startup", *edges, "--rings", targets(drives))
    assert status == 1 and figures == {}
    assert message in error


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
    folder = startup_folder(tmp_path, RINGS)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "albtile.benches.post", "startup", *EDGES, "--rings", TARGETS, "--tolerance", "0.05"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line] == FIGURES
    assert [line.split(":")[0] for line in result.stdout.splitlines() if line.startswith("ring ")] == [
        f"ring {number} {channel}" for number in range(3) for channel in ("I", "Q", "doubler")]
