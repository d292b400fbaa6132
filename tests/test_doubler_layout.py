"""Doubler arrangement, schematic and layout."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from albtile import kit, netlist
from albtile.layout import spice
from albtile.primitives import hbt_rows

import hbt_layout

CASES = ROOT / "tests" / "cases"
DOUBLER = hbt_rows.KINDS["doubler"]
DOUBLER_PORTS = ["outp", "outn", "bip", "bin", "bqp", "bqn", "e", "vss"]
PHASES = [("IP", "outp", "bip"), ("IN", "outp", "bin"), ("QP", "outn", "bqp"), ("QN", "outn", "bqn")]
LABELS = {**{net: kit.METAL3 for net in DOUBLER_PORTS[:6]}, "e": kit.METAL2, "vss": kit.METAL1}
COLLECTOR_TRACKS = ["outp", "outn", "outn", "outp"]
BASE_TRACKS = ["bip", "bin", "bqp", "bqn", "bqn", "bqp", "bin", "bip"]

needs_klayout = pytest.mark.usefixtures("klayout_and_kit")


def bipolar(name, collector, base, emitter="e", nx=1):
    return spice.Bipolar(name, "npn13G2", collector, base, emitter, "vss", nx)


def doubler(count, nx=1, dummies=None, skip=(), counts=None):
    """Devices of a doubler with count a phase, or counts by phase tag, and a dummy at each row end."""
    devices = []
    for tag, collector, base in PHASES:
        if tag not in skip:
            number = (counts or {}).get(tag, count)
            devices += [bipolar(f"X{tag}{k + 1}", collector, base, nx=nx) for k in range(number)]
    if dummies is None:
        dummies = 2 * hbt_rows.row_count(len(PHASES), count, nx)
    return devices + [bipolar(f"XD{k + 1}", "vss", "vss", "vss", nx) for k in range(dummies)]


def arrange(devices):
    return hbt_rows.arrange(devices, DOUBLER, DOUBLER_PORTS)


def other_emitter():
    devices = doubler(8)
    devices[-5] = bipolar(devices[-5].name, devices[-5].collector, devices[-5].base, "e2")
    return devices


# Arrangement, without the kit

@pytest.mark.parametrize("phases, count, rows", [(4, 2, 1), (4, 4, 1), (4, 8, 2), (4, 16, 2), (2, 4, 1), (2, 8, 2)])
def test_every_phase_is_centred(phases, count, rows):
    places = hbt_rows.order(phases, count, rows)
    middle = ((len(places[0]) - 1) / 2, (rows - 1) / 2)
    for row in places:
        print(" ".join("D" if phase is None else "ABCD"[phase] for phase in row))
        assert row[0] is None and row[-1] is None
        assert row == list(reversed(row))
    for phase in range(phases):
        spots = [(x, y) for y, row in enumerate(places) for x, place in enumerate(row) if place == phase]
        centroid = (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
        print(f"phase {phase}: {len(spots)} places, centroid {centroid}, middle {middle}")
        assert len(spots) == count
        assert centroid == middle


@pytest.mark.parametrize("count, nx, rows", [(4, 1, 1), (8, 1, 2), (4, 2, 2), (2, 4, 1)])
def test_rows_split_past_the_length_limit(count, nx, rows):
    # Four a phase of Nx=1 make a row of 104.4 um and of Nx=2 one of 137.7 um, just past the 130 um limit
    length = (4 * count + 2) * hbt_rows.pitch_nm(nx) / 1000
    print(f"{count} a phase of Nx={nx}: one row would be {length:.1f} um, {rows} drawn")
    assert hbt_rows.row_count(4, count, nx) == rows
    assert len(arrange(doubler(count, nx)).rows) == rows


def test_tracks_are_mirror_symmetric():
    arrangement = arrange(doubler(8))
    print("collector tracks", arrangement.collector_stack, "base tracks", arrangement.base_stack)
    assert arrangement.collector_stack == COLLECTOR_TRACKS
    assert arrangement.base_stack == BASE_TRACKS
    assert [(phase.collector, phase.base) for phase in arrangement.phases] == [phase[1:] for phase in PHASES]


@pytest.mark.parametrize("count", [2, 4, 8, 16])
def test_every_phase_has_the_same_risers(count):
    arrangement = arrange(doubler(count))
    stacks = (arrangement.collector_stack, arrangement.base_stack)
    lengths, crossings = {}, {}
    for number, row in enumerate(arrangement.rows):
        for place, slot in enumerate(row):
            if slot.dummy:
                continue

            # Sum the tracks climbed, which the risers' length follows, and count the other nets' tracks crossed
            phase = arrangement.phases[slot.phase]
            lengths[slot.phase] = lengths.get(slot.phase, 0) + slot.collector_track + slot.base_track
            crossed = crossings.setdefault(slot.phase, {})
            for stack, track, own in zip(stacks, (slot.collector_track, slot.base_track), (phase.collector, phase.base)):
                for net in stack[:track]:
                    if net != own:
                        crossed[net] = crossed.get(net, 0) + 1

            # Check the second row meets the first one's track of the same column
            if number == 1:
                above = arrangement.rows[0][place]
                assert above.phase == slot.phase
                assert slot.base_track == len(arrangement.base_stack) - 1 - above.base_track
    print("tracks climbed by phase:", lengths)
    print("other nets' tracks crossed by phase:", crossings)
    assert len(lengths) == 4 and len(set(lengths.values())) == 1
    base_crossings = [crossed[net] for crossed in crossings.values() for net in crossed if net.startswith("b")]
    collector_crossings = [crossed[net] for crossed in crossings.values() for net in crossed if net.startswith("out")]
    assert len(base_crossings) == 12 and len(set(base_crossings)) == 1
    assert len(collector_crossings) == 4 and len(set(collector_crossings)) == 1


@pytest.mark.parametrize("devices, message", [
    (doubler(8, counts={"IN": 7}), "unequal phases: 8 on bip, 7 on bin, 8 on bqp, 8 on bqn"),
    (doubler(8, counts={"QP": 9}), "unequal phases: 8 on bip, 8 on bin, 9 on bqp, 8 on bqn"),
    (doubler(7, dummies=4), "7 devices per phase; a common centroid needs an even count"),
    (doubler(6, dummies=4), "6 devices per phase make a row of 150.8 um, longer than 130 um, and two common-centroid "
                            "rows need a multiple of 4"),
    (doubler(0, dummies=2), "outp has 0 of its 2 phases, so a phase is missing"),
    (doubler(8, skip=("QN",)), r"outn has 1 of its 2 phases \(bqp\), so a phase is missing"),
    (doubler(8, skip=("IP",)), r"outp has 1 of its 2 phases \(bin\), so a phase is missing"),
    (doubler(8) + [bipolar("XS1", "outx", "bip")], "XS1: collector is neither outp nor outn"),
    (doubler(8) + [bipolar("XS1", "outp", "bqp")], r"outp has 3 base nets \(bip bin bqp\)"),
    (doubler(8, dummies=2), "2 dummies; each row needs one at each end, 4 in all"),
    (doubler(2, dummies=3), "3 dummies; the row needs one at each end, 2 in all"),
    (doubler(2, nx=5, dummies=4), "2 devices per phase make a row of 132.0 um, longer than 130 um"),
    (other_emitter(), "one common emitter net other than vss, not e e2"),
    (doubler(8, nx=11, dummies=4), "Nx must lie between 1 and 10"),
])
def test_arrange_refuses(devices, message):
    with pytest.raises(hbt_rows.ArrangementError, match=message) as error:
        arrange(devices)
    print("refused:", error.value)


# Schematic

def test_schematic_follows_the_row_order():
    text = netlist.doubler({"doubler": {"instances_per_phase": 8, "nx": 1}})
    print(text)
    assert ".subckt doubler outp outn bip bin bqp bqn e vss" in text
    assert " m=" not in text
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    names = [line[0] for line in lines]
    assert len(names) == 36 and len(set(names)) == 36
    assert names[:10] == ["XD1", "XIP1", "XIN1", "XQP1", "XQN1", "XQN2", "XQP2", "XIN2", "XIP2", "XIP3"]
    assert names[17:19] == ["XD2", "XD3"] and names[-1] == "XD4"
    for line in lines:
        nets = line[1:5]
        phase = [p for p in PHASES if line[0].startswith(f"X{p[0]}")]
        assert nets == (["vss"] * 4 if line[0].startswith("XD") else [phase[0][1], phase[0][2], "e", "vss"])
        assert line[5:] == ["npn13G2", "Nx=1"]

    # Read it back as the generator does and find the same order
    path = Path(__file__).parent / "cases" / "doubler_two.spice"
    assert path.read_text().split(".subckt")[1] == netlist.doubler(
        {"doubler": {"instances_per_phase": 2, "nx": 1}}).split(".subckt")[1]


def test_schematic_and_generator_agree(tmp_path):
    path = tmp_path / "doubler.spice"
    path.write_text(netlist.doubler({"doubler": {"instances_per_phase": 8, "nx": 1}}))
    plan = hbt_layout.read_plan(path, "doubler")
    drawn = [slot.device.name for row in plan.rows for slot in row]
    written = [line.split()[0] for line in path.read_text().splitlines() if line.startswith("X")]
    print("drawn order:", " ".join(drawn))
    assert drawn == written


@pytest.mark.parametrize("block, message", [
    ({"instances_per_phase": 6, "nx": 1}, "multiple of 4"),
    ({"instances_per_phase": 7, "nx": 1}, "even count"),
    ({"instances_per_phase": 8.0, "nx": 1}, "not a whole number"),
    ({"instances_per_phase": 8}, "'nx'"),
    ({"nx": 1}, "'instances_per_phase'"),
])
def test_schematic_refuses(tmp_path, capsys, block, message):
    path = tmp_path / "sizing.yaml"
    path.write_text(f"doubler: {block}\n")
    out = tmp_path / "doubler.spice"
    assert netlist.main(["--sizing", str(path), "--cell", "doubler", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert message in error
    assert not out.exists()


# Drawn doubler

@needs_klayout
@pytest.mark.parametrize("count, rows, tracks", [
    (8, 2, COLLECTOR_TRACKS + BASE_TRACKS + COLLECTOR_TRACKS),
    (2, 1, BASE_TRACKS + COLLECTOR_TRACKS),
])
def test_doubler_is_drawn(tmp_path, count, rows, tracks):
    schematic = tmp_path / "doubler.spice"
    schematic.write_text(netlist.doubler({"doubler": {"instances_per_phase": count, "nx": 1}}))
    out = tmp_path / "doubler.gds"
    result = hbt_layout.generate(schematic, out, "doubler")
    assert result.returncode == 0
    devices = 4 * count + 2 * rows
    assert f"doubler: wrote {out}, {devices} npn13G2 with Nx=1 in " in result.stdout
    assert ("in 2 rows, XD1 XIP1" if rows == 2 else "in the row XD1 XIP1") in result.stdout
    assert re.search(r"[\d.]+ x [\d.]+ um = [\d.]+ um2", result.stdout)

    # Count devices and emitters, then check labels and boundary
    layout, top = hbt_layout.read(out)
    assert top.name == "doubler"
    drawn = [instance for instance in top.each_inst() if instance.cell.name.startswith("npn13G2")]
    assert len(drawn) == devices
    assert hbt_layout.shapes(layout, top, kit.EMWIND).merged().count() == devices
    hbt_layout.check_labels(layout, top, LABELS)
    hbt_layout.check_boundary(layout, top)

    # Read the tracks upwards, then check alternation and the riser totals
    plan, risers, levels = hbt_layout.measure(out, schematic, "doubler")
    nets = hbt_layout.track_nets(risers)
    print("tracks from the bottom:", " ".join(nets.values()))
    assert list(nets) == list(range(len(levels)))
    assert list(nets.values()) == tracks
    assert len(risers) == 2 * 4 * count
    hbt_layout.check_alternation(plan, risers)
    summed = hbt_layout.totals(risers)
    print("riser totals by phase (nm):", summed)
    assert len(summed) == 4 and len(set(summed.values())) == 1


@needs_klayout
@pytest.mark.parametrize("case, cell, words", [
    ("doubler_missing_phase.spice", "doubler", ["a phase is missing", "(bqp)"]),
    ("doubler_stray.spice", "doubler", ["XIN2", "neither outp nor outn"]),
    ("doubler_two.spice", "amplifier", ["no cell amplifier", "hbt_pair and doubler"]),
])
def test_bad_doubler_fails(tmp_path, case, cell, words):
    out = tmp_path / "bad.gds"
    result = hbt_layout.generate(CASES / case, out, cell)
    assert result.returncode != 0
    assert f"{cell}: error:" in result.stderr
    for word in words:
        assert word in result.stderr
    assert not out.exists()
