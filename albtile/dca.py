"""DCA sizing and budgets."""

import math

from albtile import dac, hbt_table, spec

# Output: rppd loads to vcc, rated into 100 ohm across outp and outn
LOAD_OHM = 50.0
RATED_LOAD_OHM = 100.0
AMPLITUDE_MARGIN = 1.25

# At the peak of the carrier the pair steers tanh(1) of the tail to one side, as an ideal pair does
# with a 2 VT drive. The emitter resistance of the real pair needs more drive for the same share, and
# the doubler is to be sized to give it.
STEERING = math.tanh(1.0)

# Tail: 8-bit binary DAC of unit cells, fed from a reference voltage across an rppd of the load's kind.
# The reference circuit is allotted +-5 % over corners and supplies.
BITS = 8
REFERENCE_V = 0.4
REFERENCE_UNITS = 8
REFERENCE_SPREAD = 0.05

# Budgets at every corner and crossing
VCE_MIN_V = 0.5
VBC_MAX_V = 0.3
HEADROOM_MIN_V = 0.25

# Pair mismatch: a sample sets the area of each npn13G2 instance with a 10 % sigma, whatever its Nx,
# and the area scales the emitter resistance (re = 7.13 ohm x 4 / Nx) with the saturation current
# (the kit's sg13g2_hbt_mod_mismatch.lib). The first-order offset below leaves out high injection and
# self-heating, which added 5 to 16 % in 60-seed runs, so it must meet the row with 15 % to spare.
AREA_SIGMA = 0.1
EMITTER_OHM_NX4 = 7.13
IDEALITY = 1.018
OFFSET_SHARE = 0.85
NX_MAX = 10
INSTANCES_MAX = 16

# The doubler's load drop sets the pair's base bias; albtile.doubler sizes it
CMIM_FF_PER_UM2 = 1.5

# The slow and cold crossing: slow process and rails at -40 C
CROSSINGS = {"slow_cold": ("slow", -40)}

BOLTZMANN_OVER_Q = 8.617333e-5


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def parallel(*ohms):
    return 1 / sum(1 / r for r in ohms)


def table(corner):
    if corner not in hbt_table.NPN_NX1:
        raise spec.SpecError(f"no npn13G2 figures for corner {corner!r}")
    return hbt_table.NPN_NX1[corner]


def vbe_v(corner, ic_ma):
    """VBE of one Nx=1 emitter at ic_ma, interpolated in log IC between the table's points."""
    rows = table(corner)
    currents = [row[1] for row in rows]
    if not currents[0] <= ic_ma <= currents[-1]:
        raise spec.SpecError(f"{ic_ma:.4g} mA per emitter is outside the npn13G2 table at {corner} "
                             f"({currents[0]:.4g} to {currents[-1]:.4g} mA)")
    for low, high in zip(rows, rows[1:]):
        if low[1] <= ic_ma <= high[1]:
            share = math.log(ic_ma / low[1]) / math.log(high[1] / low[1])
            return low[0] + share * (high[0] - low[0])
    raise spec.SpecError(f"npn13G2 table at {corner} is not sorted by current")


def beta(corner, ic_ma):
    rows = table(corner)
    nearest = min(rows, key=lambda row: abs(math.log(row[1] / ic_ma)))
    return nearest[2]


def peak_ft_ma(corner):
    """Current of one Nx=1 emitter at its highest fT."""
    return max(table(corner), key=lambda row: row[3])[1]


def input_ff(corner, ic_ma, temp_c):
    """Small-signal base capacitance of one emitter, gm over 2 pi fT, at the fT nearest ic_ma."""
    rows = table(corner)
    nearest = min(rows, key=lambda row: abs(math.log(row[1] / ic_ma)))
    gm = ic_ma * 1e-3 / thermal_voltage(temp_c)
    return gm / (2 * math.pi * nearest[3] * 1e9) * 1e15


def conditions(limits):
    """Rails, temperature and the rppd scale of every corner and crossing."""
    entries = {}
    for name in ("tt", "slow", "fast"):
        entry = spec.corner(limits, name)
        vcc = entry.get("params", {}).get("vcc")
        if isinstance(vcc, bool) or not isinstance(vcc, (int, float)):
            raise spec.SpecError(f"corner {name!r} has no vcc")
        entries[name] = {"vdd": float(entry["vdd"]), "vcc": float(vcc), "temp": float(entry["temp"])}
    for name, (base, temp) in CROSSINGS.items():
        entries[name] = dict(entries[base], temp=float(temp))
    for name, entry in entries.items():
        if name not in hbt_table.RPPD_SCALE or hbt_table.TEMPERATURE_C.get(name) != entry["temp"]:
            raise spec.SpecError(f"the npn13G2 table does not hold corner {name!r} at {entry['temp']:g} C")
        entry["rppd_scale"] = hbt_table.RPPD_SCALE[name]
    return entries


def full_scale_ma(target_mvpp, entries):
    """Least I_FS at tt that keeps the target swing at every corner with the reference at its low end."""
    needed = 0.0
    for entry in entries.values():
        load = LOAD_OHM * entry["rppd_scale"]
        share = (1 - REFERENCE_SPREAD) / entry["rppd_scale"]
        swing_per_ma = 2 * share * parallel(load, RATED_LOAD_OHM / 2) * STEERING
        needed = max(needed, target_mvpp / swing_per_ma)
    return needed


def offset_sigma_mv(count, nx, side_ma, temp_c):
    """Input offset sigma of a pair with count instances of Nx emitters a side, each side at side_ma:
    VBE moves by (n VT + I RE) times the relative area error, and a side averages count instances."""
    instance_ma = side_ma / count
    emitter_ohm = EMITTER_OHM_NX4 * 4 / nx
    per_instance_mv = IDEALITY * thermal_voltage(temp_c) * 1e3 + instance_ma * emitter_ohm
    return AREA_SIGMA * math.sqrt(2 / count) * per_instance_mv


def drive_v(current_ma, shape, corner):
    """Peak differential base drive that steers STEERING of the tail: the difference of the two sides' VBE
    in the device table, which holds the emitter resistance and high injection of each corner."""
    emitters = shape[0] * shape[1]
    high = current_ma * (1 + STEERING) / 2 / emitters
    low = current_ma * (1 - STEERING) / 2 / emitters
    return vbe_v(corner, high) - vbe_v(corner, low)


def pair_shape(full_scale_ma, offset_max_mv, temp_c, closes):
    """Fewest instances a side, then fewest emitters, from the peak-fT count up, whose offset meets the
    row with margin and whose budgets close. Where no shape closes the budgets, the first that meets the
    offset is returned with closed False, so the misses are printed. None where no shape meets the offset."""
    start = max(1, math.ceil(full_scale_ma / peak_ft_ma("tt")))
    fallback = None
    for count in range(2, INSTANCES_MAX + 1, 2):
        for nx in range(max(1, math.ceil(start / count)), NX_MAX + 1):
            if 3 * offset_sigma_mv(count, nx, full_scale_ma / 2, temp_c) > OFFSET_SHARE * offset_max_mv:
                continue
            if closes((count, nx)):
                return count, nx, True
            fallback = fallback or (count, nx, False)
    return fallback


def operating_point(entry, corner, full_scale_ma, shape, base_drop_v, reference):
    """Pair figures at one corner with the reference at the given share of nominal."""
    emitters = shape[0] * shape[1]
    load = LOAD_OHM * entry["rppd_scale"]
    current = full_scale_ma * reference / entry["rppd_scale"]
    drop = base_drop_v * reference
    base = entry["vcc"] - drop
    drive = drive_v(current, shape, corner)

    # Fully switched, base at its peak
    collector = entry["vcc"] - current * 1e-3 * parallel(load, load + RATED_LOAD_OHM)
    peak_base = base + drive / 2
    emitter_peak = peak_base - vbe_v(corner, current / emitters)

    # Crossing, both sides at half the current and the bases level
    emitter_cross = base - vbe_v(corner, current / 2 / emitters)
    return {
        "i_fs_ma": current,
        "base_v": base,
        "collector_v": collector,
        "vce_v": collector - emitter_peak,
        "vbc_v": peak_base - collector,
        "headroom_v": emitter_cross,
        "drive_mv": drive * 1e3,
        "vpp_mv": 2 * current * parallel(load, RATED_LOAD_OHM / 2) * STEERING,
    }


def budget(entry, corner, full_scale_ma, shape, base_drop_v):
    """Worst of each figure over the reference's spread."""
    low = operating_point(entry, corner, full_scale_ma, shape, base_drop_v, 1 - REFERENCE_SPREAD)
    high = operating_point(entry, corner, full_scale_ma, shape, base_drop_v, 1 + REFERENCE_SPREAD)
    return {
        "vcc_v": entry["vcc"],
        "temp_c": entry["temp"],
        "i_fs_ma": [low["i_fs_ma"], high["i_fs_ma"]],
        "drive_mv": [low["drive_mv"], high["drive_mv"]],
        "vce_v": min(low["vce_v"], high["vce_v"]),
        "vbc_v": max(low["vbc_v"], high["vbc_v"]),
        "headroom_v": min(low["headroom_v"], high["headroom_v"]),
        "vpp_mv": min(low["vpp_mv"], high["vpp_mv"]),
    }


def rounded(figures):
    """Figures as written to the sizing file, after the misses are judged on the exact values."""
    digits = {"i_fs_ma": 3, "drive_mv": 1, "vce_v": 4, "vbc_v": 4, "headroom_v": 4, "vpp_mv": 1}
    out = dict(figures)
    for name, places in digits.items():
        value = figures[name]
        out[name] = [round(v, places) for v in value] if isinstance(value, list) else round(value, places)
    return out


def misses(figures, target_mvpp):
    """Budget lines that do not close, worded for the summary."""
    found = []
    if figures["vce_v"] < VCE_MIN_V:
        found.append(f"VCE {figures['vce_v']:.4f} V is under {VCE_MIN_V} V")
    if figures["vbc_v"] > VBC_MAX_V:
        found.append(f"forward VBC {figures['vbc_v']:.4f} V is over {VBC_MAX_V} V")
    if figures["headroom_v"] < HEADROOM_MIN_V:
        found.append(f"DAC headroom {figures['headroom_v']:.4f} V is under {HEADROOM_MIN_V} V")
    if figures["vpp_mv"] < target_mvpp:
        found.append(f"amplitude {figures['vpp_mv']:.2f} mVpp is under {target_mvpp:g} mVpp")
    return found


def base_drop_window(entries, full_scale_ma, shape):
    """Base drops below vcc (at the nominal reference) that meet VBC and the headroom at every corner."""
    least, most = 0.0, math.inf
    for corner, entry in entries.items():
        high = operating_point(entry, corner, full_scale_ma, shape, 0.0, 1 + REFERENCE_SPREAD)
        reference = 1 + REFERENCE_SPREAD
        least = max(least, (high["vbc_v"] - VBC_MAX_V) / reference)
        most = min(most, (high["headroom_v"] - HEADROOM_MIN_V) / reference)
    return least, most


def size(limits):
    """Size the DCA from the specification and budget it at every corner and crossing."""
    target = spec.bound(limits, "amplitude", "min") * AMPLITUDE_MARGIN
    offset_max = spec.bound(limits, "pair_offset", "max")
    entries = conditions(limits)
    full_scale = full_scale_ma(target, entries)
    units = 2 ** BITS - 1
    unit_ua = math.ceil(full_scale / units * 1e4) / 10
    full_scale = unit_ua * units * 1e-3

    # Pair shape, then the base drop in the middle of its window
    def closes(shape):
        least, most = base_drop_window(entries, full_scale, shape)
        return least <= most

    temp = entries["tt"]["temp"]
    shape = pair_shape(full_scale, offset_max, temp, closes)
    if shape is None:
        raise spec.SpecError(f"no pair of up to {INSTANCES_MAX} instances of Nx up to {NX_MAX} a side meets "
                             f"the offset row {offset_max:g} mV with margin")
    count, nx, _ = shape
    least, most = base_drop_window(entries, full_scale, (count, nx))
    base_drop = (least + most) / 2
    budgets = {corner: budget(entry, corner, full_scale, (count, nx), base_drop) for corner, entry in entries.items()}
    missed = {corner: misses(figures, target) for corner, figures in budgets.items()}

    # Hand the DAC the pair's operating points at both ends of the reference spread
    ends = {corner: [operating_point(entry, corner, full_scale, (count, nx), base_drop, 1 + sign * REFERENCE_SPREAD)
                     for sign in (-1, 1)]
            for corner, entry in entries.items()}
    return {
        "targets": {
            "vpp_mv": target,
            "vce_min_v": VCE_MIN_V,
            "vbc_max_v": VBC_MAX_V,
            "headroom_min_v": HEADROOM_MIN_V,
            "offset_3sigma_max_mv": offset_max,
        },
        "load_ohm": LOAD_OHM,
        "i_fs_ma": round(full_scale, 4),
        "dac": dac.size(limits, entries, BITS, unit_ua, ends),
        "reference": {
            "v": REFERENCE_V,
            "spread": REFERENCE_SPREAD,
            "units": REFERENCE_UNITS,
            "ohm": round(REFERENCE_V / (REFERENCE_UNITS * unit_ua * 1e-6), 1),
        },
        "pair": {
            "instances_per_side": count,
            "nx": nx,
            "emitters_per_side": count * nx,
            "peak_ft_ma_per_emitter": peak_ft_ma("tt"),
            "offset_sigma_mv": round(offset_sigma_mv(count, nx, full_scale / 2, temp), 3),
        },
        "base_bias": {
            "drop_v": round(base_drop, 4),
            "window_v": [round(least, 4), round(most, 4)],
        },
        "budgets": {corner: rounded(figures) for corner, figures in budgets.items()},
        "misses": {corner: lines for corner, lines in missed.items() if lines},
    }


def summary(block):
    pair = block["pair"]
    lines = [f"dca: I_FS {block['i_fs_ma']} mA ({block['dac']['units']} units of {block['dac']['unit_ua']} uA), "
             f"R_L {block['load_ohm']} ohm, {pair['emitters_per_side']} emitters a side "
             f"({pair['instances_per_side']} x Nx={pair['nx']}), base {block['base_bias']['drop_v']} V under vcc"]
    lines.append("corner     vcc_v  drive_mv  vce_v  vbc_v  headroom_v  vpp_mv")
    for corner, figures in block["budgets"].items():
        lines.append(f"{corner:10} {figures['vcc_v']:5.2f}  {max(figures['drive_mv']):8.1f}  {figures['vce_v']:5.3f}"
                     f"  {figures['vbc_v']:5.3f}  {figures['headroom_v']:10.3f}  {figures['vpp_mv']:6.1f}")
    for corner, found in block["misses"].items():
        for line in found:
            lines.append(f"{corner}: budget MISSED: {line}")
    if not block["misses"]:
        lines.append("every pair budget closes at every corner and crossing (VCE, VBC, DAC headroom, amplitude)")
    return "\n".join(lines)
