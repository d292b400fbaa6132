"""DAC unit cell sizing and budgets."""

import importlib
import math

from albtile import dca, kit, spec

TABLE = "albtile.mos_table"
STUDY = "python3 studies/mos_table.py"

# Unit sigma, judged at every corner and crossing
SIGMA_MAX = 0.02

# The units share one gate line, so the current they lose at a low tail moves the full scale and not
# the linearity. The budget holds the full-code amplitude at the DCA's headroom to the amplitude row.
# The source counts as saturated while its current's slope against its own drain voltage, with the
# headroom across the unit, is at most twice the bare source's slope at SATURATED_V on its drain.
# The unit's slope against the tail voltage is not used, because near 0.5 V the switch cascodes the
# source at slow and flattens that slope whatever the source does.
SLOPE_RATIO_MAX = 2.0
SATURATED_V = 0.5

# The kit's PCell draws broken devices off these finger rules, and the tile takes up to four fingers
FINGER_GRID_UM = 0.01
FINGERS_MAX = 4

MISMATCH_KEYS = ("delvto_v_um", "factuo_um", "dw_um", "dl_um")
COLUMNS = ("current_ua", "gate_v", "gm_over_i", "gate_ff", "saturated_slope")
SWEEPS = ("unit_ua", "drain_v", "slope")


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def rising(values, length):
    return (isinstance(values, tuple) and len(values) == length and all(number(value) for value in values)
            and all(low < high for low, high in zip(values, values[1:])))


def checked_device(device, where):
    """A (w, l, ng) key of the table, held to the finger rules."""
    if (not isinstance(device, tuple) or len(device) != 3 or not all(number(value) for value in device)
            or not min(device) > 0):
        raise spec.SpecError(f"the MOS table has a {where} that is not (w, l, ng): {device!r}")
    w, _, ng = device
    if not isinstance(ng, int) or ng > FINGERS_MAX:
        raise spec.SpecError(f"the MOS table has a {where} {device!r} outside 1 to {FINGERS_MAX} fingers")
    steps = w / ng / FINGER_GRID_UM
    if w / ng < kit.FINGER_MIN_UM - 1e-9 or abs(steps - round(steps)) > 1e-6:
        raise spec.SpecError(f"the MOS table has a {where} {device!r} whose {w / ng:.4g} um fingers are under "
                             f"{kit.FINGER_MIN_UM} um or off the {FINGER_GRID_UM * 1e3:g} nm grid")
    return device


def readable_row(row, length):
    """Scalars, then the unit's current and source drain rising along the tail and positive slopes."""
    if not isinstance(row, tuple) or len(row) != len(COLUMNS) + len(SWEEPS):
        return False
    scalars, (currents, drains, slopes) = row[:len(COLUMNS)], row[len(COLUMNS):]
    return (all(number(value) for value in scalars) and scalars[-1] > 0 and rising(currents, length)
            and rising(drains, length) and isinstance(slopes, tuple) and len(slopes) == length
            and all(number(value) and value > 0 for value in slopes))


def table():
    """The study's table, refused where any value is missing or cannot be read."""
    try:
        module = importlib.import_module(TABLE)
    except ModuleNotFoundError:
        raise spec.SpecError(f"the MOS table {TABLE} is missing; run {STUDY}") from None
    mismatch = getattr(module, "MISMATCH", None)
    if not isinstance(mismatch, dict):
        raise spec.SpecError("the MOS table has no MISMATCH")
    for key in MISMATCH_KEYS:
        if key not in mismatch or not number(mismatch[key]) or not mismatch[key] > 0:
            raise spec.SpecError(f"the MOS table has no readable kit mismatch value {key}: {mismatch.get(key)!r}")

    # Tail voltages: rising, and holding the compliance and saturation points
    tail = getattr(module, "TAIL_V", None)
    if not isinstance(tail, tuple) or not rising(tail, len(tail)) or len(tail) < 2:
        raise spec.SpecError(f"the MOS table has no rising TAIL_V; run {STUDY}")
    if getattr(module, "HIGH_V", None) != SATURATED_V or not {dca.HEADROOM_MIN_V, SATURATED_V} <= set(tail):
        raise spec.SpecError(f"the MOS table does not hold {dca.HEADROOM_MIN_V} V and {SATURATED_V} V across "
                             f"the unit with its figures at {SATURATED_V} V; run {STUDY}")

    units = getattr(module, "UNITS", None)
    corners = getattr(module, "CORNERS", None)
    if not isinstance(units, dict) or not units or not isinstance(corners, dict):
        raise spec.SpecError("the MOS table has no UNITS or CORNERS")
    for key, by_corner in units.items():
        if not isinstance(key, tuple) or len(key) != 2:
            raise spec.SpecError(f"the MOS table has a unit key that is not (source, switch): {key!r}")
        checked_device(key[0], "source")
        checked_device(key[1], "switch")
        if not isinstance(by_corner, dict) or set(by_corner) != set(corners):
            raise spec.SpecError(f"the MOS table unit {key!r} does not cover the corners {', '.join(corners)}")
        for name, rows in by_corner.items():
            good = (isinstance(rows, tuple) and len(rows) >= 2
                    and all(readable_row(row, len(tail)) for row in rows))
            if not good or any(low[0] >= high[0] for low, high in zip(rows, rows[1:])):
                raise spec.SpecError(f"the MOS table unit {key!r} has unreadable rows at {name}")
    return module


def check_conditions(module, limits, entries):
    """The table must hold every corner and crossing at the specification's process, vdd and temperature."""
    for name, entry in entries.items():
        base = dca.CROSSINGS[name][0] if name in dca.CROSSINGS else name
        wanted = {"process": spec.corner(limits, base)["process"], "vdd": entry["vdd"], "temp": entry["temp"]}
        held = module.CORNERS.get(name)
        if not isinstance(held, dict) or any(held.get(key) != value for key, value in wanted.items()):
            raise spec.SpecError(f"the MOS table does not hold corner {name!r} at {wanted}; run {STUDY}")


def interpolated(rows, current_ua, where):
    """Table figures at current_ua, linear between the two rows around it."""
    if not rows[0][0] <= current_ua <= rows[-1][0]:
        raise spec.SpecError(f"{current_ua:.4g} uA is outside the MOS table at {where} "
                             f"({rows[0][0]:g} to {rows[-1][0]:g} uA)")
    for low, high in zip(rows, rows[1:]):
        if low[0] <= current_ua <= high[0]:
            share = (current_ua - low[0]) / (high[0] - low[0])
            point = {name: a + share * (b - a) for name, a, b in zip(COLUMNS, low, high)}
            for name, lows, highs in zip(SWEEPS, low[len(COLUMNS):], high[len(COLUMNS):]):
                point[name] = [a + share * (b - a) for a, b in zip(lows, highs)]
            return point
    raise spec.SpecError(f"the MOS table at {where} is not sorted by current")


def along_tail(point, name, tail, volts, where):
    """A sweep figure with volts across the unit, linear between the table's tail voltages."""
    if not tail[0] <= volts <= tail[-1]:
        raise spec.SpecError(f"{volts:.4g} V across the unit is outside the MOS table at {where} "
                             f"({tail[0]:g} to {tail[-1]:g} V)")
    k = next(k for k in range(len(tail) - 1) if volts <= tail[k + 1])
    share = (volts - tail[k]) / (tail[k + 1] - tail[k])
    return point[name][k] + share * (point[name][k + 1] - point[name][k])


def area(device):
    return device[0] * device[1]


def sigma(device, gm_over_i, mismatch):
    """Relative sigma of a unit's current: threshold through gm/I, mobility factor, width and length."""
    root_area = math.sqrt(area(device))
    threshold = gm_over_i * mismatch["delvto_v_um"] / root_area
    mobility = mismatch["factuo_um"] / root_area
    return math.sqrt(threshold ** 2 + mobility ** 2 + (mismatch["dw_um"] / device[0]) ** 2
                     + (mismatch["dl_um"] / device[1]) ** 2)


def step_sigma_lsb(unit_sigma, units):
    """Sigma of the 127 to 128 step: the MSB's units against all the others, each one LSB."""
    return math.sqrt(units) * unit_sigma


def nonmonotonic(step_sigma):
    """Probability that the middle step is negative."""
    return 0.5 * math.erfc(1 / (step_sigma * math.sqrt(2)))


def end_figures(rows, tail, end, units, where):
    """The unit at one end of the reference spread: its current at the DCA's headroom against the
    reference unit's, the full-code amplitude that this current gives, and the saturation slope ratio.
    The reference units carry the DCA's full scale over the unit count."""
    reference_ua = end["i_fs_ma"] * 1e3 / units
    point = interpolated(rows, reference_ua, where)
    headroom = end["headroom_v"]
    error = along_tail(point, "unit_ua", tail, headroom, where) / reference_ua - 1
    low = along_tail(point, "unit_ua", tail, dca.HEADROOM_MIN_V, where)
    high = along_tail(point, "unit_ua", tail, SATURATED_V, where)
    return {
        "headroom_v": headroom,
        "mirror_error": error,
        "vpp_at_headroom_mv": end["vpp_mv"] * (1 + error),
        "slope_ratio": along_tail(point, "slope", tail, headroom, where) / point["saturated_slope"],
        "source_drain_v": along_tail(point, "drain_v", tail, headroom, where),
        "compliance": 1 - low / high,
    }


def worst(ends):
    """Worst of each figure over the ends of the reference spread, with both ends of the signed ones."""
    return {
        "headroom_v": [end["headroom_v"] for end in ends],
        "mirror_error": [end["mirror_error"] for end in ends],
        "vpp_at_headroom_mv": min(end["vpp_at_headroom_mv"] for end in ends),
        "slope_ratio": max(end["slope_ratio"] for end in ends),
        "source_drain_v": min(end["source_drain_v"] for end in ends),
        "compliance": max(end["compliance"] for end in ends),
    }


def corner_figures(rows, tail, entry, ends, unit_ua, units, mismatch, source, where):
    """Gate, sigma and gate capacitance at the corner's nominal unit current, and the worst of the
    headroom figures over the reference spread."""
    nominal = interpolated(rows, unit_ua / entry["rppd_scale"], where)
    figures = worst([end_figures(rows, tail, end, units, where) for end in ends])
    figures.update(gate_v=nominal["gate_v"], gm_over_i=nominal["gm_over_i"], gate_ff=nominal["gate_ff"],
                   sigma=sigma(source, nominal["gm_over_i"], mismatch))
    return figures


def worst_corner(by_corner):
    """Worst of the judged figures over the corners and crossings."""
    points = by_corner.values()
    return {
        "sigma": max(point["sigma"] for point in points),
        "vpp_at_headroom_mv": min(point["vpp_at_headroom_mv"] for point in points),
        "slope_ratio": max(point["slope_ratio"] for point in points),
    }


def misses(figures, amplitude_min_mv):
    """Budget lines that do not close, worded for the summary."""
    found = []
    if figures["sigma"] > SIGMA_MAX:
        found.append(f"DAC unit sigma {figures['sigma'] * 100:.3f} % is over {SIGMA_MAX * 100:g} %")
    if figures["vpp_at_headroom_mv"] < amplitude_min_mv:
        found.append(f"DAC unit current at the headroom gives {figures['vpp_at_headroom_mv']:.2f} mVpp, under the "
                     f"amplitude row's {amplitude_min_mv:g} mVpp")
    if figures["slope_ratio"] > SLOPE_RATIO_MAX:
        found.append(f"DAC unit source leaves saturation at the headroom: its slope is "
                     f"{figures['slope_ratio']:.3f} times the slope at {SATURATED_V} V, over {SLOPE_RATIO_MAX:g}")
    return found


def pick(candidates, amplitude_min_mv):
    """Choose from (source, switch, worst figures over the corners) candidates: the smallest source gate
    area that meets SIGMA_MAX and closes the budget at every corner and crossing, with the narrowest
    switch that closes it. Where no pair closes it, the smallest source that meets SIGMA_MAX with its
    narrowest switch, so the misses are printed. Returns (source, switch, closed), or None where no
    source meets SIGMA_MAX."""
    ordered = sorted(candidates, key=lambda item: (area(item[0]), item[0], item[1][0], item[1]))
    for source, switch, figures in ordered:
        if not misses(figures, amplitude_min_mv):
            return source, switch, True
    for source, switch, figures in ordered:
        if figures["sigma"] <= SIGMA_MAX:
            return source, switch, False
    return None


def device(size):
    w, l, ng = size
    return {"kind": "nmos", "w": w, "l": l, "ng": ng}


def size(limits, entries, bits, unit_ua, ends):
    """Size the unit cell from the study table and budget it at every corner and crossing. ends holds,
    for each corner, the DCA's operating points at the two ends of the reference spread."""
    module = table()
    check_conditions(module, limits, entries)
    mismatch = {key: float(module.MISMATCH[key]) for key in MISMATCH_KEYS}
    amplitude_min = spec.bound(limits, "amplitude", "min")
    if set(ends) != set(entries):
        raise spec.SpecError(f"the DCA gives the DAC operating points at {', '.join(ends)}, not at "
                             f"{', '.join(entries)}")
    units = 2 ** bits - 1

    # Budget every candidate at every corner
    figures = {}
    for (source, switch), by_corner in module.UNITS.items():
        figures[source, switch] = {
            name: corner_figures(by_corner[name], module.TAIL_V, entry, ends[name], unit_ua, units, mismatch,
                                 source, f"{name} for {source}, {switch}")
            for name, entry in entries.items()}
    candidates = [(source, switch, worst_corner(by_corner)) for (source, switch), by_corner in figures.items()]
    chosen = pick(candidates, amplitude_min)
    if chosen is None:
        raise spec.SpecError(f"no source in the MOS table meets the {SIGMA_MAX * 100:g} % unit sigma")
    source, switch, _ = chosen

    # Budget the chosen unit
    gate_units = units + dca.REFERENCE_UNITS
    budgets, missed = {}, {}
    for name, point in figures[source, switch].items():
        step = step_sigma_lsb(point["sigma"], units)
        budgets[name] = {
            "vdd_v": entries[name]["vdd"],
            "temp_c": entries[name]["temp"],
            "gate_v": round(point["gate_v"], 4),
            "gm_over_i": round(point["gm_over_i"], 2),
            "sigma_pct": round(point["sigma"] * 100, 3),
            "step_sigma_lsb": round(step, 3),
            "nonmonotonic": float(f"{nonmonotonic(step):.3g}"),
            "headroom_v": [round(volts, 4) for volts in point["headroom_v"]],
            "mirror_error_pct": [round(error * 100, 2) for error in point["mirror_error"]],
            "vpp_at_headroom_mv": round(point["vpp_at_headroom_mv"], 1),
            "source_drain_v": round(point["source_drain_v"], 4),
            "slope_ratio": round(point["slope_ratio"], 2),
            "compliance_pct": round(point["compliance"] * 100, 2),
            "gate_line_pf": round(point["gate_ff"] * gate_units * 1e-3, 3),
        }
        if misses(point, amplitude_min):
            missed[name] = misses(point, amplitude_min)
    typical = budgets["tt"]
    return {
        "bits": bits,
        "units": units,
        "unit_ua": unit_ua,
        "unit": {"source": device(source), "switch": device(switch)},
        "reference_units": dca.REFERENCE_UNITS,
        "targets": {
            "sigma_max_pct": SIGMA_MAX * 100,
            "amplitude_min_mvpp": amplitude_min,
            "slope_ratio_max": SLOPE_RATIO_MAX,
            "saturated_v": SATURATED_V,
            "compliance_v": [dca.HEADROOM_MIN_V, SATURATED_V],
        },
        "gate_area_um2": round(area(source), 4),
        "sigma_pct": typical["sigma_pct"],
        "step_sigma_lsb": typical["step_sigma_lsb"],
        "nonmonotonic": typical["nonmonotonic"],
        "gate_line_units": gate_units,
        "gate_line_pf": typical["gate_line_pf"],
        "budgets": budgets,
        "misses": missed,
    }


def summary(block):
    source, switch = block["unit"]["source"], block["unit"]["switch"]
    low, high = block["targets"]["compliance_v"]
    lines = [f"dac: unit source w={source['w']} l={source['l']} ng={source['ng']}, switch w={switch['w']} "
             f"l={switch['l']} ng={switch['ng']}; sigma {block['sigma_pct']} % at tt, 127 to 128 step "
             f"{block['step_sigma_lsb']} LSB sigma (not monotonic with probability {block['nonmonotonic']:.2g}), "
             f"gate line {block['gate_line_units']} units {block['gate_line_pf']} pF"]
    lines.append(f"corner     gate_v  sigma_pct  step_lsb  headroom_v     mirror_error_pct  vpp_at_headroom_mv  "
                 f"slope_ratio  loss_{low:g}_{high:g}_pct")
    for corner, figures in block["budgets"].items():
        headroom = "/".join(f"{volts:.3f}" for volts in figures["headroom_v"])
        error = "/".join(f"{value:+.2f}" for value in figures["mirror_error_pct"])
        lines.append(f"{corner:10} {figures['gate_v']:6.4f}  {figures['sigma_pct']:9.3f}  "
                     f"{figures['step_sigma_lsb']:8.3f}  {headroom:13}  {error:16}  "
                     f"{figures['vpp_at_headroom_mv']:18.1f}  {figures['slope_ratio']:11.2f}  "
                     f"{figures['compliance_pct']:16.2f}")
    lines.append("headroom_v and mirror_error_pct are at the low and high ends of the reference spread.")
    lines.append(f"The loss from {high:g} to {low:g} V across the unit is printed for reference and is not a budget.")
    for corner, found in block["misses"].items():
        for line in found:
            lines.append(f"{corner}: budget MISSED: {line}")
    return "\n".join(lines)


def verdict(block):
    if not block["misses"]:
        return "every DAC unit budget closes at every corner and crossing"
    return f"DAC unit budget MISSED at {', '.join(block['misses'])}"
