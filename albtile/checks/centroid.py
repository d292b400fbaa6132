"""Segment centroid check on a tile map."""

import argparse
import math
import sys
from dataclasses import dataclass

from albtile.compiler.maps import MapError, read_map

TOLERANCE = 0.75


@dataclass
class Segment:
    symbol: str
    tiles: int
    row: float
    column: float

    @property
    def offset(self):
        return math.hypot(self.row, self.column)


def segments(tile_map):
    """Centroid of every non-dummy symbol, in pitches from the centre of the whole grid."""
    centre_row, centre_column = (tile_map.rows - 1) / 2, (tile_map.columns - 1) / 2
    found = []
    for symbol, entry in tile_map.legend.items():
        if entry.dummy:
            continue
        tiles = [(r, c) for r, row in enumerate(tile_map.grid) for c, placed in enumerate(row) if placed == symbol]
        if not tiles:
            found.append(Segment(symbol, 0, math.nan, math.nan))
            continue
        found.append(Segment(symbol, len(tiles), sum(r for r, _ in tiles) / len(tiles) - centre_row,
                             sum(c for _, c in tiles) / len(tiles) - centre_column))
    return found


def worst(found):
    """The unplaced segment, else the one farthest from the centre."""
    missing = [segment for segment in found if segment.tiles == 0]
    if missing:
        return missing[0]
    return max(found, key=lambda segment: segment.offset)


def tolerance_option(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number of pitches")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check each segment's centroid against the array centre.")
    parser.add_argument("map")
    parser.add_argument("--tolerance", type=tolerance_option, default=TOLERANCE, help="pitches (default %(default)s)")
    args = parser.parse_args(argv)

    try:
        tile_map = read_map(args.map)
    except MapError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2
    found = segments(tile_map)
    if not found:
        print(f"centroid: {args.map}: the legend has no segment, only dummies", file=sys.stderr)
        return 2
    print(f"centroid: {args.map}: {tile_map.rows} x {tile_map.columns} tiles, centre at row "
          f"{(tile_map.rows - 1) / 2:g} column {(tile_map.columns - 1) / 2:g}, tolerance {args.tolerance:g} pitch",
          flush=True)

    # Print the table
    print(f"{'segment':>8} {'tiles':>6} {'row':>8} {'column':>8} {'offset':>8}")
    for segment in found:
        if segment.tiles == 0:
            print(f"{segment.symbol:>8} {0:>6} {'-':>8} {'-':>8} {'-':>8}  not placed")
            continue
        verdict = "over" if segment.offset > args.tolerance else "ok"
        print(f"{segment.symbol:>8} {segment.tiles:>6} {segment.row:>+8.3f} {segment.column:>+8.3f} "
              f"{segment.offset:>8.3f}  {verdict}")

    # Judge the worst segment
    bad = worst(found)
    if bad.tiles == 0:
        print(f"centroid: {args.map}: fail, segment {bad.symbol!r} has no tile in the grid")
        return 1
    verdict = "fail" if bad.offset > args.tolerance else "pass"
    print(f"centroid: {args.map}: {verdict}, worst segment {bad.symbol!r} at {bad.offset:.3f} pitch")
    return 1 if verdict == "fail" else 0


if __name__ == "__main__":
    sys.exit(main())
