"""Array tiler."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from albtile import kit
from albtile.compiler.__main__ import plan as plan_of
from albtile.compiler.maps import read_map
from albtile.compiler.units import SizingError

TILER = ROOT / "albtile" / "compiler" / "tiler.py"
PLANS = ROOT / "tests" / "cases" / "plans"
WORK = re.compile(r"work: (\d+) tiles, (\d+) straps, (\d+) Via1, (\d+) Via2, (\d+) tracks, (\d+) columns, "
                  r"(\d+) mesh straps, (\d+) Via3, (\d+) Via4, (\d+) buses, (\d+) Metal5 pads, (\d+) TopVia1")
WORK_KEYS = ("tiles", "straps", "via1", "via2", "tracks", "columns", "mesh", "via3", "via4", "buses", "pads", "top_vias")
PINS_PER_TILE = 7
BUS = re.compile(r"(top|bottom) bus (\w+) ([\d.]+) um on (\w+)(, labelled)?")
QUIET = {"tail", "dump", "vss"}

# Work allowed for each tile, and for each row, track and column beyond it
VIA_ARRAY_MAX = 9
WORK_PER_TILE_MAX = 25

# The mesh adds to each tile at most a 2 x 2 Via3 array on the tail and dump tracks and a 2 x 1 on
# the vss track (10 cuts), and a pair of Via4 cuts a tile row on each of the three labelled buses
# (6). Its straps, the unlabelled bus and the ring stacks grow with the columns, not the tiles.
VIA3_PER_TILE_MAX = 10
VIA4_PER_TILE_MAX = 6
STRAP_WORK_PER_TILE = VIA3_PER_TILE_MAX + VIA4_PER_TILE_MAX

# The TopMetal1 buses add nothing per tile. Each labelled bus takes a Metal5 pad and at most a
# 3 x 3 TopVia1 array from every strap of its net, so they grow with the tile columns.
TOP_VIA_ARRAY_MAX = 9

# Bus sizing: TopMetal1 sheet of the kit's typical extraction and its least width
SHEET_OHM = 0.018
TOP_WIDTH_UM = 1.64

# Routing layers, bottom up, and the pin text that names a net
ROUTING = (kit.METAL1, kit.VIA1, kit.METAL2, kit.VIA2, kit.METAL3, kit.VIA3, kit.METAL4, kit.VIA4, kit.METAL5,
           kit.TOPVIA1, kit.TOPMETAL1)
TEXTS = ((kit.METAL2, kit.METAL2_TEXT), (kit.TOPMETAL1, kit.TOPMETAL1_TEXT))


def compile_plan(plan, out):
    klayout = shutil.which(os.environ.get("KLAYOUT", "klayout"))
    pdk_root = os.environ.get("PDK_ROOT", "")
    assert klayout, "klayout is not on the PATH"
    assert Path(pdk_root, "ihp-sg13g2", "libs.tech", "klayout").is_dir(), f"PDK_ROOT={pdk_root!r} holds no ihp-sg13g2 kit"
    # Give each run its own temporary folder, where the kit's PCells write files of fixed names
    environment = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(Path(out).parent))
    command = [klayout, "-zz", "-r", str(TILER), *(["-rd", f"plan={plan}"] if plan else []), "-rd", f"out={out}"]
    print("running", " ".join(command))
    started = time.perf_counter()
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    print(result.stdout, result.stderr)
    print(f"tiler took {time.perf_counter() - started:.1f} s (for information only)")
    return result


def work(stdout):
    found = WORK.search(stdout)
    assert found, "no work line"
    return dict(zip(WORK_KEYS, map(int, found.groups())))


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def region(layout, cell, number):
    index = layout.find_layer(*number)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return {}
    return {s.text.string: s.text.trans.disp for s in cell.shapes(index).each() if s.is_text()}


def nets(layout, cell):
    """Trace the routing layers from Metal1 to TopMetal1; return a probe that names the net at a point."""
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {number: tracer.make_layer(layout.layer(*number), f"{number[0]}_{number[1]}") for number in ROUTING}
    for number in ROUTING:
        tracer.connect(layers[number])
    for lower, upper in zip(ROUTING, ROUTING[1:]):
        tracer.connect(layers[lower], layers[upper])
    for metal, text in TEXTS:
        tracer.connect(layers[metal], tracer.make_text_layer(layout.layer(*text), f"{text[0]}_{text[1]}"))
    tracer.extract_netlist()

    def probe(number, point):
        net = tracer.probe_net(layers[number], point)
        return net.expanded_name() if net else None
    return probe


def by_net(layout, cell, number, probe):
    """The layer's merged shapes as boxes, grouped by the net at each one's centre."""
    found = {}
    for polygon in region(layout, cell, number).each():
        edge = polygon.bbox()
        found.setdefault(probe(number, edge.center()), []).append(edge)
    return found


def pitch_of(stdout):
    return round(float(re.search(r"pitch ([\d.]+) x", stdout)[1]) * 1000)


def centre_line(top, stdout):
    """The x of the array's vertical centre line, from the tile origins and the pitch."""
    xs = [i.trans.disp.x for i in top.each_inst() if i.cell.name == "current_cell"]
    return (min(xs) + max(xs) + pitch_of(stdout)) / 2


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """Compile a test plan once for the module; return its plan, tiler output, layout and top cell."""
    done = {}

    def compile_once(name):
        if name not in done:
            out = tmp_path_factory.mktemp(name.removesuffix(".json")) / "array.gds"
            result = compile_plan(PLANS / name, out)
            assert result.returncode == 0
            done[name] = (json.loads((PLANS / name).read_text()), result.stdout, *read(out))
        return done[name]
    return compile_once


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    out = tmp_path_factory.mktemp("small") / "dac_small.gds"
    result = compile_plan(PLANS / "dac_4x4.json", out)
    assert result.returncode == 0
    return json.loads((PLANS / "dac_4x4.json").read_text()), result.stdout, *read(out)


def test_one_unit_instance_per_tile(small):
    plan, _, layout, top = small
    units = [i for i in top.each_inst() if i.cell.name == "current_cell"]
    tiles = sum(len(row) for row in plan["grid"])
    print(f"{len(units)} current_cell instances for {tiles} tiles")
    assert len(units) == tiles
    assert len({(i.trans.disp.x, i.trans.disp.y) for i in units}) == tiles


def test_a_label_per_port_on_its_column_or_bus(small):
    plan, _, layout, top = small
    for metal, text, ports in ((kit.METAL2, kit.METAL2_TEXT, [p for p in plan["ports"] if p not in plan["straps"]]),
                               (kit.TOPMETAL1, kit.TOPMETAL1_TEXT, plan["straps"])):
        found = labels(layout, top, text)
        shapes = region(layout, top, metal)
        print(f"labels on {metal}:", sorted(found))
        assert sorted(found) == sorted(ports)
        for port, point in found.items():
            assert shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count() == 1, port


def test_a_strap_for_each_strapped_net_over_every_tile_column(small):
    plan, stdout, layout, top = small
    probe = nets(layout, top)
    columns = len(plan["grid"][0])
    named = {}
    for strap in region(layout, top, kit.METAL4).each():
        named.setdefault(probe(kit.METAL4, strap.bbox().center()), []).append(strap.bbox())
    print({net: [b.left for b in boxes] for net, boxes in named.items()})
    assert sorted(named) == sorted(plan["straps"])

    # Every tile column holds one strap of each net, the straps apart by the wide Metal4 space
    pitch = pitch_of(stdout)
    for boxes in named.values():
        first = min(b.left for b in boxes)
        assert sorted((b.left - first) / pitch for b in boxes) == list(range(columns))
    metal4 = region(layout, top, kit.METAL4)
    assert metal4.space_check(240).is_empty()
    assert metal4.width_check(200).is_empty()
    assert abs(metal4.bbox().center().x - centre_line(top, stdout)) <= 5


def test_buses_take_only_their_own_straps(small):
    plan, stdout, layout, top = small
    probe = nets(layout, top)
    middle = centre_line(top, stdout)
    tiles = region(layout, top, kit.GATPOLY).bbox()
    sides = {}
    pads = []
    for number, name in ((kit.METAL5, "metal5"), (kit.TOPMETAL1, "topmetal1")):
        for net, edges in by_net(layout, top, number, probe).items():
            for edge in edges:
                assert edge.bottom > tiles.top or edge.top < tiles.bottom
                if edge.width() < tiles.width() / 2:
                    pads.append((net, edge))
                    continue
                sides.setdefault(net, []).append(("top" if edge.bottom > tiles.top else "bottom", name))
                assert abs(edge.center().x - middle) <= 5
    print("buses:", sides)
    assert {net: sorted(found) for net, found in sides.items()} == {
        "tail": [("top", "topmetal1")], "dump": [("bottom", "topmetal1")],
        "vss": [("bottom", "topmetal1"), ("top", "metal5")]}

    # Every Metal5 pad lies under a TopMetal1 bus of its own net, one for each strap and labelled bus
    assert pads and all(net == probe(kit.TOPMETAL1, edge.center()) for net, edge in pads)
    assert len(pads) == len(plan["straps"]) * len(plan["grid"][0])

    # A Via4 cut joins a strap only to a bus or pad of the strap's own net, and a TopVia1 cut a pad
    # only to its own bus
    for cut_layer, lower, upper in ((kit.VIA4, kit.METAL4, kit.METAL5), (kit.TOPVIA1, kit.METAL5, kit.TOPMETAL1)):
        cuts = list(region(layout, top, cut_layer).each())
        assert cuts
        for cut in cuts:
            centre = cut.bbox().center()
            assert probe(lower, centre) == probe(upper, centre)

    # Join the vss mesh to the ring, and label each labelled bus at its centre, vss on the bottom bus
    ring = [p for p in region(layout, top, kit.METAL1).each() if p.holes() == 1]
    assert len(ring) == 1
    assert probe(kit.METAL1, ring[0].bbox().p1 + db.Vector(10, 10)) == "vss"
    found = labels(layout, top, kit.TOPMETAL1_TEXT)
    for port, point in found.items():
        assert abs(point.x - middle) <= 5, port
    assert found["vss"].y < tiles.bottom


def test_boundary_and_ring(small):
    _, stdout, layout, top = small
    boundary = region(layout, top, kit.PR_BOUNDARY)
    assert boundary.count() == 1 and boundary.bbox() == top.bbox()
    ring = [p for p in (region(layout, top, kit.ACTIV) & region(layout, top, kit.PSD)).each() if p.holes() == 1]
    assert len(ring) == 1
    units = region(layout, top, kit.GATPOLY)
    assert units.inside(db.Region(db.Polygon(list(ring[0].each_point_hole(0))))).count() == units.count()
    size = re.search(r"row tracks, \d+ columns, ([\d.]+) x ([\d.]+) um = ([\d.]+) um2", stdout)
    assert size, "no size line"
    assert float(size[1]) == pytest.approx(top.bbox().width() / 1000, abs=0.01)
    assert float(size[2]) == pytest.approx(top.bbox().height() / 1000, abs=0.01)


def test_top_grid_row_is_drawn_at_the_top(small):
    plan, stdout, layout, top = small
    assert re.search(r"row 4/4 drawn", stdout)

    # bit0 is placed in the second grid row only, so its one track, which ends at its column, lies in the upper half
    column = labels(layout, top, kit.METAL2_TEXT)["bit0"].x
    ends = [p.bbox() for p in region(layout, top, kit.METAL3).each() if p.bbox().right == column + kit.VIA_PAD]
    middle = top.bbox().center().y
    print(f"bit0 column at {column}, its tracks at {[b.center().y for b in ends]}, middle {middle}")
    assert len(ends) == 1
    assert ends[0].center().y > middle


def test_mirror_plan(tmp_path):
    result = compile_plan(PLANS / "mirror.json", tmp_path / "mirror_array.gds")
    assert result.returncode == 0
    layout, top = read(tmp_path / "mirror_array.gds")
    assert top.name == "mirror_array"
    found = labels(layout, top, kit.METAL2_TEXT)
    assert sorted(found) == ["bias", "vdd", "vss"]
    done = work(result.stdout)
    assert done["tiles"] == 30
    assert done["mesh"] == done["via3"] == done["via4"] == done["buses"] == done["pads"] == done["top_vias"] == 0
    for number in (kit.METAL4, kit.METAL5, kit.TOPMETAL1):
        assert region(layout, top, number).is_empty()

    # The gate line's column lies left of the array, the others right of it
    tiles = region(layout, top, kit.GATPOLY).bbox()
    assert found["bias"].x < tiles.left
    assert found["vdd"].x > tiles.right and found["vss"].x > tiles.right


def test_second_size(tmp_path):
    result = compile_plan(PLANS / "dac_4x4_second_size.json", tmp_path / "dac_small.gds")
    assert result.returncode == 0
    assert re.search(r"unit current_cell pitch 6\.\d\d x", result.stdout)


def test_work_stays_within_a_bound_per_tile(compiled):
    plan, stdout, *_ = compiled("dac_16x16.json")
    done = work(stdout)
    rows, columns, tiles = len(plan["grid"]), len(plan["grid"][0]), sum(len(row) for row in plan["grid"])
    nets = len({net for entry in plan["legend"].values() for net in entry["nets"].values()} | {plan["substrate"]})
    straps = len(plan["straps"])
    total = sum(value for key, value in done.items() if key != "tiles")
    print(f"{done}; {total / tiles:.1f} drawing steps a tile")
    assert done["tiles"] == tiles == 256
    assert done["straps"] == PINS_PER_TILE * tiles
    assert done["via1"] <= PINS_PER_TILE * tiles + VIA_ARRAY_MAX * (rows + 2 * columns)
    assert done["tracks"] <= nets * rows
    assert done["via2"] <= PINS_PER_TILE * tiles + VIA_ARRAY_MAX * (done["tracks"] + 2 * columns)
    assert done["columns"] == nets - straps
    assert done["mesh"] == straps * columns
    assert done["via3"] <= VIA3_PER_TILE_MAX * tiles + VIA_ARRAY_MAX * 2 * columns
    assert done["via4"] <= VIA4_PER_TILE_MAX * tiles + VIA_ARRAY_MAX * columns
    assert done["buses"] == straps + 1
    assert done["pads"] == straps * columns
    assert done["top_vias"] <= TOP_VIA_ARRAY_MAX * done["pads"]
    assert total <= (WORK_PER_TILE_MAX + STRAP_WORK_PER_TILE) * tiles + (1 + TOP_VIA_ARRAY_MAX) * straps * columns


@pytest.mark.parametrize("name", ["dac_18x18.json", "dac_18x18_double_current.json"])
def test_labelled_buses_drop_about_a_millivolt(compiled, name):
    plan, stdout, layout, top = compiled(name)
    length = region(layout, top, kit.TOPMETAL1).bbox().width() / 1000
    active = sum(1 for row in plan["grid"] for symbol in row if not plan["legend"][symbol]["dummy"])
    strap = float(re.search(r"straps of ([\d.]+) um", stdout)[1])
    buses = BUS.findall(stdout)
    assert len(buses) == 4
    for side, net, width, layer, labelled in buses:
        drop = active * plan["unit_ua"] * 1e-6 * SHEET_OHM * length / float(width) / 8
        print(f"{side} bus {net} on {layer}: {width} um, {drop * 1e3:.2f} mV from its centre to its ends")
        if labelled:
            assert layer == "topmetal1", net
            assert drop <= 1.0e-3, net
            assert drop >= 0.9e-3 or float(width) == TOP_WIDTH_UM, net
        else:
            assert layer == "metal5" and float(width) == strap, net


def test_buses_widen_with_the_unit_current(compiled):
    widths = [{net: float(width) for _, net, width, _, labelled in BUS.findall(compiled(name)[1]) if labelled}
              for name in ("dac_18x18.json", "dac_18x18_double_current.json")]
    print("labelled bus widths at 42.6 and 85.2 uA:", widths)
    for net in ("tail", "dump", "vss"):
        assert widths[1][net] > widths[0][net]


@pytest.mark.parametrize("name", ["dac_18x18.json", "dac_16x16.json"])
def test_gate_line_tracks_lie_between_quiet_tracks(compiled, name):
    plan, _, layout, top = compiled(name)
    probe = nets(layout, top)
    tracks = [(net, edge) for net, edges in by_net(layout, top, kit.METAL3, probe).items() for edge in edges
              if edge.width() > edge.height()]

    def neighbours(edge):
        """The nearest track below and above that shares some of the edge's run."""
        beside = [(n, e) for n, e in tracks if e.left < edge.right and edge.left < e.right and e != edge]
        below = max((t for t in beside if t[1].top <= edge.bottom), key=lambda t: t[1].top, default=(None, None))
        above = min((t for t in beside if t[1].bottom >= edge.top), key=lambda t: t[1].bottom, default=(None, None))
        return below[0], above[0]

    # The bias track's neighbours are quiet, the one above it always there as a shield
    gate_lines = [edge for net, edge in tracks if net == "bias"]
    assert len(gate_lines) == len(plan["grid"]) - 2
    for edge in gate_lines:
        below, above = neighbours(edge)
        print(f"{name}: bias track at {edge.center().y} between {below} and {above}")
        assert below in QUIET | {None} and above in QUIET

    # Each select track lies next to its own complement
    for net, edge in tracks:
        if net.startswith("bit"):
            partner = net.removesuffix("_b") if net.endswith("_b") else f"{net}_b"
            assert partner in neighbours(edge), f"{net} at {edge.center().y}"


@pytest.mark.parametrize("name", ["dac_18x18.json", "dac_16x16.json"])
def test_gate_and_select_straps_cross_no_track_of_the_other(compiled, name):
    _, _, layout, top = compiled(name)
    probe = nets(layout, top)
    metal2 = {net: db.Region(edges) for net, edges in by_net(layout, top, kit.METAL2, probe).items()}
    metal3 = {net: db.Region(edges) for net, edges in by_net(layout, top, kit.METAL3, probe).items()}
    selects = [net for net in metal2 if net and net.startswith("bit")]
    assert selects
    for net in selects:
        crossings = (metal2["bias"] & metal3[net]).count() + (metal2[net] & metal3["bias"]).count()
        print(f"{name}: bias and {net} cross {crossings} times")
        assert crossings == 0


@pytest.mark.parametrize("name", ["dac_18x18.json", "dac_16x16.json"])
def test_gate_line_column_lies_across_the_array_from_the_selects(compiled, name):
    plan, _, layout, top = compiled(name)
    found = labels(layout, top, kit.METAL2_TEXT)
    tiles = region(layout, top, kit.GATPOLY).bbox()
    print(f"{name}: array from {tiles.left} to {tiles.right}, columns at",
          {port: point.x for port, point in sorted(found.items())})
    assert found["bias"].x < tiles.left
    for port, point in found.items():
        if port != "bias":
            assert point.x > tiles.right, port


@pytest.mark.parametrize("plan,message", [
    ("bad_ragged.json", r"ragged grid: row 3 has 3 tiles, row 1 has 4"),
    ("bad_unknown_symbol.json", r"unknown symbol 'X' in row 3, column 2"),
    ("bad_unreached_port.json", r"ports reach no placed tile: bit0 bit0_b"),
    ("bad_thin_track.json", r"tracks under the 0.2 um Metal3 width: bias"),
    ("bad_narrow_finger.json", r"sizes: switch: a finger of 0.25 um"),
    ("bad_strap_not_port.json", r"straps on nets that are not ports: vdd"),
    ("bad_strap_repeated.json", r"straps repeat a net: tail vss tail"),
    ("bad_crowded_straps.json", r"12 straps of at least 0.2 um do not fit the 3.53 um tile pitch"),
    ("bad_no_unit_current.json", r"the plan has no unit_ua"),
    ("bad_text_unit_current.json", r"unit_ua is '42.6', not a positive current in uA"),
    ("bad_zero_unit_current.json", r"unit_ua is 0, not a positive current in uA"),
    ("bad_not_json.json", r"is not JSON"),
    ("missing.json", r"cannot read the plan"),
])
def test_refuses_a_plan_it_cannot_draw(plan, message, tmp_path):
    out = tmp_path / "refused.gds"
    result = compile_plan(PLANS / plan, out)
    assert result.returncode != 0
    assert re.search(message, result.stderr)
    assert not out.exists()


def test_refuses_a_call_without_plan_or_out(tmp_path):
    result = compile_plan(None, tmp_path / "refused.gds")
    assert result.returncode != 0
    assert "give -rd plan=PLAN.json -rd out=OUT.gds" in result.stderr


@pytest.mark.parametrize("dac, message", [
    ({"unit": {}}, r"the sizing has no dca\.dac\.unit_ua"),
    ({"unit": {}, "unit_ua": "42.6"}, r"dca\.dac\.unit_ua is '42\.6', not a positive current in uA"),
    ({"unit": {}, "unit_ua": 0}, r"dca\.dac\.unit_ua is 0, not a positive current in uA"),
])
def test_plan_refuses_a_sizing_without_the_unit_current(dac, message):
    tile_map = read_map(ROOT / "tests" / "cases" / "maps" / "small.yaml")
    with pytest.raises(SizingError, match=message):
        plan_of(tile_map, {}, {"dca": {"dac": dac}})


def test_plan_carries_the_unit_current():
    tile_map = read_map(ROOT / "tests" / "cases" / "maps" / "small.yaml")
    handed = plan_of(tile_map, {}, {"dca": {"dac": {"unit": {}, "unit_ua": 42.6}}})
    print("plan keys:", sorted(handed))
    assert handed["unit_ua"] == 42.6

