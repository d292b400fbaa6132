"""Flat device list from a hierarchical SPICE netlist."""

from dataclasses import dataclass, field

from albtile.units import parse_value

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTORS = {"rppd": "rppd", "rhigh": "rhigh"}
BIPOLARS = {"npn13g2": "npn13G2"}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int

    @property
    def finger(self):
        return self.w / self.ng

    @property
    def terminals(self):
        return {"source": self.source, "drain": self.drain, "gate": self.gate}


@dataclass
class Resistor:
    name: str
    kind: str
    plus: str
    minus: str
    bulk: str
    w: float
    l: float

    @property
    def terminals(self):
        return {"plus": self.plus, "minus": self.minus}


@dataclass
class Bipolar:
    name: str
    kind: str
    collector: str
    base: str
    emitter: str
    bulk: str
    nx: int

    @property
    def terminals(self):
        return {"collector": self.collector, "base": self.base, "emitter": self.emitter}


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


def value(text):
    try:
        return parse_value(text)
    except ValueError as error:
        raise NetlistError(str(error)) from None


def size(params, key, path):
    if key not in params:
        raise NetlistError(f"{path}: no {key}")
    try:
        number = parse_value(params[key])
    except ValueError as error:
        raise NetlistError(f"{path}: {key}: {error}") from None
    if number <= 0:
        raise NetlistError(f"{path}: {key}={params[key]} is not a size")
    return number * 1e6


def copies(params, path):
    multiplier = value(params.get("m", "1"))
    if multiplier < 1 or multiplier != int(multiplier):
        raise NetlistError(f"{path}: m={params['m']} is not a whole count")
    return int(multiplier)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(text):
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = Subckt(words[1], words[2:])
            subckts[words[1]] = current
        elif head == ".ends":
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"element outside any subcircuit: {line}")
        else:
            current.lines.append(words)
    return subckts


def split_element(words):
    nodes, params = [], {}
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = text
        else:
            nodes.append(word)
    if not nodes:
        raise NetlistError(f"element without a model: {' '.join(words)}")
    return nodes[:-1], nodes[-1], params


def whole(params, key, path):
    text = params.get(key, "1")
    number = value(text)
    if number < 1 or number != int(number):
        raise NetlistError(f"{path}: {key}={text} is not a whole count")
    return int(number)


def flatten(subckts, name, nets, prefix, devices, depth=0, bipolar=False):
    if depth > 32:
        raise NetlistError(f"subcircuit nesting too deep at {prefix}")
    subckt = subckts[name]
    if len(nets) != len(subckt.ports):
        raise NetlistError(f"{prefix or name}: {len(nets)} nets for {len(subckt.ports)} ports of {name}")
    binding = dict(zip(subckt.ports, nets))

    # Map local net names to flat ones
    def net(local):
        if local in binding:
            return binding[local]
        return f"{prefix}{local}" if prefix else local

    for words in subckt.lines:
        element = words[0]
        if element[0].lower() != "x":
            raise NetlistError(f"unsupported element {element} in {name}")
        nodes, model, params = split_element(words)
        path = f"{prefix}{element}"
        if model.lower() in KINDS:
            if len(nodes) != 4:
                raise NetlistError(f"{path}: a transistor needs four nodes")
            multiplier = copies(params, path)
            for copy in range(multiplier):
                devices.append(Device(
                    name=path if multiplier == 1 else f"{path}.{copy}",
                    kind=KINDS[model.lower()],
                    drain=net(nodes[0]), gate=net(nodes[1]), source=net(nodes[2]), bulk=net(nodes[3]),
                    w=size(params, "w", path), l=size(params, "l", path), ng=int(value(params.get("ng", "1"))),
                ))
        elif model.lower() in RESISTORS:
            if len(nodes) != 3:
                raise NetlistError(f"{path}: a resistor needs two terminals and a bulk node")
            if nodes[0] == nodes[1]:
                raise NetlistError(f"{path}: both terminals are on {nodes[0]}")
            extra = sorted(set(params) - {"w", "l", "m"})
            if extra:
                raise NetlistError(f"{path}: a resistor takes only w, l and m, not {' '.join(extra)}")
            multiplier = copies(params, path)
            for copy in range(multiplier):
                devices.append(Resistor(
                    name=path if multiplier == 1 else f"{path}.{copy}",
                    kind=RESISTORS[model.lower()],
                    plus=net(nodes[0]), minus=net(nodes[1]), bulk=net(nodes[2]),
                    w=size(params, "w", path), l=size(params, "l", path),
                ))
        elif bipolar and model.lower() in BIPOLARS:
            if len(nodes) != 4:
                raise NetlistError(f"{path}: a bipolar transistor needs collector, base, emitter and bulk nodes")
            extra = sorted(set(params) - {"nx", "m"})
            if extra:
                raise NetlistError(f"{path}: an {model} takes only Nx and m, not {' '.join(extra)}")
            multiplier = copies(params, path)
            for copy in range(multiplier):
                devices.append(Bipolar(
                    name=path if multiplier == 1 else f"{path}.{copy}",
                    kind=BIPOLARS[model.lower()],
                    collector=net(nodes[0]), base=net(nodes[1]), emitter=net(nodes[2]), bulk=net(nodes[3]),
                    nx=whole(params, "nx", path),
                ))
        elif model in subckts:
            flatten(subckts, model, [net(node) for node in nodes], f"{path}/", devices, depth + 1, bipolar)
        else:
            raise NetlistError(f"{path}: unknown device kind or subcircuit {model}")


# Bipolar instances are read only for generators that draw them, so that a row generator
# still refuses an npn13G2 as an unknown device.
def read(path, top=None, bipolar=False):
    with open(path) as handle:
        text = handle.read()
    subckts = read_subckts(text)
    if not subckts:
        raise NetlistError(f"{path}: no subcircuit")
    top = top or list(subckts)[-1]
    if top not in subckts:
        raise NetlistError(f"{path}: no subcircuit {top}")
    devices = []
    flatten(subckts, top, list(subckts[top].ports), "", devices, bipolar=bipolar)
    return subckts[top].ports, devices
