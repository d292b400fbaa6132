"""Flat transistor list from a hierarchical SPICE netlist."""

from dataclasses import dataclass, field

from albtile.units import parse_value

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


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


def flatten(subckts, name, nets, prefix, devices, depth=0):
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
            multiplier = int(value(params.get("m", "1")))
            for copy in range(multiplier):
                devices.append(Device(
                    name=path if multiplier == 1 else f"{path}.{copy}",
                    kind=KINDS[model.lower()],
                    drain=net(nodes[0]), gate=net(nodes[1]), source=net(nodes[2]), bulk=net(nodes[3]),
                    w=value(params["w"]) * 1e6, l=value(params["l"]) * 1e6, ng=int(value(params.get("ng", "1"))),
                ))
        elif model in subckts:
            flatten(subckts, model, [net(node) for node in nodes], f"{path}/", devices, depth + 1)
        else:
            raise NetlistError(f"{path}: unknown device kind or subcircuit {model}")


def read(path, top=None):
    with open(path) as handle:
        text = handle.read()
    subckts = read_subckts(text)
    if not subckts:
        raise NetlistError(f"{path}: no subcircuit")
    top = top or list(subckts)[-1]
    if top not in subckts:
        raise NetlistError(f"{path}: no subcircuit {top}")
    devices = []
    flatten(subckts, top, list(subckts[top].ports), "", devices)
    return subckts[top].ports, devices
