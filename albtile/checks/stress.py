"""sg13_lv device stress check."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from decimal import ROUND_CEILING, ROUND_HALF_EVEN, Decimal
from itertools import combinations
from pathlib import Path
from typing import NamedTuple

import jinja2
import numpy as np

from albtile import spec
from albtile.benches import render
from albtile.layout import spice
from albtile.units import parse_value

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
PAIRS = tuple(combinations(range(len(TERMINALS)), 2))
WORDS = {"d": "drain", "g": "gate", "s": "source", "b": "bulk"}
GROUND = "0"
GROUND_NAMES = {"0", "gnd"}
MAX_DEPTH = 32

# Kit subcircuits that hold no sg13_lv device. Any other call that is not a subcircuit of the
# netlist is refused, because its devices would go unchecked.
KIT_DEVICES = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv", "diodevdd_4kv",
    "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2",
    "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
}

TEMPLATES = Path("benches/templates/stress")

# One en pulse with the startup bench's edges and step, at two vctrl settings
PULSE = {key: render.STARTUP[key] for key in ("enable_ns", "disable_ns", "stop_ns", "step_ps")}
SETTINGS = {
    "ring_stress": {"fractions": [0.5, 1.0], **PULSE},
    "carrier_stress": {"fractions": [0.5, 1.0], **PULSE},
}
SAVES_PER_LINE = 8


class StressError(Exception):
    """An input cannot be read or the figure cannot be decided."""


class Device(NamedTuple):
    name: str
    model: str
    nodes: tuple


class Run(NamedTuple):
    title: str
    time: np.ndarray
    voltages: dict


class Stress(NamedTuple):
    value: float
    device: Device
    pair: tuple
    time: float
    run: int
    title: str


# Netlist
def instance_line(path, instance):
    """Nets and cell of the instance line in a deck, as (nets, cell)."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"deck {path} is missing")
    try:
        lines = spice.logical_lines(path.read_text(errors="replace"))
    except spice.NetlistError as error:
        raise StressError(f"{path}: {error}") from None
    found = [line.split() for line in lines if line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise StressError(f"{path} has {len(found)} lines for instance {instance}, one needed")
    try:
        nets, cell, _ = spice.split_element(found[0])
    except spice.NetlistError as error:
        raise StressError(f"{path}: {error}") from None
    if not nets:
        raise StressError(f"{path}: instance {instance} connects no nets")
    return [ground(net.lower()) for net in nets], cell.lower()


def ground(node):
    return GROUND if node in GROUND_NAMES else node


def read_devices(path, cell, nets, instance="xdut"):
    """Every sg13_lv device under an instance of cell whose ports are on nets, with its drain, gate, source
    and bulk nodes named as ngspice names them (instance.net, instance.sub.net, GROUND for ground)."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"netlist {path} is missing")
    text = path.read_text(errors="replace")
    try:
        subckts = {}
        for name, subckt in spice.read_subckts(text).items():
            if name.lower() in subckts:
                raise StressError(f"{path}: subcircuit {name} is defined twice")
            subckts[name.lower()] = subckt
        shared = {word.lower() for line in spice.logical_lines(text) if line.lower().startswith(".global")
                  for word in line.split()[1:]}
    except spice.NetlistError as error:
        raise StressError(f"{path}: {error}") from None
    if cell.lower() not in subckts:
        raise StressError(f"{path} has no subcircuit {cell}")

    devices = []
    try:
        expand(subckts, shared, cell.lower(), [ground(net.lower()) for net in nets], f"{instance.lower()}.",
               devices)
    except spice.NetlistError as error:
        raise StressError(f"{path}: {error}") from None

    # Refuse a repeated name, which would make the worst device ambiguous
    names = sorted(device.name for device in devices)
    repeated = sorted({name for name, after in zip(names, names[1:]) if name == after})
    if repeated:
        raise StressError(f"{path}: device {repeated[0]} appears more than once")
    return devices


def expand(subckts, shared, name, nets, prefix, devices, depth=0):
    if depth > MAX_DEPTH:
        raise StressError(f"subcircuit nesting deeper than {MAX_DEPTH} at {prefix}")
    subckt = subckts[name]
    ports = [port.lower() for port in subckt.ports if "=" not in port]
    if len(nets) != len(ports):
        raise StressError(f"{prefix.rstrip('.')}: {len(nets)} nets for the {len(ports)} ports of {name}")
    binding = dict(zip(ports, nets))

    # Name each local node as ngspice does
    def node(local):
        local = local.lower()
        if local in binding:
            return binding[local]
        if local in GROUND_NAMES:
            return GROUND
        if local in shared:
            return local
        return prefix + local

    for words in subckt.lines:
        element = words[0].lower()
        path = prefix + element
        if element[0] == "m":
            if len(words) < 6 or any("=" in word for word in words[1:6]):
                raise StressError(f"{path}: a MOSFET line needs four nodes and a model")
            if words[5].lower() in MODELS:
                devices.append(Device(path, words[5].lower(), tuple(node(word) for word in words[1:5])))
            continue
        if element[0] != "x":
            continue
        terminals, model, _ = spice.split_element(words)
        model = model.lower()
        if model in MODELS:
            if len(terminals) != 4:
                raise StressError(f"{path}: an {model} needs four nodes, not {len(terminals)}")
            devices.append(Device(path, model, tuple(node(word) for word in terminals)))
        elif model in subckts:
            expand(subckts, shared, model, [node(word) for word in terminals], f"{path}.", devices, depth + 1)
        elif model not in KIT_DEVICES:
            raise StressError(f"{path}: {model} is neither a subcircuit of the netlist nor a known kit device")


# Waveforms
def read_raw(path):
    """Every plot of an ngspice ASCII raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"raw file {path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise StressError(f"raw file {path} is empty")
    if "\nBinary:" in text:
        raise StressError(f"{path} is a binary raw file; the deck must set filetype=ascii before it writes")
    blocks = re.split(r"(?m)^(?=Title:)", text)
    if blocks[0].strip():
        raise StressError(f"{path} does not begin with a Title line")
    return [read_plot(path, number, block) for number, block in enumerate(blocks[1:], 1)]


def read_plot(path, number, block):
    where = f"{path} plot {number}"
    head, marker, values = block.partition("\nValues:")
    if not marker:
        raise StressError(f"{where} has no Values line")
    lines = head.splitlines()

    # Read the header fields up to the variable list
    fields = {}
    for index, line in enumerate(lines):
        if line.strip() == "Variables:":
            listing = lines[index + 1:]
            break
        key, colon, text = line.partition(":")
        if not colon:
            raise StressError(f"{where}: unreadable header line {line.strip()[:60]!r}")
        fields[key.strip().lower()] = text.strip()
    else:
        raise StressError(f"{where} has no Variables line")
    for key in ("flags", "no. variables", "no. points"):
        if key not in fields:
            raise StressError(f"{where} has no {key.capitalize()} line")
    if "complex" in fields["flags"].lower():
        raise StressError(f"{where} holds complex values, not a transient")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except ValueError:
        raise StressError(f"{where}: the variable or point count is not a whole number") from None

    # Read the variables
    names = []
    kinds = []
    listing = [line for line in listing if line.strip()]
    if len(listing) != count:
        raise StressError(f"{where} lists {len(listing)} variables, its header {count}")
    for index, line in enumerate(listing):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise StressError(f"{where}: variable line {line.strip()[:60]!r} is not variable {index}")
        names.append(words[1].lower())
        kinds.append(words[2].lower())
    if "time" not in names or kinds[names.index("time")] != "time":
        raise StressError(f"{where} has no time vector")

    # Read the values, each point an index and then every variable
    tokens = values.split()
    if len(tokens) != points * (count + 1):
        raise StressError(f"{where} holds {len(tokens)} numbers, but {points} points of {count} variables "
                          f"need {points * (count + 1)}; the file is truncated or garbled")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        bad = next(token for token in tokens if not numeric(token))
        raise StressError(f"{where}: {bad[:40]!r} is not a number") from None
    if np.any(table[:, 0] != np.arange(points)):
        row = int(np.argmax(table[:, 0] != np.arange(points)))
        raise StressError(f"{where}: point {row} is numbered {table[row, 0]:g}; the value block is garbled")
    table = table[:, 1:]
    finite = np.isfinite(table)
    if not finite.all():
        row, column = (int(item[0]) for item in np.nonzero(~finite))
        raise StressError(f"{where}: {names[column]} is {table[row, column]} at point {row}")
    time = table[:, names.index("time")]
    if points < 2:
        raise StressError(f"{where} has {points} points, at least 2 needed")
    if np.any(np.diff(time) < 0):
        raise StressError(f"{where}: time runs backwards at point {int(np.argmax(np.diff(time) < 0)) + 1}")

    # Key the node voltages by node name
    voltages = {}
    for column, (name, kind) in enumerate(zip(names, kinds)):
        if kind == "voltage":
            match = re.fullmatch(r"v\((.+)\)", name)
            voltages[match.group(1) if match else name] = table[:, column]
    return Run(fields.get("title", ""), time, voltages)


def numeric(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# Figure
def rank(stress):
    """Sort key that puts the greatest first and breaks ties by name, pair, run and time."""
    order = PAIRS.index(tuple(TERMINALS.index(terminal) for terminal in stress.pair))
    return (-stress.value, stress.device.name, order, stress.run, stress.time)


def run_worst(devices, run, number):
    """The largest |V(t1) - V(t2)| over every device, terminal pair and time point of one run."""
    needed = {node for device in devices for node in device.nodes if node != GROUND}
    missing = sorted(needed - set(run.voltages))
    if missing:
        user = next(device for device in devices if missing[0] in device.nodes)
        listed = ", ".join(missing[:5]) + (", ..." if len(missing) > 5 else "")
        raise StressError(f"run {number} lacks {len(missing)} node(s) that devices need: {listed} "
                          f"({missing[0]} is on {user.name})")
    zero = np.zeros_like(run.time)
    found = []
    for device in devices:
        waves = [zero if node == GROUND else run.voltages[node] for node in device.nodes]
        for first, second in PAIRS:
            # argmax takes the first of equal values, so the earliest time
            difference = np.abs(waves[first] - waves[second])
            index = int(np.argmax(difference))
            found.append(Stress(float(difference[index]), device, (TERMINALS[first], TERMINALS[second]),
                                float(run.time[index]), number, run.title))
    return min(found, key=rank)


def worsts(devices, runs):
    """Each run's worst, in run order."""
    if not devices:
        raise StressError("no sg13_lv device to judge")
    if not runs:
        raise StressError("no run to judge")
    return [run_worst(devices, run, number) for number, run in enumerate(runs, 1)]


def greatest(devices, runs):
    """The largest |V(t1) - V(t2)| over every device, terminal pair, run and time point.

    Of equal values the device first in name order is taken, then the pair first in d g s b order,
    then the earlier run and the earlier time, so the order of the inputs does not matter.
    """
    return min(worsts(devices, runs), key=rank)


def figure_text(value):
    """The figure in volts to 0.1 mV, rounded up, so that rounding never brings it under a limit.
    The value is first rounded to 1 nV, to keep the last bit of a float from rounding up a whole step."""
    exact = Decimal(repr(float(value))).quantize(Decimal("1e-9"), rounding=ROUND_HALF_EVEN)
    return str(exact.quantize(Decimal("1e-4"), rounding=ROUND_CEILING))


def describe(stress):
    first, second = stress.pair
    nodes = dict(zip(TERMINALS, stress.device.nodes))
    run = f"run {stress.run}" + (f" ({stress.title})" if stress.title else "")
    return (f"{stress.device.name} ({stress.device.model}), {WORDS[first]} to {WORDS[second]} "
            f"({first} {nodes[first]}, {second} {nodes[second]}), {figure_text(stress.value)} V "
            f"at {stress.time * 1e9:.4f} ns in {run}")


def judge(devices, runs, label):
    """Print each run's worst and return the overall worst."""
    nodes = {node for device in devices for node in device.nodes if node != GROUND}
    print(f"{label}: {len(devices)} sg13_lv devices on {len(nodes)} nodes, {len(runs)} run(s)", flush=True)
    found = worsts(devices, runs)
    for stress in found:
        print(f"run {stress.run} worst: {describe(stress)}", flush=True)
    return min(found, key=rank)


# Command line
def setting(option, variable, what):
    """The environment variable when set, else the option, as the bench posts take SIGNOFF_DIR."""
    value = os.environ.get(variable) or option
    if not value:
        raise StressError(f"neither {variable} nor an option names the {what}")
    return Path(value)


def render_deck(name, templates, values):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader([str(templates), str(render.TEMPLATES)]),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    try:
        return environment.get_template(f"{name}.sp.j2").render(load=render.LOAD, run=SETTINGS.get(name, {}),
                                                                 pair_load=render.pair_load(spec.load(spec.LIMITS)),
                                                                 **values)
    except jinja2.TemplateNotFound:
        raise StressError(f"no template {name}.sp.j2 in {templates}") from None
    except jinja2.TemplateError as error:
        raise StressError(f"template {name}.sp.j2: {error}") from None


def transients(deck):
    """Stop time of every tran line in the deck, in order."""
    stops = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == "tran":
            if len(words) < 3:
                raise StressError(f"tran line {line.strip()!r} has no stop time")
            try:
                stops.append(parse_value(words[2], "s"))
            except ValueError as error:
                raise StressError(f"tran line {line.strip()!r}: {error}") from None
    return stops


def save_lines(devices):
    nodes = sorted({node for device in devices for node in device.nodes if node != GROUND})
    return "\n".join(".save " + " ".join(f"v({node})" for node in nodes[start:start + SAVES_PER_LINE])
                     for start in range(0, len(nodes), SAVES_PER_LINE))


def bench(arguments):
    """Write the deck, run ngspice on it and judge its raw file."""
    folder = setting(arguments.dir, "SIGNOFF_DIR", "run folder")
    header = setting(arguments.header, "SIGNOFF_HEADER", "model header")
    netlist = setting(arguments.netlist, "SIGNOFF_NETLIST", "netlist")
    for path, what in ((folder, "run folder"), (header, "model header"), (netlist, "netlist")):
        if not path.exists():
            raise StressError(f"{what} {path} is missing")
    name = arguments.name
    deck_path = folder / f"{name}.sp"
    raw_path = folder / f"{name}.raw"
    log_path = folder / f"{name}.log"
    includes = f".include {header.resolve()}\n.include {netlist.resolve()}"

    # Render once for the instance, then again with its nodes saved
    values = {"header": includes, "raw": raw_path.name}
    deck_path.write_text(render_deck(name, arguments.templates, dict(values, saves="")))
    nets, cell = instance_line(deck_path, arguments.instance)
    devices = read_devices(netlist, cell, nets, arguments.instance)
    if not devices:
        raise StressError(f"{netlist}: {cell} holds no sg13_lv device")
    deck = render_deck(name, arguments.templates, dict(values, saves=save_lines(devices)))
    deck_path.write_text(deck)
    stops = transients(deck)
    if not stops:
        raise StressError(f"{deck_path} runs no tran")

    # Run ngspice on one thread, with no raw file left from an earlier run
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise StressError("ngspice is not on the PATH")
    raw_path.unlink(missing_ok=True)
    print(f"{name}: running ngspice on {deck_path}", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run([ngspice, "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    errors = [line.strip() for line in log_path.read_text(errors="replace").splitlines()
              if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        reason = f"; first error: {errors[0]}" if errors else ""
        raise StressError(f"ngspice exited with {result.returncode}{reason} (log {log_path})")

    # Hold the raw file to the deck's transients
    runs = read_raw(raw_path)
    if len(runs) != len(stops):
        raise StressError(f"{raw_path} holds {len(runs)} plots for the deck's {len(stops)} tran lines")
    for number, (run, stop) in enumerate(zip(runs, stops), 1):
        if run.time[-1] < stop * (1 - 1e-9):
            raise StressError(f"{raw_path} plot {number} ends at {run.time[-1]:.4g} s, before its stop {stop:.4g} s")
    return judge(devices, runs, name)


def read(arguments):
    """Judge an existing raw file against the netlist under the deck's instance."""
    nets, cell = instance_line(arguments.deck, arguments.instance)
    devices = read_devices(arguments.netlist, cell, nets, arguments.instance)
    if not devices:
        raise StressError(f"{arguments.netlist}: {cell} holds no sg13_lv device")
    return judge(devices, read_raw(arguments.raw), str(arguments.raw))


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--instance", default="Xdut", help="instance of the cell under test in the deck")
    top = argparse.ArgumentParser(prog="python3 -m albtile.checks.stress",
                                  description="Greatest voltage across any two terminals of an sg13_lv device.")
    modes = top.add_subparsers(dest="mode", required=True, metavar="MODE")

    run = modes.add_parser("bench", parents=[common], help="render a stress deck, run ngspice and judge it")
    run.add_argument("name", help="template NAME.sp.j2 in the templates folder")
    run.add_argument("--templates", default=str(TEMPLATES), help="folder of the stress templates")
    run.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    run.add_argument("--header", help="model header when SIGNOFF_HEADER is not set")
    run.add_argument("--netlist", help="cell netlist when SIGNOFF_NETLIST is not set")

    existing = modes.add_parser("read", parents=[common], help="judge an existing ASCII raw file")
    existing.add_argument("--netlist", required=True, help="netlist that holds the cell")
    existing.add_argument("--raw", required=True, help="ASCII raw file of the run")
    existing.add_argument("--deck", required=True, help="deck whose instance line places the cell")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        worst = bench(arguments) if arguments.mode == "bench" else read(arguments)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    # Print the figure last, once every check has run
    print(f"worst: {describe(worst)}")
    print(f"lv_max_v = {figure_text(worst.value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
