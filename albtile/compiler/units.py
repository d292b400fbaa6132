"""Unit cells of the tile maps."""

from dataclasses import dataclass

MODELS = {"nmos": "sg13_lv_nmos"}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    terminals: tuple
    size_path: tuple
    size_names: tuple
    devices: tuple

    @property
    def ports(self):
        return self.terminals + ("bulk",)

    def sizes(self, sizing):
        """Return the unit's device sizes from a parsed sizing file."""
        node = sizing
        for depth, key in enumerate(self.size_path):
            if not isinstance(node, dict) or key not in node:
                raise SizingError(f"the sizing has no {'.'.join(self.size_path[:depth + 1])}")
            node = node[key]
        sizes = {}
        for name in self.size_names:
            where = ".".join(self.size_path + (name,))
            if not isinstance(node, dict) or name not in node:
                raise SizingError(f"the sizing has no {where}")
            sizes[name] = checked_size(node[name], where)
        return sizes

    def subcircuit(self, sizes):
        rows = [f".subckt {self.name} {' '.join(self.ports)}"]
        rows += [device(*line, sizes[size]) for *line, size in self.devices]
        rows.append(".ends")
        return rows


def checked_size(size, where):
    if not isinstance(size, dict):
        raise SizingError(f"{where} is not a mapping of kind, w, l and ng")
    missing = [key for key in ("kind", "w", "l", "ng") if key not in size]
    if missing:
        raise SizingError(f"{where} has no {', '.join(missing)}")
    if not isinstance(size["kind"], str) or size["kind"] not in MODELS:
        raise SizingError(f"{where}.kind is {size['kind']!r}, not one of {', '.join(MODELS)}")
    for key in ("w", "l"):
        value = size[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizingError(f"{where}.{key} is {value!r}, not a positive number of um")
    if isinstance(size["ng"], bool) or not isinstance(size["ng"], int) or size["ng"] < 1:
        raise SizingError(f"{where}.ng is {size['ng']!r}, not a whole number of fingers")
    return {key: size[key] for key in ("kind", "w", "l", "ng")}


def device(name, drain, gate, source, bulk, size):
    return f"X{name} {drain} {gate} {source} {bulk} {MODELS[size['kind']]} w={size['w']}u l={size['l']}u ng={size['ng']}"


UNITS = {
    "current_cell": Unit(
        name="current_cell",
        terminals=("tail", "dump", "gate", "select", "select_bar", "source"),
        size_path=("dca", "dac", "unit"),
        size_names=("source", "switch"),
        # Name, drain, gate, source, bulk and size of the source and the switches to tail and dump
        devices=(
            ("S", "x", "gate", "source", "bulk", "source"),
            ("T", "tail", "select", "x", "bulk", "switch"),
            ("U", "dump", "select_bar", "x", "bulk", "switch"),
        ),
    ),
}
