"""HBT pair generator."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from albtile import kit
from albtile.layout import spice
from albtile.primitives import hbt_rows

import hbt_layout

CASES = ROOT / "tests" / "cases"
PORTS = {"c1": kit.METAL3, "c2": kit.METAL3, "b1": kit.METAL3, "b2": kit.METAL3, "e": kit.METAL2, "vss": kit.METAL1}
PAIR = hbt_rows.KINDS["hbt_pair"]
PAIR_PORTS = ["c1", "c2", "b1", "b2", "e", "vss"]

needs_klayout = pytest.mark.usefixtures("klayout_and_kit")
generate, read, shapes = hbt_layout.generate, hbt_layout.read, hbt_layout.shapes


def bipolar(name, collector, base, emitter, nx=3):
    return spice.Bipolar(name, "npn13G2", collector, base, emitter, "vss", nx)


def pair(count, nx=3):
    devices = [bipolar("XD1", "vss", "vss", "vss", nx)]
    devices += [bipolar(f"XA{k + 1}", "c1", "b1", "e", nx) for k in range(count)]
    devices += [bipolar(f"XB{k + 1}", "c2", "b2", "e", nx) for k in range(count)]
    return devices + [bipolar("XD2", "vss", "vss", "vss", nx)]


# Row order, without the kit

@pytest.mark.parametrize("count,order", [
    (2, "XD1 XA1 XB1 XB2 XA2 XD2"),
    (4, "XD1 XA1 XB1 XB2 XA2 XA3 XB3 XB4 XA4 XD2"),
])
def test_row_order(count, order):
    rows = hbt_rows.arrange(pair(count), PAIR, PAIR_PORTS).rows
    row = " ".join(slot.device.name for slot in rows[0])
    print(f"{count} a side: {row}")
    assert len(rows) == 1
    assert row == order


def test_track_order_is_mirror_symmetric():
    arrangement = hbt_rows.arrange(pair(4), PAIR, PAIR_PORTS)
    print("collector tracks", arrangement.collector_stack, "base tracks", arrangement.base_stack)
    assert arrangement.collector_stack == ["c1", "c2", "c2", "c1"]
    assert arrangement.base_stack == ["b1", "b2", "b2", "b1"]

    # Each side's instances alternate between its near and far track
    row = arrangement.rows[0][1:-1]
    for side, near, far in ((0, 0, 3), (1, 1, 2)):
        collector = [slot.collector_track for slot in row if slot.phase == side]
        base = [slot.base_track for slot in row if slot.phase == side]
        print(f"side {side}: collector tracks {collector}, base tracks {base}")
        assert collector == base == [near, far] * 2


@pytest.mark.parametrize("devices,message", [
    (pair(3), "even count"),
    (pair(2)[:-2] + pair(2)[-1:], "unequal sides"),
    (pair(2)[1:], "1 dummies"),
    (pair(2)[:4] + [bipolar("XB2", "c2", "b1", "e")] + pair(2)[-1:], "more than one base net"),
    ([bipolar("XX", "c3", "b1", "e")] + pair(2), "neither"),
    (pair(2, nx=11), "Nx must lie"),
])
def test_arrange_refuses(devices, message):
    with pytest.raises(hbt_rows.ArrangementError, match=message) as error:
        hbt_rows.arrange(devices, PAIR, PAIR_PORTS)
    print("refused:", error.value)


def test_long_pair_needs_a_multiple_of_four():
    # Six a side of Nx=3 make a row of 133 um, just past the limit, and three a row cannot be common-centroid
    with pytest.raises(hbt_rows.ArrangementError, match="multiple of 4") as error:
        hbt_rows.arrange(pair(6, nx=3), PAIR, PAIR_PORTS)
    print("refused:", error.value)
    devices = pair(8, nx=3)
    devices += [bipolar(f"XD{k}", "vss", "vss", "vss") for k in (3, 4)]
    assert len(hbt_rows.arrange(devices, PAIR, PAIR_PORTS).rows) == 2


def test_netlist_reads_bipolars():
    ports, devices = spice.read(CASES / "hbt_pair.spice", "hbt_pair", bipolar=True)
    print("ports:", ports, "devices:", [d.name for d in devices])
    assert ports == ["c1", "c2", "b1", "b2", "e", "vss"]
    assert [d.nx for d in devices] == [3] * 6
    assert devices[1] == spice.Bipolar("XA1", "npn13G2", "c1", "b1", "e", "vss", 3)


def test_row_netlist_still_refuses_bipolars():
    with pytest.raises(spice.NetlistError, match="npn13G2"):
        spice.read(CASES / "hbt_pair.spice", "hbt_pair")


# Drawn pair

@needs_klayout
@pytest.mark.parametrize("case,count,nx,order", [
    ("hbt_pair.spice", 6, 3, "XD1 XA1 XB1 XB2 XA2 XD2"),
    ("hbt_pair_four.spice", 10, 2, "XD1 XA1 XB1 XB2 XA2 XA3 XB3 XB4 XA4 XD2"),
])
def test_pair_is_drawn(case, count, nx, order, tmp_path):
    out = tmp_path / "hbt_pair.gds"
    result = generate(CASES / case, out)
    assert result.returncode == 0
    assert f"{count} npn13G2 with Nx={nx} in the row {order}" in result.stdout
    assert re.search(r"[\d.]+ x [\d.]+ um = [\d.]+ um2", result.stdout)
    layout, top = read(out)

    # Count devices and emitters
    devices = [inst for inst in top.each_inst() if inst.cell.name.startswith("npn13G2")]
    emitters = shapes(layout, top, kit.EMWIND).merged().count()
    print(f"{len(devices)} devices, {emitters} emitter windows")
    assert len(devices) == count
    assert emitters == count * nx

    hbt_layout.check_labels(layout, top, PORTS)
    hbt_layout.check_boundary(layout, top)


@needs_klayout
def test_drawn_tracks_are_mirror_symmetric(tmp_path):
    out = tmp_path / "hbt_pair.gds"
    assert generate(CASES / "hbt_pair_four.spice", out).returncode == 0
    plan, risers, tracks = hbt_layout.measure(out, CASES / "hbt_pair_four.spice", "hbt_pair")

    # Read the tracks upwards: the base stack below the row, then the collector stack above it
    nets = hbt_layout.track_nets(risers)
    print("tracks from the bottom:", " ".join(nets.values()))
    assert list(nets) == list(range(len(tracks)))
    assert list(nets.values()) == ["b1", "b2", "b2", "b1", "c1", "c2", "c2", "c1"]

    # Check each net alternates between its two tracks along the row, and each side's risers add up alike
    hbt_layout.check_alternation(plan, risers)
    summed = hbt_layout.totals(risers)
    print("riser totals by side (nm):", summed)
    assert len(summed) == 2 and len(set(summed.values())) == 1


@needs_klayout
@pytest.mark.parametrize("case,words", [
    ("hbt_pair_odd.spice", ["3 devices per side", "even count"]),
    ("hbt_pair_unequal.spice", ["unequal sides"]),
    ("hbt_pair_mos.spice", ["XM2", "npn13G2", "nmos"]),
    ("absent.spice", ["absent.spice"]),
])
def test_bad_netlist_fails(case, words, tmp_path):
    out = tmp_path / "bad.gds"
    result = generate(CASES / case, out)
    assert result.returncode != 0
    assert "hbt_pair: error:" in result.stderr
    for word in words:
        assert word in result.stderr
    assert not out.exists()
