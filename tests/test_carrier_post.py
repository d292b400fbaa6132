"""Carrier bench post-processing tests."""

import math

import numpy as np
import pytest

from albtile.benches import post

import waves

ENABLE = 0.31e-9
DISABLE = 4.31e-9
RECORD = 5.1e-9
EDGES = ["--enable", "0.31n", "--disable", "4.31n"]


def write(path, t, *vectors):
    """One time and value pair per vector, as wrdata writes them."""
    np.savetxt(path, np.column_stack([column for v in vectors for column in (t, v)]), fmt="%.9e")


def record(path, ring, delay=50e-12, decay=40e-12, amplitude=0.1, half=0.0, third=0.0, drive=0.12):
    """A carrier at twice ring, switched on delay after ENABLE and decaying with decay after DISABLE,
    with half-carrier and third-harmonic content given as shares of the carrier."""
    t = waves.times(RECORD, 1e-12, seed=3)
    on = t >= ENABLE + delay
    envelope = np.where(on, 1.0, 0.0) * np.where(t > DISABLE, np.exp(-(t - DISABLE) / decay), 1.0)
    phase = 2 * math.pi * ring * (t - ENABLE - delay)
    carrier = np.sin(2 * phase) + half * np.sin(phase) + third * np.sin(6 * phase)
    output = amplitude * envelope * carrier
    base_i = drive * envelope * np.cos(phase)
    base_q = drive * envelope * np.sin(phase)
    write(path, t, output, base_i, base_q, base_i, base_q)
    return t


def run(capsys, folder, rings, *extra):
    status = post.main(["carrier", "--dir", str(folder), *EDGES, "--rings", ",".join(f"{r:g}" for r in rings), *extra])
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}, output.err


def test_known_content_reads_back(tmp_path, capsys):
    print("carrier with -30 dBc half-carrier and -26 dBc third harmonic")
    record(tmp_path / "startup_0.txt", 1.55e9, half=10 ** (-30 / 20), third=10 ** (-26 / 20))
    status, figures, error = run(capsys, tmp_path, [1.55e9])
    assert status == 0, error
    assert figures["half_carrier_dbc"] == pytest.approx(-30.0, abs=0.1)
    assert figures["h3_dbc"] == pytest.approx(-26.0, abs=0.1)


def test_start_and_stop_by_hand(tmp_path, capsys):
    # The carrier at 3.1 GHz starts at a zero crossing 50 ps after en, so |v| first reaches 0.9 of its
    # peak asin(0.9) / (2 pi 3.1 GHz) = 57.5 ps later; a 40 ps decay crosses 0.1 after 40 ln 10 = 92.1 ps
    record(tmp_path / "startup_0.txt", 1.55e9)
    status, figures, error = run(capsys, tmp_path, [1.55e9])
    assert status == 0, error
    assert figures["t_start_ps"] == pytest.approx(50 + 1e12 * math.asin(0.9) / (2 * math.pi * 3.1e9), abs=1.0)
    assert figures["t_stop_ps"] == pytest.approx(40 * math.log(10), abs=8.0)
    assert figures["vpp_min_mv"] == pytest.approx(200.0, rel=0.01)


@pytest.mark.parametrize("order", [(-40.0, -28.0), (-28.0, -40.0)])
def test_worst_half_carrier_in_either_order(tmp_path, capsys, order):
    for number, (ring, level) in enumerate(zip((1.55e9, 2.45e9), order)):
        record(tmp_path / f"startup_{number}.txt", ring, half=10 ** (level / 20))
    status, figures, error = run(capsys, tmp_path, [1.55e9, 2.45e9])
    assert status == 0, error
    assert figures["half_carrier_dbc"] == pytest.approx(-28.0, abs=0.1)


@pytest.mark.parametrize("order", [(30e-12, 90e-12), (90e-12, 30e-12)])
def test_worst_start_in_either_order(tmp_path, capsys, order):
    for number, (ring, delay) in enumerate(zip((1.55e9, 2.45e9), order)):
        record(tmp_path / f"startup_{number}.txt", ring, delay=delay)
    status, figures, _ = run(capsys, tmp_path, [1.55e9, 2.45e9])
    slow_ring_start = 90 + 1e12 * math.asin(0.9) / (2 * math.pi * 2 * (1.55e9 if order[0] > order[1] else 2.45e9))
    assert status == 0
    assert figures["t_start_ps"] == pytest.approx(slow_ring_start, abs=1.0)


@pytest.mark.parametrize("share, status", [(1.049, 0), (1.051, 1)])
def test_trim_just_inside_and_past_its_tolerance(tmp_path, capsys, share, status):
    record(tmp_path / "startup_0.txt", 1.55e9 * share)
    assert run(capsys, tmp_path, [1.55e9])[0] == status


def test_missing_record_fails(tmp_path, capsys):
    record(tmp_path / "startup_0.txt", 1.55e9)
    status, figures, error = run(capsys, tmp_path, [1.55e9, 2.45e9])
    assert status == 1 and not figures and "missing" in error


def test_stray_record_fails(tmp_path, capsys):
    record(tmp_path / "startup_0.txt", 1.55e9)
    record(tmp_path / "startup_1.txt", 2.45e9)
    status, figures, error = run(capsys, tmp_path, [1.55e9])
    assert status == 1 and not figures and "startup_1" in error


def test_garbled_record_fails(tmp_path, capsys):
    path = tmp_path / "startup_0.txt"
    record(path, 1.55e9)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, figures, _ = run(capsys, tmp_path, [1.55e9])
    assert status == 1 and not figures


def test_record_short_of_columns_fails(tmp_path, capsys):
    t = waves.times(RECORD, 1e-12, seed=3)
    write(tmp_path / "startup_0.txt", t, np.sin(t * 1e10), np.sin(t * 1e10))
    status, figures, error = run(capsys, tmp_path, [1.55e9])
    assert status == 1 and not figures and "columns" in error


def test_carrier_that_never_starts_fails(tmp_path, capsys):
    record(tmp_path / "startup_0.txt", 1.55e9, amplitude=0.0)
    status, figures, _ = run(capsys, tmp_path, [1.55e9])
    assert status == 1 and not figures
