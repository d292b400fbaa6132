"""Common-centroid planner for binary-weighted DAC maps."""

import argparse
import sys
from itertools import combinations, permutations
from pathlib import Path

from albtile.compiler.maps import NET

DUMMY = "D"
TRACKS = {"tail": 1.0, "dump": 1.0, "vss": 0.6}
STRAPS = ["tail", "dump", "vss"]
EXHAUSTIVE_BANDS = 8


class PlanError(ValueError):
    pass


def bands(rows):
    """Row pairs mirrored about the centre line, centre first, as (top, bottom)."""
    half = rows // 2
    pairs = [(half - 1 - b, rows - half + b) for b in range(half)]
    if rows % 2:
        pairs.insert(0, (half, half))
    return pairs


def slot_tiles(band, column, columns):
    """The two point-symmetric tiles of one slot, top row first."""
    top, bottom = band
    return [(top, column), (bottom, columns - 1 - column)]


def band_slots(band, columns):
    top, bottom = band
    return list(range(columns // 2 if top == bottom else columns))


def balanced_order(slots, columns):
    """Order columns so that every leading run has close to the row's mean square offset and little net offset."""
    centre = (columns - 1) / 2
    target = sum((c - centre) ** 2 for c in range(columns)) / columns
    order, square, offset = [], 0.0, 0.0
    left = list(slots)
    while left:
        def cost(c):
            return (round(abs((square + (c - centre) ** 2) / (len(order) + 1) - target), 9),
                    round(abs(offset + c - centre), 9), c)
        column = min(left, key=cost)
        order.append(column)
        left.remove(column)
        square += (column - centre) ** 2
        offset += column - centre
    return order


def pack(items, capacities, first_taken):
    """Fill bands centre first with the smallest whole segment, then the largest remainder."""
    left = dict(items)
    contents = []
    for index, capacity in enumerate(capacities):
        band = []
        if not (index == 0 and first_taken):
            fitting = [symbol for symbol, count in left.items() if 0 < count <= capacity]
            if fitting:
                small = min(fitting, key=lambda symbol: (left[symbol], list(left).index(symbol)))
                band.append((small, left[small]))
                capacity -= left[small]
                left[small] = 0
        while capacity and any(left.values()):
            large = max(left, key=lambda symbol: (left[symbol], -list(left).index(symbol)))
            taken = min(capacity, left[large])
            band.append((large, taken))
            capacity -= taken
            left[large] -= taken
        contents.append(band)
    if any(left.values()):
        raise PlanError("the segments do not fit the array")
    return contents


def square_errors(contents, order, band_list, rows, seed_tile, weights):
    """Each segment's sum of squared row offsets less its share of the array's."""
    centre = (rows - 1) / 2
    sums = {symbol: 0.0 for symbol in weights}
    symbol, (row, _) = seed_tile
    sums[symbol] += (row - centre) ** 2
    for band_index, position in enumerate(order):
        top, bottom = band_list[position]
        for symbol, pairs in contents[band_index]:
            if symbol in sums:
                sums[symbol] += pairs * ((top - centre) ** 2 + (bottom - centre) ** 2)
    mean = sum(sums.values()) / sum(weights.values())
    return {symbol: sums[symbol] - weights[symbol] * mean for symbol in weights}


def spread(contents, band_list, rows, seed_tile, weights):
    """Order the bands other than the centre one for the least summed square-offset error."""
    order = list(range(len(contents)))

    def cost(candidate):
        errors = square_errors(contents, candidate, band_list, rows, seed_tile, weights)
        return round(sum(abs(error) for error in errors.values()), 9)

    # Try every order of a few bands, and swap pairs of bands for more
    if len(order) - 1 <= EXHAUSTIVE_BANDS:
        return min(([0] + list(tail) for tail in permutations(order[1:])), key=cost)
    best = cost(order)
    while True:
        trials = []
        for i, j in combinations(range(1, len(order)), 2):
            trial = list(order)
            trial[i], trial[j] = trial[j], trial[i]
            trials.append((cost(trial), trial))
        value, trial = min(trials, key=lambda pair: pair[0])
        if value >= best:
            return order
        best, order = value, trial


def plan(bits, rows, columns):
    """Return the interior grid, rows of segment symbols and dummies."""
    if bits < 1:
        raise PlanError("--bits must be at least 1")
    if rows < 1 or columns < 1:
        raise PlanError("--rows and --columns must be at least 1")
    units = 2 ** bits - 1
    tiles = rows * columns
    centre_tile = rows % 2 == 1 and columns % 2 == 1
    needed = units if centre_tile else units + 1
    if tiles < needed:
        beside = "" if centre_tile else " and the dummy beside the 1-unit segment"
        raise PlanError(f"{rows} x {columns} tiles cannot hold {units} units{beside}")

    # Place the 1-unit segment at the centre, or beside it with a dummy opposite
    band_list = bands(rows)
    grid = [[None] * columns for _ in range(rows)]
    seed_column = (columns - 1) // 2
    if centre_tile:
        seed_tile = ("0", (rows // 2, columns // 2))
        grid[rows // 2][columns // 2] = "0"
    else:
        (row, column), (opposite_row, opposite_column) = slot_tiles(band_list[0], seed_column, columns)
        seed_tile = ("0", (row, column))
        grid[row][column] = "0"
        grid[opposite_row][opposite_column] = DUMMY

    # Pack the other segments into bands as point-symmetric pairs
    items = [(str(k), 2 ** (k - 1)) for k in range(bits - 1, 0, -1)]
    pairs = sum(len(band_slots(band, columns)) for band in band_list) - (0 if centre_tile else 1)
    spare = pairs - sum(count for _, count in items)
    if spare:
        items.append((DUMMY, spare))
    capacities = [len(band_slots(band, columns)) for band in band_list]
    if not centre_tile:
        capacities[0] -= 1
    contents = pack(items, capacities, first_taken=not centre_tile)

    # Order the bands so that every segment sees close to the array's mean square row offset
    weights = {str(k): 2 ** k for k in range(bits)}
    order = spread(contents, band_list, rows, seed_tile, weights)

    # Give each band's columns in balanced order, smaller segments first
    for index, position in enumerate(order):
        band = band_list[position]
        slots = band_slots(band, columns)
        if position == 0 and not centre_tile:
            slots.remove(seed_column)
        free = iter(balanced_order(slots, columns))
        for symbol, count in sorted(contents[index], key=lambda item: item[1]):
            for _ in range(count):
                for row, column in slot_tiles(band, next(free), columns):
                    grid[row][column] = symbol
    return grid


def with_ring(grid):
    width = len(grid[0]) + 2
    return [[DUMMY] * width] + [[DUMMY] + row + [DUMMY] for row in grid] + [[DUMMY] * width]


def segment_nets(k):
    return {"tail": "tail", "dump": "dump", "gate": "bias", "select": f"bit{k}", "select_bar": f"bit{k}_b",
            "source": "vss"}


def flow(mapping):
    return "{" + ", ".join(f"{key}: {value}" for key, value in mapping.items()) + "}"


def map_text(grid, bits, header, name="dac"):
    symbols = [str(k) for k in range(bits - 1, -1, -1)] + [DUMMY]
    counts = {symbol: sum(row.count(symbol) for row in grid) for symbol in symbols}
    ports = ["tail", "dump", "bias"] + [f"bit{k}" for k in range(bits)] + [f"bit{k}_b" for k in range(bits)] + ["vss"]
    lines = [f"# {header}", f"name: {name}", "unit: current_cell", "substrate: vss",
             f"ports: [{', '.join(ports)}]", f"tracks: {flow(TRACKS)}", f"straps: [{', '.join(STRAPS)}]", "legend:"]
    lines += [f'  "{k}": {{nets: {flow(segment_nets(k))}}}' for k in range(bits - 1, -1, -1)]
    # Give the dummies the units' gate line: the edge tiles then sit at the units' gate voltage, and
    # their sources' gate capacitance damps the select lines' kicks on the line
    dummy_nets = {terminal: "bias" if terminal == "gate" else "vss" for terminal in segment_nets(0)}
    lines.append(f'  "{DUMMY}": {{dummy: true, nets: {flow(dummy_nets)}}}')
    lines.append("devices: {" + ", ".join(f'"{symbol}": {counts[symbol]}' for symbol in symbols) + "}")
    lines.append("grid: |")
    lines += ["  " + " ".join(row) for row in grid]
    return "\n".join(lines) + "\n"


def row_nets(grid, legend_nets):
    """Nets that each row's tracks carry."""
    return [sorted({net for symbol in row for net in legend_nets[symbol].values()}) for row in grid]


def summary(grid, bits):
    """Lines describing each segment's rows and square offsets, and the tracks per row."""
    legend = {str(k): segment_nets(k) for k in range(bits)}
    legend[DUMMY] = {terminal: "vss" for terminal in segment_nets(0)}
    counts = [len(nets) for nets in row_nets(grid, legend)]
    rows, columns = len(grid), len(grid[0])
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2
    tiles = {str(k): [(r, c) for r in range(rows) for c in range(columns) if grid[r][c] == str(k)] for k in range(bits)}
    active = [tile for group in tiles.values() for tile in group]
    mean_row = sum((r - centre_row) ** 2 for r, _ in active) / len(active)
    mean_column = sum((c - centre_column) ** 2 for _, c in active) / len(active)
    lines = [f"tracks per row: {' '.join(map(str, counts))} (worst {max(counts)})",
             "quadratic gradient error: each segment's summed square offset less its share, in pitch^2",
             "segment  tiles  rows  row error  column error"]
    for k in range(bits - 1, -1, -1):
        group = tiles[str(k)]
        row_error = sum((r - centre_row) ** 2 - mean_row for r, _ in group)
        column_error = sum((c - centre_column) ** 2 - mean_column for _, c in group)
        lines.append(f"{k:>7}  {len(group):>5}  {len({r for r, _ in group}):>4}  {row_error:>9.2f}  {column_error:>12.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a common-centroid DAC tile map.")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--columns", type=int, required=True)
    parser.add_argument("--name", default="dac")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    if not NET.match(args.name):
        print(f"planner: --name {args.name!r} is not a cell name", file=sys.stderr)
        return 1
    command = f"python -m albtile.compiler.planner --bits {args.bits} --rows {args.rows} --columns {args.columns}"
    if args.name != "dac":
        command += f" --name {args.name}"
    print(f"planner: {args.bits} bits on {args.rows} x {args.columns} tiles", flush=True)
    try:
        grid = with_ring(plan(args.bits, args.rows, args.columns))
    except PlanError as error:
        print(f"planner: {error}", file=sys.stderr)
        return 1
    for line in summary(grid, args.bits):
        print(f"planner: {line}", flush=True)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(map_text(grid, args.bits, f"Generated by {command}; do not edit", args.name))
    print(f"planner: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
