"""Ring oscillator layout generator."""

import json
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
NSD = (7, 0)
PIN_TEXT = {(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)}
SLICE = "ring_slice"

KLAYOUT = shutil.which(os.environ.get("KLAYOUT", "klayout"))
PDK_ROOT = os.environ.get("PDK_ROOT", "")
pytestmark = pytest.mark.usefixtures("klayout_and_kit")


def generate(netlist, out):
    environment = dict(os.environ, KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
    command = [KLAYOUT, "-zz", "-r", str(SCRIPT), "-rd", f"netlist={netlist}", "-rd", f"out={out}"]
    print("running", " ".join(command))
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def refused(source, out, *words):
    """Run the generator on a netlist that it must refuse, and check the words of its error."""
    result = generate(source, out)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    for word in words:
        assert word in result.stderr
    assert not out.exists()


def top_ports(netlist):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ring_osc"]:
            return set(words[2:])
    raise AssertionError(f"{netlist} has no ring_osc subcircuit")


def read_layout(gds):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def labels(gds):
    layout = read_layout(gds)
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


@pytest.fixture(scope="module")
def drawn(netlist, tmp_path_factory):
    out = tmp_path_factory.mktemp("ring_osc") / "ring_osc.gds"
    result = generate(netlist, out)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return out


def test_layout_has_ports(netlist, drawn):
    assert drawn.exists() and drawn.stat().st_size > 0
    found = labels(drawn)
    print("port labels:", sorted(found), "ports:", sorted(top_ports(netlist)))
    assert top_ports(netlist) <= found


def test_slices_are_mirror_images(drawn):
    layout = read_layout(drawn)
    top = layout.top_cell()
    slices = [instance for instance in top.each_inst() if instance.cell.name == SLICE]
    print("slice placements:", [str(instance.trans) for instance in slices])
    assert len(slices) == 2
    assert slices[0].cell_index == slices[1].cell_index
    assert sorted(instance.trans.is_mirror() for instance in slices) == [False, True]
    assert all(instance.trans.angle == 0 for instance in slices)

    # Check that the two are stacked on one column, apart, and are each other's image about a horizontal line
    lower, upper = sorted((instance.bbox() for instance in slices), key=lambda b: b.bottom)
    assert (lower.left, lower.right) == (upper.left, upper.right)
    assert lower.top <= upper.bottom
    cell = slices[0].cell
    plain, flipped = sorted(slices, key=lambda instance: instance.trans.is_mirror())
    for point in (cell.bbox().p1, cell.bbox().p2):
        a, b = plain.trans * point, flipped.trans * point
        assert a.x == b.x
        assert a.y + b.y == lower.bottom + upper.top


# Rails keep to their own devices, the outputs stay in their halves, and the shared ports leave each
# half by an exit of its own, so that the tracks at the axis carry only what crosses it
def test_slice_tracks(netlist, tmp_path):
    environment = dict(os.environ, KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
    out = tmp_path / "tracks.json"
    command = [KLAYOUT, "-zz", "-r", str(ROOT / "tests" / "slice_tracks.py"), "-rd", f"netlist={netlist}",
               "-rd", f"out={out}", "-rd", f"root={ROOT}"]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    tracks = json.loads(out.read_text())
    nets = tracks["nets"]
    assert tracks["crossing"] == ["ya", "yb"]
    assert not {"vctrl", "vhead", "enh", "eni", "ebuf", "vbn", "sleep"} & set(tracks["reaching"])
    first = min(nets["ya"]["terminals"] + nets["yb"]["terminals"])
    print("rail tracks:", nets["ya"], nets["yb"], "output track:", nets["oa"])
    for rail in ("ya", "yb"):
        assert nets[rail]["span"][0] >= first - 1000
    assert nets["oa"]["span"][1] < tracks["axis"]


# A top with one more port and one more support subcircuit, as the netlist may grow
def test_new_port_and_subcircuit(netlist, tmp_path):
    text = Path(netlist).read_text()
    head = next(line for line in text.splitlines() if line.startswith(".subckt ring_osc "))
    words = head.split()
    grown = text.replace(head, " ".join(words[:3] + ["hold"] + words[3:]))
    grown = grown.replace(".ends\n\n.subckt ring_osc", "\n".join([
        ".ends", "", ".subckt ring_header hold out vdd vss",
        "XP out hold vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1",
        "XN out hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1",
        ".ends", "", ".subckt ring_osc"]), 1)
    grown = grown.replace("Xbias ", "Xheader hold vhb vdd vss ring_header\nXbias ", 1)
    assert grown.count("ring_header") == 2 and "hold sleep" in grown
    source = tmp_path / "grown.spice"
    source.write_text(grown)
    out = tmp_path / "grown.gds"
    result = generate(source, out)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    found = labels(out)
    print("port labels:", sorted(found))
    assert top_ports(source) <= found and "hold" in found
    assert any(cell.name == "ring_header" for cell in read_layout(out).each_cell())


def test_rhigh_is_drawn(netlist, drawn):
    assert " rhigh " in Path(netlist).read_text()
    layout = read_layout(drawn)
    names = sorted({cell.name for cell in layout.each_cell() if cell.name.startswith(("rhigh", "rppd"))})
    print("resistor cells:", names)
    assert any(name.startswith("rhigh") for name in names) and any(name.startswith("rppd") for name in names)
    nsd = layout.find_layer(*NSD)
    assert nsd is not None
    region = layout.top_cell().begin_shapes_rec(nsd)
    assert not region.at_end()


# Stage 2 on a subcircuit of its own, as a sizing change may give it
def test_two_slice_subcircuits(netlist, tmp_path):
    text = Path(netlist).read_text()
    start = text.index(".subckt ring_slice ")
    body = text[start:text.index(".ends", start) + len(".ends")]
    copy = body.replace(".subckt ring_slice ", ".subckt ring_slice_copy ", 1)
    line = next(line for line in text.splitlines() if line.startswith("Xstage2 "))
    source = tmp_path / "two_slices.spice"
    source.write_text(text.replace(body, body + "\n\n" + copy, 1).replace(line, line.replace(" ring_slice", " ring_slice_copy")))
    out = tmp_path / "two_slices.gds"
    result = generate(source, out)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    layout = read_layout(out)
    names = {instance.cell.name for instance in layout.top_cell().each_inst()}
    print("placed cells:", sorted(names))
    assert {"ring_slice", "ring_slice_copy"} <= names


def test_garbled_resistor_kind_fails(netlist, tmp_path):
    text = Path(netlist).read_text()
    line = next(line for line in text.splitlines() if " rhigh " in line)
    source = tmp_path / "garbled_kind.spice"
    source.write_text(text.replace(line, line.replace(" rhigh ", " rhihg "), 1))
    out = tmp_path / "garbled_kind.gds"
    refused(source, out, "rhihg")


def test_unknown_device_fails(tmp_path):
    out = tmp_path / "bad.gds"
    refused(BAD_NETLIST, out, "sg13_hv_nmos")


def test_garbled_resistor_fails(tmp_path):
    out = tmp_path / "garbled.gds"
    refused(GARBLED_RESISTOR, out, "XLP", "bulk")


def test_one_slice_fails(netlist, tmp_path):
    text = Path(netlist).read_text()
    line = next(line for line in text.splitlines() if line.startswith("Xstage2 "))
    source = tmp_path / "one_slice.spice"
    source.write_text(text.replace(line + "\n", ""))
    out = tmp_path / "one_slice.gds"
    refused(source, out, "exactly two ring_slice")


def test_missing_netlist_fails(tmp_path):
    out = tmp_path / "none.gds"
    refused(tmp_path / "absent.spice", out)
