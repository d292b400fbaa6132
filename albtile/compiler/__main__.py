"""Tile map compiler command."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import yaml

from albtile.compiler.maps import MapError, read_map
from albtile.compiler.netlister import netlist
from albtile.compiler.units import UNITS, SizingError

TILER = Path(__file__).with_name("tiler.py")


class CompileError(Exception):
    pass


def say(text):
    print(f"compiler: {text}", flush=True)


def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise CompileError(f"sizing file {path} is missing")
    try:
        sizing = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise CompileError(f"sizing file {path} cannot be read: {error}") from None
    if not isinstance(sizing, dict):
        raise CompileError(f"sizing file {path} is not a mapping")
    return sizing


def plan(tile_map, sizes, sizing):
    """The tiler's input, so that KLayout code never parses YAML."""
    unit = UNITS[tile_map.unit]

    # Take the unit current from beside the unit's sizes, for the tiler's bus widths
    node = sizing
    for key in unit.size_path[:-1]:
        node = node.get(key) if isinstance(node, dict) else None
    where = ".".join(unit.size_path[:-1] + ("unit_ua",))
    if not isinstance(node, dict) or "unit_ua" not in node:
        raise SizingError(f"the sizing has no {where}")
    unit_ua = node["unit_ua"]
    if isinstance(unit_ua, bool) or not isinstance(unit_ua, (int, float)) or not unit_ua > 0:
        raise SizingError(f"{where} is {unit_ua!r}, not a positive current in uA")
    return {
        "name": tile_map.name,
        "unit": unit.name,
        "terminals": list(unit.terminals),
        "substrate": tile_map.substrate,
        "ports": tile_map.ports,
        "tracks": {net: tile_map.track_width(net) for net in tile_map.used_nets()},
        "straps": tile_map.straps,
        "sizes": sizes,
        "unit_ua": unit_ua,
        "legend": {symbol: {"dummy": entry.dummy, "nets": entry.nets} for symbol, entry in tile_map.legend.items()},
        "grid": tile_map.grid,
    }


def run_tiler(plan_path, gds):
    if not TILER.is_file():
        raise CompileError(f"the tiler {TILER} is missing, so no layout can be drawn")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CompileError("PDK_ROOT is not set, so the kit's KLayout folder cannot be found")
    kit_klayout = Path(pdk_root, "ihp-sg13g2", "libs.tech", "klayout")
    if not kit_klayout.is_dir():
        raise CompileError(f"the kit's KLayout folder {kit_klayout} is missing")
    klayout = shutil.which(os.environ.get("KLAYOUT", "klayout"))
    if not klayout:
        raise CompileError(f"{os.environ.get('KLAYOUT', 'klayout')} is not on the PATH")

    # Remove the old layout first, so a run that writes nothing is caught
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    command = [klayout, "-zz", "-r", str(TILER), "-rd", f"plan={plan_path}", "-rd", f"out={gds}"]
    say(f"running {' '.join(command)}")
    # Give klayout a temporary folder of its own: the kit's PCell library writes fixed file names
    # there, and two runs at once (parallel fault builds) would remove each other's files.
    with tempfile.TemporaryDirectory(prefix="albtile-klayout-") as private:
        environment = dict(os.environ, KLAYOUT_PATH=str(kit_klayout), TMPDIR=private)
        result = subprocess.run(command, env=environment)
    if result.returncode != 0:
        raise CompileError(f"klayout stopped with exit status {result.returncode}")
    if not gds.is_file():
        raise CompileError(f"klayout finished but wrote no {gds}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m albtile.compiler",
                                     description="Write a tile map's schematic and, with --gds, its layout.")
    parser.add_argument("map")
    parser.add_argument("--sizing", default="build/sizing/emitter.yaml")
    parser.add_argument("--spice", required=True)
    parser.add_argument("--gds")
    parser.add_argument("--plan", help="JSON plan for the tiler (default build/compiler/NAME.json)")
    args = parser.parse_args(argv)

    try:
        say(f"reading {args.map}")
        tile_map = read_map(args.map)
        for symbol, counted, placed in tile_map.differences():
            say(f"warning: {args.map}: devices counts {counted} of {symbol!r} but the grid places {placed}")
        placed = sum(len(row) for row in tile_map.grid)
        say(f"{tile_map.name}: {tile_map.rows} x {tile_map.columns} tiles of {tile_map.unit}, {placed} placed, "
            f"{sum(tile_map.devices.values())} counted")

        # Write the schematic
        sizing = read_sizing(args.sizing)
        unit = UNITS[tile_map.unit]
        sizes = unit.sizes(sizing)
        spice = Path(args.spice)
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(netlist(tile_map, sizing, source=args.map))
        say(f"wrote {spice}")

        # Hand the plan to the tiler
        if args.gds:
            plan_path = Path(args.plan or f"build/compiler/{tile_map.name}.json")
            plan_path.parent.mkdir(parents=True, exist_ok=True)
            plan_path.write_text(json.dumps(plan(tile_map, sizes, sizing), indent=1) + "\n")
            say(f"wrote {plan_path}")
            run_tiler(plan_path, Path(args.gds))
            say(f"wrote {args.gds}")
    except (MapError, SizingError, CompileError) as error:
        print(f"compiler: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
