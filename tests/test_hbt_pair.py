"""HBT pair generator."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from albtile import kit
from albtile.layout import spice
from albtile.primitives import hbt_pair

SCRIPT = ROOT / "albtile" / "primitives" / "hbt_pair.py"
CASES = ROOT / "tests" / "cases"
PORTS = {"c1": kit.METAL3, "c2": kit.METAL3, "b1": kit.METAL3, "b2": kit.METAL3, "e": kit.METAL2, "vss": kit.METAL1}
TEXT_OF = {kit.METAL1: kit.METAL1_TEXT, kit.METAL2: kit.METAL2_TEXT, kit.METAL3: kit.METAL3_TEXT}

KLAYOUT = shutil.which(os.environ.get("KLAYOUT", "klayout"))
PDK_ROOT = os.environ.get("PDK_ROOT", "")
needs_klayout = pytest.mark.usefixtures("klayout_and_kit")


def generate(netlist, out):
    environment = dict(os.environ, KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
    command = [KLAYOUT, "-zz", "-r", str(SCRIPT), "-rd", f"netlist={netlist}", "-rd", f"out={out}"]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def shapes(layout, cell, number, recursive=True):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index) if recursive else cell.shapes(index))


def texts(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return {}
    return {s.text.string: s.text.trans.disp for s in cell.shapes(index).each() if s.is_text()}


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
    row = " ".join(d.name for d in hbt_pair.arrange(pair(count), ("c1", "c2"), "vss"))
    print(f"{count} a side: {row}")
    assert row == order


@pytest.mark.parametrize("devices,message", [
    (pair(3), "even count"),
    (pair(2)[:-2] + pair(2)[-1:], "unequal sides"),
    (pair(2)[1:], "1 dummies"),
    (pair(2)[:4] + [bipolar("XB2", "c2", "b1", "e")] + pair(2)[-1:], "more than one base net"),
    ([bipolar("XX", "c3", "b1", "e")] + pair(2), "neither"),
    (pair(2, nx=11), "Nx must lie"),
])
def test_arrange_refuses(devices, message):
    with pytest.raises(hbt_pair.PairError, match=message) as error:
        hbt_pair.arrange(devices, ("c1", "c2"), "vss")
    print("refused:", error.value)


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

    # Check each port label sits on its metal
    for port, metal in PORTS.items():
        spots = texts(layout, top, TEXT_OF[metal])
        assert port in spots, f"no {port} label"
        drawn = shapes(layout, top, metal).merged()
        assert drawn.interacting(db.Region(db.Box(spots[port], spots[port]).enlarged(1, 1))).count() == 1, port
        print(f"{port} labelled at {spots[port]}")

    # Check the boundary holds everything
    boundary = shapes(layout, top, kit.PR_BOUNDARY, recursive=False)
    assert boundary.count() == 1
    others = db.Box()
    for index in layout.layer_indexes():
        if (layout.get_info(index).layer, layout.get_info(index).datatype) != kit.PR_BOUNDARY:
            others += top.bbox_per_layer(index)
    print("boundary", boundary.bbox(), "drawing", others)
    assert boundary.bbox().contains(others.p1) and boundary.bbox().contains(others.p2)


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
