"""Tile map reader."""

import math
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from albtile.compiler.units import UNITS

REQUIRED = ("name", "unit", "substrate", "ports", "legend", "devices", "grid")
OPTIONAL = ("tracks", "straps")
LEGEND_KEYS = ("nets", "dummy")
DEFAULT_TRACK_UM = 0.2
NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
SYMBOL = re.compile(r"[A-Za-z0-9_]+\Z")


class MapError(ValueError):
    pass


@dataclass
class Symbol:
    dummy: bool
    nets: dict


@dataclass
class TileMap:
    path: Path
    name: str
    unit: str
    substrate: str
    ports: list
    legend: dict
    devices: dict
    grid: list
    tracks: dict = field(default_factory=dict)
    straps: list = field(default_factory=list)

    @property
    def rows(self):
        return len(self.grid)

    @property
    def columns(self):
        return len(self.grid[0])

    def placed(self):
        return Counter(symbol for row in self.grid for symbol in row)

    def differences(self):
        """Symbols whose grid count differs from devices, as (symbol, counted, placed)."""
        placed = self.placed()
        return [(symbol, self.devices.get(symbol, 0), placed[symbol])
                for symbol in self.legend if self.devices.get(symbol, 0) != placed[symbol]]

    def used_nets(self):
        return legend_nets(self.legend)

    def track_width(self, net):
        return self.tracks.get(net, DEFAULT_TRACK_UM)


def legend_nets(legend):
    nets = []
    for symbol in legend.values():
        nets += [net for net in symbol.nets.values() if net not in nets]
    return nets


def shown(node):
    if isinstance(node, yaml.ScalarNode):
        return repr(node.value)
    return "a list" if isinstance(node, yaml.SequenceNode) else "a mapping"


class Reader:
    def __init__(self, path):
        self.path = Path(path)

    def fail(self, line, text):
        raise MapError(f"{self.path}:{line}: {text}")

    def line(self, node):
        return node.start_mark.line + 1

    def value(self, node):
        try:
            return yaml.SafeLoader("").construct_document(node)
        except yaml.YAMLError as error:
            self.fail(self.line(node), f"cannot read the value: {error}")

    def mapping(self, node, what):
        """Return (key, key node, value node) for each entry, refusing duplicate or unreadable keys."""
        if not isinstance(node, yaml.MappingNode):
            self.fail(self.line(node), f"{what} is not a mapping")
        entries = []
        seen = {}
        for key_node, value_node in node.value:
            if not isinstance(key_node, yaml.ScalarNode):
                self.fail(self.line(key_node), f"a key of {what} is not a plain name")
            key = self.value(key_node)
            if key in seen:
                self.fail(self.line(key_node), f"{what} repeats {key!r} (first on line {seen[key]})")
            seen[key] = self.line(key_node)
            entries.append((key, key_node, value_node))
        return entries

    def net(self, node, what):
        net = self.value(node)
        if not isinstance(net, str) or not NET.match(net):
            self.fail(self.line(node), f"{what} is {shown(node)}, not a net name")
        return net

    def symbol(self, node, what):
        symbol = self.value(node)
        if not isinstance(symbol, str):
            self.fail(self.line(node), f"{what} {shown(node)} is not a string; quote it")
        if not SYMBOL.match(symbol):
            self.fail(self.line(node), f"{what} {symbol!r} is not letters, digits and underscores")
        return symbol

    def read(self):
        if not self.path.is_file():
            raise MapError(f"{self.path}: no such file")
        try:
            text = self.path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise MapError(f"{self.path}: cannot read the file: {error}") from None
        try:
            root = yaml.compose(text, Loader=yaml.SafeLoader)
        except yaml.YAMLError as error:
            mark = getattr(error, "problem_mark", None) or getattr(error, "context_mark", None)
            line = mark.line + 1 if mark else 1
            reason = getattr(error, "problem", None) or str(error)
            context = getattr(error, "context", None)
            if context and getattr(error, "context_mark", None):
                reason = f"{context} from line {error.context_mark.line + 1}, {reason}"
            self.fail(line, f"not readable YAML: {reason}")
        if root is None:
            self.fail(1, "the map is empty")

        # Check the top-level keys
        sections = {}
        for key, key_node, value_node in self.mapping(root, "the map"):
            if key not in REQUIRED + OPTIONAL:
                self.fail(self.line(key_node), f"unknown key {key!r}")
            sections[key] = value_node
        missing = [key for key in REQUIRED if key not in sections]
        if missing:
            self.fail(self.line(root), f"the map has no {', '.join(missing)}")

        # Read the name, unit and substrate
        name = self.net(sections["name"], "name")
        unit_name = self.value(sections["unit"])
        if not isinstance(unit_name, str) or unit_name not in UNITS:
            self.fail(self.line(sections["unit"]), f"unknown unit {shown(sections['unit'])}, not one of {', '.join(UNITS)}")
        if name in UNITS:
            self.fail(self.line(sections["name"]), f"name {name!r} is the name of a unit")
        substrate = self.net(sections["substrate"], "substrate net")

        legend = self.legend(sections["legend"], UNITS[unit_name].terminals)
        devices = self.devices(sections["devices"], legend)
        ports = self.ports(sections["ports"], legend, substrate)
        tracks = self.tracks(sections["tracks"], legend) if "tracks" in sections else {}
        straps = self.straps(sections["straps"], legend, substrate, ports) if "straps" in sections else []
        grid = self.grid(sections["grid"], legend)
        return TileMap(self.path, name, unit_name, substrate, ports, legend, devices, grid, tracks, straps)

    def legend(self, node, terminals):
        legend = {}
        for _, key_node, entry_node in self.mapping(node, "legend"):
            symbol = self.symbol(key_node, "legend symbol")
            where = f"legend entry {symbol!r}"
            entry = {}
            for key, part_key, part_node in self.mapping(entry_node, where):
                if key not in LEGEND_KEYS:
                    self.fail(self.line(part_key), f"{where} has an unknown key {key!r}")
                entry[key] = part_node
            if "nets" not in entry:
                self.fail(self.line(key_node), f"{where} has no nets")
            dummy = self.value(entry["dummy"]) if "dummy" in entry else False
            if not isinstance(dummy, bool):
                self.fail(self.line(entry["dummy"]), f"{where}: dummy is {dummy!r}, not true or false")

            # Take exactly the unit's terminals
            nets = {}
            for terminal, terminal_node, net_node in self.mapping(entry["nets"], f"the nets of {where}"):
                if terminal not in terminals:
                    self.fail(self.line(terminal_node), f"{where} names {terminal!r}, not a terminal of the unit")
                nets[terminal] = self.net(net_node, f"{where}: the net of {terminal}")
            missing = [terminal for terminal in terminals if terminal not in nets]
            if missing:
                self.fail(self.line(entry["nets"]), f"{where} gives no net for {', '.join(missing)}")
            legend[symbol] = Symbol(dummy, {terminal: nets[terminal] for terminal in terminals})
        if not legend:
            self.fail(self.line(node), "the legend is empty")
        return legend

    def devices(self, node, legend):
        devices = {}
        for _, key_node, count_node in self.mapping(node, "devices"):
            symbol = self.symbol(key_node, "devices symbol")
            if symbol not in legend:
                self.fail(self.line(key_node), f"devices counts {symbol!r}, which the legend does not give")
            count = self.value(count_node)
            if isinstance(count, bool) or not isinstance(count, int):
                self.fail(self.line(count_node), f"the count of {symbol!r} is {shown(count_node)}, not a whole number")
            if count < 0:
                self.fail(self.line(count_node), f"the count of {symbol!r} is negative")
            devices[symbol] = count
        return devices

    def ports(self, node, legend, substrate):
        if not isinstance(node, yaml.SequenceNode):
            self.fail(self.line(node), "ports is not a list")
        ports = []
        for port_node in node.value:
            port = self.net(port_node, "port")
            if port in ports:
                self.fail(self.line(port_node), f"port {port!r} is listed twice")
            ports.append(port)
        missing = [net for net in legend_nets(legend) if net not in ports]
        if missing:
            self.fail(self.line(node), f"ports do not include {', '.join(missing)}, which the legend uses")
        if substrate not in ports:
            self.fail(self.line(node), f"ports do not include the substrate net {substrate}")
        return ports

    def tracks(self, node, legend):
        used = legend_nets(legend)
        tracks = {}
        for _, key_node, width_node in self.mapping(node, "tracks"):
            net = self.net(key_node, "track net")
            if net not in used:
                self.fail(self.line(key_node), f"track {net!r} is not a net of the legend")
            width = self.value(width_node)
            if isinstance(width, bool) or not isinstance(width, (int, float)) or not 0 < width < math.inf:
                self.fail(self.line(width_node), f"the track width of {net!r} is {shown(width_node)}, not a positive number of um")
            tracks[net] = width
        return tracks

    def straps(self, node, legend, substrate, ports):
        if not isinstance(node, yaml.SequenceNode):
            self.fail(self.line(node), "straps is not a list")
        used = legend_nets(legend) + [substrate]
        straps = []
        for net_node in node.value:
            net = self.net(net_node, "strap net")
            if net in straps:
                self.fail(self.line(net_node), f"strap {net!r} is listed twice")
            if net not in ports:
                self.fail(self.line(net_node), f"strap {net!r} is not a port")
            if net not in used:
                self.fail(self.line(net_node), f"strap {net!r} is not a net of the legend")
            straps.append(net)
        return straps

    def grid(self, node, legend):
        text = self.value(node)
        if not isinstance(text, str):
            self.fail(self.line(node), "grid is not text")

        # Count lines from the one after the indicator of a literal block
        lines = text.rstrip("\n").split("\n")
        first = self.line(node) + 1 if node.style == "|" else self.line(node)
        grid = []
        for index, row_text in enumerate(lines):
            line = first + index if node.style == "|" else first
            row = row_text.split()
            if not row:
                self.fail(line, f"grid row {index + 1} is empty")
            if grid and len(row) != len(grid[0]):
                self.fail(line, f"grid row {index + 1} has {len(row)} tiles, row 1 has {len(grid[0])}")
            unknown = [symbol for symbol in row if symbol not in legend]
            if unknown:
                self.fail(line, f"grid row {index + 1} uses {unknown[0]!r}, which the legend does not give")
            grid.append(row)
        return grid


def read_map(path):
    return Reader(path).read()
