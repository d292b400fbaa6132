"""Shared box and via helpers."""

import klayout.db as db

from albtile import kit


def box(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def via_box(x, y):
    half = kit.VIA // 2
    return box(x - half, y - half, x + half, y + half)


def snap(point, grid=kit.GRID):
    return db.Point(point.x - point.x % grid, point.y - point.y % grid)
