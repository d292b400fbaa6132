"""Device stress check tests."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from albtile.checks import stress
from albtile.layout import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stress"
SCHEMATIC = ROOT / "build" / "netlist" / "ring_osc.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
LIMIT = 1.32


def load_cases():
    loader = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


make_cases = load_cases()


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """Every case, the raw files included, written by the generator into a folder of its own."""
    folder = tmp_path_factory.mktemp("stress_cases")
    make_cases.write(folder)
    print(f"stress cases in {folder}")
    return folder


def read(capsys, folder, netlist, raw, deck):
    """Exit status, stdout lines and stderr of one read-mode run on case files."""
    status = stress.main(["read", "--netlist", str(folder / netlist), "--raw", str(folder / raw),
                          "--deck", str(folder / deck)])
    output = capsys.readouterr()

    # Echo the run for the failure report
    print(f"stress read {netlist} {raw}: status {status}")
    print(output.out + output.err, end="")
    return status, output.out.splitlines(), output.err


def figure(lines):
    found = [line.split(" = ")[1] for line in lines if line.startswith("lv_max_v = ")]
    assert len(found) == 1
    return found[0]


def worst(lines):
    return next(line for line in lines if line.startswith("worst: "))


# Committed cases
def test_committed_cases_are_the_generated_ones(tmp_path):
    for path in make_cases.write(tmp_path, raw=False):
        committed = CASES / path.name
        print(f"comparing {committed}")
        assert committed.read_text() == path.read_text(), "run python3 tests/cases/stress/make_cases.py"


# Netlist reader
def test_hierarchy_names_nodes_as_ngspice_does(cases):
    devices = stress.read_devices(cases / "pair.spice", "pair", ["a", "b", "y", "yb", "vdd", "0"])
    found = {device.name: (device.model, device.nodes) for device in devices}
    print(found)
    assert found == {
        "xdut.xleft.xn1": ("sg13_lv_nmos", ("y", "a", "0", "0")),
        "xdut.xleft.xp1": ("sg13_lv_pmos", ("y", "a", "xdut.xleft.tap", "vdd")),
        "xdut.xleft.mkeep": ("sg13_lv_nmos", ("xdut.inner", "a", "0", "0")),
        "xdut.xright.xn1": ("sg13_lv_nmos", ("yb", "b", "0", "0")),
        "xdut.xright.xp1": ("sg13_lv_pmos", ("yb", "b", "xdut.xright.tap", "vdd")),
        "xdut.xright.mkeep": ("sg13_lv_nmos", ("xdut.inner", "b", "0", "0")),
    }


def test_flat_extracted_form(cases):
    devices = stress.read_devices(cases / "extracted.spice", "flat", ["a", "y", "vdd", "0"], "Xdut")
    print(devices)
    assert [(device.name, device.nodes) for device in devices] == [
        ("xdut.x0", ("y", "a", "0", "0")),
        ("xdut.x1", ("0", "a", "y", "0")),
        ("xdut.x2", ("y", "a", "xdut.net_1_765_2_565", "vdd")),
    ]


def test_schematic_agrees_with_the_layout_reader():
    # The layout generator's reader flattens the same schematic with its own naming
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing; run make netlist")
    ports, drawn = spice.read(SCHEMATIC, "ring_osc")
    nets = [("0" if port == "vss" else port) for port in ports]
    devices = stress.read_devices(SCHEMATIC, "ring_osc", nets)
    print(f"{len(devices)} sg13_lv devices, {len(drawn)} drawn devices")

    def flat(net):
        if net == "vss":
            return "0"
        return net if net in ports else "xdut." + net.lower().replace("/", ".")

    expected = sorted(("xdut." + device.name.lower().replace("/", "."),
                       tuple(flat(net) for net in (device.drain, device.gate, device.source, device.bulk)))
                      for device in drawn if device.kind in ("nmos", "pmos"))
    assert len(devices) > 50
    assert sorted((device.name, device.nodes) for device in devices) == expected


def test_instance_line_of_the_ring_bench_template(tmp_path):
    deck = tmp_path / "ring_stress.sp"
    deck.write_text(stress.render_deck("ring_stress", stress.TEMPLATES, {"header": "", "saves": "", "raw": "x.raw"}))
    nets, cell = stress.instance_line(deck, "Xdut")
    assert cell == "ring_osc"
    assert nets == ["en", "sleep", "vctrl", "ip", "in", "qp", "qn", "vdd", "0"]


# Figure
@pytest.mark.parametrize("raw, text, over", [("over.raw", "1.3201", True), ("at_limit.raw", "1.3200", False)])
def test_just_past_the_limit(cases, capsys, raw, text, over):
    status, lines, _ = read(capsys, cases, "one.spice", raw, "one.sp")
    assert status == 0
    assert figure(lines) == text
    assert (float(figure(lines)) > LIMIT) == over


@pytest.mark.parametrize("value, text", [(1.32, "1.3200"), (1.3200000000000003, "1.3200"), (1.32000001, "1.3201"),
                                         (1.3201, "1.3201"), (1.51938, "1.5194"), (0.0, "0.0000")])
def test_figure_rounds_up_to_a_tenth_of_a_millivolt(value, text):
    assert stress.figure_text(value) == text


@pytest.mark.parametrize("raw, pair, value", [("gate_source.raw", "gate to source", "1.4000"),
                                              ("drain_bulk.raw", "drain to bulk", "1.3800")])
def test_difference_peaks_where_no_node_does(cases, capsys, raw, pair, value):
    status, lines, _ = read(capsys, cases, "one.spice", raw, "one.sp")
    assert status == 0
    assert figure(lines) == value
    assert f"xdut.xm1 (sg13_lv_nmos), {pair}" in worst(lines)
    time = make_cases.times()[make_cases.PEAK_POINT]
    assert f"at {time * 1e9:.4f} ns" in worst(lines)


@pytest.mark.parametrize("netlist", ["two.spice", "two_reversed.spice"])
@pytest.mark.parametrize("raw, device, point", [("two_a.raw", "xdut.xa", 10), ("two_b.raw", "xdut.xb", 30)])
def test_worst_of_two_devices_either_way(cases, capsys, netlist, raw, device, point):
    status, lines, _ = read(capsys, cases, netlist, raw, "two.sp")
    assert status == 0
    assert figure(lines) == "1.3000"
    assert worst(lines).startswith(f"worst: {device} ")
    assert f"at {make_cases.times()[point] * 1e9:.4f} ns" in worst(lines)


@pytest.mark.parametrize("netlist", ["two.spice", "two_reversed.spice"])
def test_equal_peaks_take_the_first_name(cases, capsys, netlist):
    status, lines, _ = read(capsys, cases, netlist, "two_equal.raw", "two.sp")
    assert status == 0
    assert worst(lines).startswith("worst: xdut.xa (sg13_lv_nmos), drain to gate")


def test_greatest_ignores_the_order_of_devices_and_runs(cases):
    devices = stress.read_devices(cases / "two.spice", "two", ["da", "ga", "db", "gb"])
    runs = stress.read_raw(cases / "two_a.raw") + stress.read_raw(cases / "two_b.raw")
    forward = stress.greatest(devices, runs)
    backward = stress.greatest(devices[::-1], runs[::-1])
    print(forward, backward, sep="\n")
    assert (forward.device.name, forward.pair, forward.value, forward.time) == (
        backward.device.name, backward.pair, backward.value, backward.time)
    assert forward.device.name == "xdut.xa" and forward.pair == ("d", "s")


def test_worst_run_is_named(cases, capsys):
    status, lines, _ = read(capsys, cases, "one.spice", "two_runs.raw", "one.sp")
    assert status == 0
    assert figure(lines) == "1.2500"
    assert "drain to gate" in worst(lines) and "in run 2 (second run)" in worst(lines)
    assert [line.split(":")[0] for line in lines if line.startswith("run ")] == ["run 1 worst", "run 2 worst"]


# Refusals
@pytest.mark.parametrize("raw, message", [
    ("none.raw", "is missing"),
    ("truncated.raw", "truncated or garbled"),
    ("short_header.raw", "truncated or garbled"),
    ("garbled.raw", "'1.2x3e-01' is not a number"),
    ("renumbered.raw", "point 12 is numbered 21"),
    ("no_time.raw", "no time vector"),
    ("nan.raw", "v(s) is nan at point 20"),
    ("lacks_bulk.raw", "lacks 1 node(s) that devices need: b (b is on xdut.xm1)"),
])
def test_damaged_raw_file_fails(cases, capsys, raw, message):
    status, lines, error = read(capsys, cases, "one.spice", raw, "one.sp")
    assert status == 1
    assert not any(" = " in line for line in lines)
    assert message in error


def test_empty_and_binary_raw_files_fail(tmp_path, cases, capsys):
    (tmp_path / "empty.raw").write_text("")
    text = (cases / "over.raw").read_text()
    (tmp_path / "binary.raw").write_text(text[:text.index("Values:")] + "Binary:\n\x00\x01")
    for raw, message in (("empty.raw", "is empty"), ("binary.raw", "binary raw file")):
        status = stress.main(["read", "--netlist", str(cases / "one.spice"), "--raw", str(tmp_path / raw),
                              "--deck", str(cases / "one.sp")])
        error = capsys.readouterr().err
        print(error, end="")
        assert status == 1 and message in error


@pytest.mark.parametrize("netlist, deck, message", [
    ("thick.spice", "thick.sp", "thick holds no sg13_lv device"),
    ("calls.spice", "calls.sp", "elsewhere is neither a subcircuit of the netlist nor a known kit device"),
    ("one.spice", "two.sp", "has no subcircuit two"),
    ("none.spice", "one.sp", "is missing"),
    ("one.spice", "none.sp", "is missing"),
])
def test_netlist_without_devices_or_unreadable_fails(cases, capsys, netlist, deck, message):
    status, lines, error = read(capsys, cases, netlist, "over.raw", deck)
    assert status == 1
    assert not any(" = " in line for line in lines)
    assert message in error


def test_port_count_must_match(cases, tmp_path):
    with pytest.raises(stress.StressError, match="3 nets for the 4 ports of one"):
        stress.read_devices(cases / "one.spice", "one", ["d", "g", "s"])


def test_greatest_refuses_nothing_to_judge(cases):
    runs = stress.read_raw(cases / "over.raw")
    with pytest.raises(stress.StressError, match="no sg13_lv device"):
        stress.greatest([], runs)
    with pytest.raises(stress.StressError, match="no run"):
        stress.greatest(stress.read_devices(cases / "one.spice", "one", ["d", "g", "s", "b"]), [])


# Whole command with ngspice
def bench(tmp_path, name, netlist="hand.spice"):
    """Status, stdout and stderr of the command line in bench mode on a tt header in tmp_path."""
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                      ".temp 27\n.param vdd=1.2\n")
    shutil.copy(Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(CASES / netlist), PYTHONPATH=str(ROOT))
    environment.pop("SPICE_USERINIT_DIR", None)
    command = [sys.executable, "-m", "albtile.checks.stress", "bench", name, "--templates", str(CASES)]
    print("running", " ".join(command), "in", tmp_path)
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr, end="")
    return result.returncode, result.stdout.splitlines(), result.stderr


@pytest.mark.usefixtures("ngspice_and_kit")
def test_ngspice_run_agrees_with_the_hand_figure(tmp_path):
    # The gate peaks at 1.0 V at 0.5 ns and the bulk is held at -0.6 V, so gate to bulk is
    # 1.0 - (-0.6) = 1.6 V. The sources are ideal and 0.5 ns is a PWL corner, which ngspice
    # steps onto, so the run must give this to well under a millivolt.
    hand_v, hand_ns = 1.0 - (-0.6), 0.5
    status, lines, _ = bench(tmp_path, "hand")
    assert status == 0
    assert abs(float(figure(lines)) - hand_v) <= 0.001
    assert worst(lines).startswith("worst: xdut.xcore.xn1 (sg13_lv_nmos), gate to bulk (g g, b b)")
    assert f"at {hand_ns:.4f} ns" in worst(lines)
    assert "2 sg13_lv devices on 5 nodes" in lines[1]

    # The nested inner node came back from ngspice under the name the reader gave it
    runs = stress.read_raw(tmp_path / "hand.raw")
    assert "xdut.xcore.inner" in runs[0].voltages


@pytest.mark.usefixtures("ngspice_and_kit")
@pytest.mark.parametrize("name, netlist, message", [
    ("fails", "hand.spice", "ngspice exited with"),
    ("unwritten", "hand.spice", "unwritten.raw is missing"),
    ("hand", "hand_thick.spice", "hand holds no sg13_lv device"),
    ("hand", "thick.spice", "has no subcircuit hand"),
    ("absent", "hand.spice", "no template absent.sp.j2"),
])
def test_bench_failures_exit_nonzero(tmp_path, name, netlist, message):
    status, lines, error = bench(tmp_path, name, netlist)
    assert status == 1
    assert not any(" = " in line for line in lines)
    assert message in error


def test_bench_without_a_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    (tmp_path / "header.spice").write_text("* empty\n")
    assert stress.main(["bench", "ring_stress"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
