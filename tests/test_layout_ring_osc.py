"""Ring oscillator layout generator."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "albtile" / "layout" / "ring_osc.py"
NETLIST = ROOT / "build" / "netlist" / "ring_osc.spice"
BAD_NETLIST = ROOT / "tests" / "cases" / "ring_osc_unknown_device.spice"
GARBLED_RESISTOR = ROOT / "tests" / "cases" / "ring_osc_garbled_rppd.spice"
PORTS = {"en", "vctrl", "ip", "in", "qp", "qn", "vdd", "vss"}
PIN_TEXT = {(8, 25), (10, 25)}

KLAYOUT = shutil.which(os.environ.get("KLAYOUT", "klayout"))
PDK_ROOT = os.environ.get("PDK_ROOT", "")
pytestmark = pytest.mark.usefixtures("klayout_and_kit")


def generate(netlist, out):
    environment = dict(os.environ, KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
    command = [KLAYOUT, "-zz", "-r", str(SCRIPT), "-rd", f"netlist={netlist}", "-rd", f"out={out}"]
    print("running", " ".join(command))
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def labels(gds):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in PIN_TEXT:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.exists():
        print("building the schematic")
        subprocess.run([sys.executable, "-m", "albtile.sizing"], cwd=ROOT, check=True)
        subprocess.run([sys.executable, "-m", "albtile.netlist"], cwd=ROOT, check=True)
    return NETLIST


def test_layout_has_ports(netlist, tmp_path):
    out = tmp_path / "ring_osc.gds"
    result = generate(netlist, out)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert out.exists() and out.stat().st_size > 0
    found = labels(out)
    print("port labels:", sorted(found))
    assert PORTS <= found


def test_unknown_device_fails(tmp_path):
    out = tmp_path / "bad.gds"
    result = generate(BAD_NETLIST, out)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "sg13_hv_nmos" in result.stderr
    assert not out.exists()


def test_garbled_resistor_fails(tmp_path):
    out = tmp_path / "garbled.gds"
    result = generate(GARBLED_RESISTOR, out)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "XLP" in result.stderr and "bulk" in result.stderr
    assert not out.exists()


def test_missing_netlist_fails(tmp_path):
    out = tmp_path / "none.gds"
    result = generate(tmp_path / "absent.spice", out)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert not out.exists()
