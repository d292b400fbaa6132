"""Doubler sizing and budgets."""

import math

import numpy as np

from albtile import dca, kit
from albtile.benches import doubler as model

# Tail, from a mirror of a reference fed from vdd through an rppd, and switched by en. The
# widths scale with the sized current.
MIRROR_RATIO = 10
SOURCE_UM_PER_MA = 27.0
SWITCH_UM_PER_MA = 13.5
TAIL_LENGTH_UM = 0.5
FINGER_UM = 2.0
TAIL_SWITCH_V = 0.06
TAIL_SOURCE_V = 0.2
VGS_REFERENCE_V = {"tt": 0.62, "slow": 0.66, "fast": 0.58}

# One emitter a device. The instance count a phase is picked from 20 fixed-seed draws of the
# kit's area mismatch (10 % sigma a device, whatever its Nx), worst of the draws.
NX = 1
SAMPLES = 20
SEED = 20261223
COUNTS = range(2, 25, 2)
HALF_CARRIER_MAX_DBC = -25.0
COUNT_MARGIN_DB = 1.0
SPECTRUM_POINTS = 2048

# Drive at the bases, differential peak: the ring's sized swing, and the least and greatest that its rows allow
DRIVE_MV = 120.0
DRIVE_MIN_MV = 100.0
DRIVE_MAX_MV = 140.0

# Start charge. The pre-buffers show the ring's rest state for longer than a quarter period before
# the first edge, so each coupling capacitor takes a net charge of about the swing times that excess.
# In `signoff sim signoff/emitter.toml carrier_startup --schematic` with a 26.3 ns coupling, the Q
# bases held 1.75 to 2.66 mV and the I bases -0.94 to -1.25 mV over the pulse at every corner and
# carrier, so the excess is about 0.5 ns on Q and 0.2 ns on I.
START_EXCESS_NS = 0.5

# Coupling: a cmim against the bases, and a long rhigh to the base bias. The capacitor is about
# nine times the phase's base capacitance, and the resistor makes the time constant long against
# the pulse, so the start charge spreads into a small offset instead of a large one that decays.
BASE_FF_PER_INSTANCE = 5.6
COUPLING_SHARE = 0.9
CMIM_FF_PER_UM2 = dca.CMIM_FF_PER_UM2
OFFSET_TARGET_DBC = -36.0
BIAS_UNIT = {"kind": "rhigh", "w": 0.5}
BETA_LEAST = 400

# Base bias divider from vcc, in rppd units of one size
DIVIDER_UNIT = {"w": 0.5, "l": 8.0}
DIVIDER_UNITS_MAX = 40

# Loads: one rppd a side from the output to a shared rppd to vcc. The shared one sets the common
# mode for the pair's base without adding to the swing. The side load and the output capacitance
# (the pair's bases, the doubler's collectors and wiring) must keep ROLL_OFF of the drive at the
# highest carrier at every corner.
LOAD_WIDTH_UM = 4.0
CARRIER_HIGH_GHZ = 4.9
ROLL_OFF = 0.7
COLLECTOR_FF_PER_INSTANCE = 3.0
WIRING_FF = 20.0
TAIL_MAX_MA = 6
COMMON_MIN_OHM = 10.0

# Budgets at every corner and crossing
VCE_MIN_V = dca.VCE_MIN_V
VBC_MAX_V = dca.VBC_MAX_V
TAIL_HEADROOM_MIN_V = TAIL_SWITCH_V + TAIL_SOURCE_V

# Built cells and their areas in um2, from the layouts of commit "Correct the start figures and the
# first-edge timing in the ring guide" (make gds); the doubler slot is one npn13G2 Nx=1 with its share
# of the substrate ring, and 8 a phase drawn give 1428.9 um2 against the slots' 1530
BUILT_UM2 = {"ring_osc": 5723.2, "hbt_pair": 681.8, "dac": 7964.9, "mirror_array": 700.8}
SLOT_UM2 = 45.0
CMIM_MARGIN_UM = 1.0


class SizingError(ValueError):
    pass


def output(drive_mv, offsets_mv, temp_c, points=SPECTRUM_POINTS):
    """Differential output over the tail for one ring period of sine drives in quadrature, with the VBE
    offsets of the I+, I-, Q+ and Q- phases."""
    phase = 2 * math.pi * np.arange(points) / points
    i, q = drive_mv * 1e-3 * np.cos(phase), drive_mv * 1e-3 * np.sin(phase)
    return model.output(i, q, temp_c, np.asarray(offsets_mv, dtype=float) * 1e-3)


def half_carrier_dbc(drive_mv, offsets_mv, temp_c):
    """Ring-frequency content of the output over its carrier content."""
    bins = np.abs(np.fft.rfft(output(drive_mv, offsets_mv, temp_c)))
    return 20 * math.log10(max(bins[1], 1e-12 * bins[2]) / bins[2])


def peak_steering(drive_mv, temp_c):
    """Greatest differential output over the tail, offsets aside."""
    return float(np.max(np.abs(output(drive_mv, [0, 0, 0, 0], temp_c))))


def instance_sigma_mv(count, temp_c, tail_ma=1.5):
    """VBE sigma of one instance: the relative area error times n VT plus its IR drop at the phase's
    mean current."""
    current_ma = tail_ma / 4 / count
    emitter_ohm = dca.EMITTER_OHM_NX4 * 4 / NX
    return dca.AREA_SIGMA * (dca.IDEALITY * dca.thermal_voltage(temp_c) * 1e3 + current_ma * emitter_ohm)


def phase_offsets(count, temp_c, samples=SAMPLES, seed=SEED):
    """Fixed-seed draws of every instance's VBE offset, each phase the mean of its count instances."""
    generator = np.random.default_rng(seed)
    sigma = instance_sigma_mv(count, temp_c)
    return [generator.normal(0.0, sigma, size=(4, count)).mean(axis=1) for _ in range(samples)]


def worst_half_carrier(drive_mv, temp_c, draws, fixed_mv=(0, 0, 0, 0)):
    """Worst half-carrier over the draws, each on top of fixed phase offsets."""
    if not len(draws):
        raise SizingError("no mismatch draws to take the worst of")
    return max(half_carrier_dbc(drive_mv, np.asarray(draw) + np.asarray(fixed_mv), temp_c) for draw in draws)


def start_offset_mv(drive_mv, tau_ns):
    """Offset that the start charge leaves on a phase pair's coupling, held for a pulse much shorter than tau."""
    return drive_mv * START_EXCESS_NS / tau_ns


def pick_count(drive_mv, temp_c, start_mv):
    """Fewest instances a phase whose worst draw, with the start offset on I, meets the row with margin."""
    found = {}
    for count in COUNTS:
        draws = phase_offsets(count, temp_c)
        found[count] = worst_half_carrier(drive_mv, temp_c, draws, (start_mv / 2, -start_mv / 2, 0, 0))
        if found[count] <= HALF_CARRIER_MAX_DBC - COUNT_MARGIN_DB:
            return count, found
    raise SizingError(f"no count up to {max(COUNTS)} a phase keeps the worst of {SAMPLES} draws under "
                      f"{HALF_CARRIER_MAX_DBC - COUNT_MARGIN_DB:g} dBc; the best was {min(found.values()):.1f} dBc")


def rhigh_length(ohm, width):
    """Length of an rhigh of the given width and typical resistance."""
    return (ohm - 2 * kit.RHIGH_HEAD_OHM_UM / width) * (width - kit.RHIGH_WIDTH_LOSS_UM) / kit.RHIGH_OHM_PER_SQUARE


def rppd_length(ohm, width):
    return (ohm - 2 * kit.RPPD_HEAD_OHM_UM / width) * (width + 0.006) / kit.RPPD_OHM_PER_SQUARE


def coupling(count, temp_c):
    """Coupling capacitor and bias resistor of one phase, and the offset that the start leaves."""
    base_ff = count * NX * BASE_FF_PER_INSTANCE
    capacitor_ff = base_ff * COUPLING_SHARE / (1 - COUPLING_SHARE)
    side = math.ceil(math.sqrt(capacitor_ff / CMIM_FF_PER_UM2) * 2) / 2
    capacitor_ff = side * side * CMIM_FF_PER_UM2

    # Lengthen the time constant until the start offset alone sits at the target
    offset = 1.0
    while half_carrier_dbc(DRIVE_MIN_MV, (offset / 2, -offset / 2, 0, 0), temp_c) > OFFSET_TARGET_DBC:
        offset *= 0.95
    tau_ns = DRIVE_MIN_MV * START_EXCESS_NS / offset
    ohm = tau_ns * 1e-9 / ((capacitor_ff + base_ff) * 1e-15)
    length = math.ceil(rhigh_length(ohm, BIAS_UNIT["w"]) * 10) / 10
    return {
        "base_ff": round(base_ff, 1),
        "cmim_side_um": side,
        "cmim_ff": round(capacitor_ff, 1),
        "share": round(capacitor_ff / (capacitor_ff + base_ff), 3),
        "bias": {**BIAS_UNIT, "l": length},
        "bias_kohm": round(ohm / 1e3, 1),
        "tau_ns": round(tau_ns, 1),
        "start_offset_mv": round(offset, 3),
    }


def tail_scale(corner, vdd):
    """Tail current over its tt value: the reference resistor's current mirrored, rppd spread aside
    because the loads follow it."""
    base_corner = "slow" if corner == "slow_cold" else corner
    return (vdd - VGS_REFERENCE_V[base_corner]) / (1.2 - VGS_REFERENCE_V["tt"])


def output_ff(corner, entry, pair, count):
    """Capacitance at each doubler output: the pair's bases at their half of the full scale, the
    doubler's collectors and wiring."""
    emitters = pair["pair"]["emitters_per_side"]
    per_emitter = pair["i_fs_ma"] / entry["rppd_scale"] / 2 / emitters
    bases = emitters * dca.input_ff(corner, per_emitter, entry["temp"])
    return bases + 2 * count * NX * COLLECTOR_FF_PER_INSTANCE + WIRING_FF


def roll_off(side_ohm, capacitance_ff, frequency_ghz=CARRIER_HIGH_GHZ):
    return 1 / math.hypot(1, 2 * math.pi * frequency_ghz * 1e9 * side_ohm * capacitance_ff * 1e-15)


def nmos(width, length):
    fingers = max(1, round(width / FINGER_UM))
    return {"kind": "nmos", "w": round(fingers * FINGER_UM, 3), "l": length, "ng": fingers}


def tail(current_ma):
    """Tail source, its en switch, the reference diode with its sleep switch, and the rppd that feeds
    the diode from vdd."""
    reference_ua = current_ma * 1e3 / MIRROR_RATIO
    ohm = (1.2 - VGS_REFERENCE_V["tt"]) / (reference_ua * 1e-6)
    source = nmos(SOURCE_UM_PER_MA * current_ma, TAIL_LENGTH_UM)
    diode = dict(source, w=round(source["w"] / MIRROR_RATIO, 3), ng=max(1, source["ng"] // MIRROR_RATIO))
    return {
        "source": source,
        "diode": diode,
        "diode_switch": nmos(2 * diode["w"], kit.LMIN_UM),
        "switch": nmos(SWITCH_UM_PER_MA * current_ma, kit.LMIN_UM),
        "reference_ua": round(reference_ua, 1),
        "reference": {"w": 0.5, "l": round(rppd_length(ohm, 0.5), 2)},
        "reference_ohm": round(ohm, 1),
    }


def operating_point(entry, corner, count, loads, divider_share, bias_kohm, drive_mv):
    """Doubler figures at one corner: steady, and at the en instant when the pre-buffer tails pull
    the bases down by half their swing. The drive at the pair is taken at the highest carrier."""
    current = loads["tail_ma"] * tail_scale(corner, entry["vdd"])
    scale = entry["rppd_scale"]
    differential, common = loads["side_ohm"] * scale, loads["common_ohm"] * scale
    peak = peak_steering(drive_mv, entry["temp"])
    instance_peak = current * (1 + peak) / 2 / count / NX
    instance_mean = current / 4 / count / NX
    base_current_ua = current * 1e3 / 4 / dca.beta(corner, instance_mean)
    base = entry["vcc"] * divider_share - base_current_ua * bias_kohm * 1e-3
    collector_low = entry["vcc"] - current * 1e-3 * common - current * 1e-3 * (1 + peak) / 2 * differential
    emitter = base + drive_mv * 1e-3 / 2 - dca.vbe_v(corner, instance_peak)
    emitter_start = base - drive_mv * 1e-3 / 2 - dca.vbe_v(corner, instance_mean)
    return {
        "vcc_v": entry["vcc"],
        "tail_ma": round(current, 3),
        "base_v": round(base, 4),
        "vce_v": round(collector_low - emitter, 4),
        "vbc_v": round(base + drive_mv * 1e-3 / 2 - collector_low, 4),
        "headroom_v": round(emitter, 4),
        "headroom_start_v": round(emitter_start, 4),
        "output_mv": round(current * differential * peak * roll_off(differential, loads["output_ff"][corner]), 1),
        "drop_v": round(current * 1e-3 * (common + differential / 2), 4),
    }


def misses(figures, needed_mv, window_v):
    found = []
    if figures["vce_v"] < VCE_MIN_V:
        found.append(f"VCE {figures['vce_v']} V is under {VCE_MIN_V} V")
    if figures["vbc_v"] > VBC_MAX_V:
        found.append(f"forward VBC {figures['vbc_v']} V is over {VBC_MAX_V} V")
    for key in ("headroom_v", "headroom_start_v"):
        if figures[key] < TAIL_HEADROOM_MIN_V:
            found.append(f"tail {key.replace('_v', '')} {figures[key]} V is under {TAIL_HEADROOM_MIN_V:g} V")
    if figures["output_mv"] < needed_mv:
        found.append(f"drive at the pair {figures['output_mv']} mV is under the {needed_mv} mV it needs")
    if not window_v[0] <= figures["drop_v"] <= window_v[1]:
        found.append(f"output common mode {figures['drop_v']} V under vcc is outside the pair's base window "
                     f"{window_v[0]} to {window_v[1]} V")
    return found


def loads(entries, pair, count):
    """Tail, side and common load. The side load is the largest that the output pole allows at every
    corner and that the pair's base drop at tt allows on the tail, the tail the least that gives the
    pair its drive at every corner through it, and the common load takes the rest of the drop. A
    common load too short to draw is left out, and the side loads then take the whole drop."""
    capacitance = {corner: output_ff(corner, entry, pair, count) for corner, entry in entries.items()}
    reach = math.sqrt(1 / ROLL_OFF ** 2 - 1) / (2 * math.pi * CARRIER_HIGH_GHZ * 1e9)
    pole_ohm = math.floor(min(reach / (capacitance[corner] * 1e-15 * entry["rppd_scale"])
                              for corner, entry in entries.items()))
    drop = pair["base_bias"]["drop_v"]

    def drive_met(current, side):
        for corner, figures in pair["budgets"].items():
            entry = entries[corner]
            ohm = side * entry["rppd_scale"]
            drive = current * ohm * tail_scale(corner, entry["vdd"]) * peak_steering(DRIVE_MIN_MV, entry["temp"]) * \
                roll_off(ohm, capacitance[corner])
            if drive < max(figures["drive_mv"]):
                return False
        return True

    for tenths in range(1, 10 * TAIL_MAX_MA + 1):
        current = tenths / 10
        side = min(pole_ohm, math.floor(2 * drop / (current * 1e-3)))
        common = drop / (current * 1e-3) - side / 2
        if common < COMMON_MIN_OHM:
            side, common = round(2 * drop / (current * 1e-3)), 0.0
        if drive_met(current, side):
            break
    else:
        raise SizingError(f"no tail up to {TAIL_MAX_MA} mA gives the pair its drive through a load that the "
                          f"output pole allows ({pole_ohm} ohm)")
    return {
        "tail_ma": current,
        "side_ohm": side,
        "common_ohm": round(common, 1),
        "side": {"w": LOAD_WIDTH_UM, "l": round(rppd_length(side, LOAD_WIDTH_UM), 2)},
        "common": {"w": 2 * LOAD_WIDTH_UM, "l": round(rppd_length(common, 2 * LOAD_WIDTH_UM), 2)} if common else None,
        "output_ff": {corner: round(value, 1) for corner, value in capacitance.items()},
    }


def divider(entries, count, load, bias_kohm):
    """Divider share of vcc for the base bias: the middle of the shares that close every budget, on
    one rppd unit at the top."""
    best = None
    for bottom in range(2, DIVIDER_UNITS_MAX + 1):
        share = bottom / (bottom + 1)
        worst = min(
            min(point["vce_v"] - VCE_MIN_V, VBC_MAX_V - point["vbc_v"],
                point["headroom_v"] - TAIL_HEADROOM_MIN_V, point["headroom_start_v"] - TAIL_HEADROOM_MIN_V)
            for corner, entry in entries.items()
            for drive in (DRIVE_MIN_MV, DRIVE_MAX_MV)
            for point in [operating_point(entry, corner, count, load, share, bias_kohm, drive)]
        )
        if best is None or worst > best[1]:
            best = (bottom, worst)
    return best[0]


def area_um2(count, cmim_side):
    """Running area: the built cells, the doubler's slots and the four coupling capacitors."""
    doubler = (4 * count + 2) * SLOT_UM2
    coupling_um2 = 4 * (cmim_side + 2 * CMIM_MARGIN_UM) ** 2
    total = sum(BUILT_UM2.values()) + doubler + coupling_um2
    return {**BUILT_UM2, "doubler": round(doubler, 1), "coupling": round(coupling_um2, 1), "total": round(total, 1)}


def size(limits, pair):
    """Size the doubler from the pair's needs and budget it at every corner and crossing."""
    entries = dca.conditions(limits)
    temp = entries["tt"]["temp"]

    # Coupling for a first count, then the count with its start offset, then the coupling again
    first = coupling(COUNTS[0], temp)
    count, draws = pick_count(DRIVE_MV, temp, first["start_offset_mv"])
    couple = coupling(count, temp)
    count, draws = pick_count(DRIVE_MV, temp, couple["start_offset_mv"])

    load = loads(entries, pair, count)
    bottom = divider(entries, count, load, couple["bias_kohm"])
    share = bottom / (bottom + 1)
    window = pair["base_bias"]["window_v"]
    budgets, missed = {}, {}
    for corner, entry in entries.items():
        needed = max(pair["budgets"][corner]["drive_mv"])
        points = [operating_point(entry, corner, count, load, share, couple["bias_kohm"], drive)
                  for drive in (DRIVE_MIN_MV, DRIVE_MAX_MV)]
        budgets[corner] = {
            **points[0],
            "vce_v": min(p["vce_v"] for p in points),
            "vbc_v": max(p["vbc_v"] for p in points),
            "headroom_v": min(p["headroom_v"] for p in points),
            "headroom_start_v": min(p["headroom_start_v"] for p in points),
            "output_mv": [p["output_mv"] for p in points],
        }
        lines = misses({**budgets[corner], "output_mv": min(budgets[corner]["output_mv"])}, needed, window)
        if lines:
            missed[corner] = lines
    return {
        "instances_per_phase": count,
        "nx": NX,
        "worst_half_carrier_dbc": {n: round(v, 1) for n, v in draws.items()},
        "tail_ma": load["tail_ma"],
        "tail": tail(load["tail_ma"]),
        "loads": load,
        "coupling": couple,
        "divider": {"unit": DIVIDER_UNIT, "top": 1, "bottom": bottom, "share": round(share, 4)},
        "budgets": budgets,
        "misses": missed,
        "area_um2": area_um2(count, couple["cmim_side_um"]),
    }


def summary(block):
    coupling_ = block["coupling"]
    load = block["loads"]
    lines = [f"doubler: {block['instances_per_phase']} npn13G2 Nx={block['nx']} a phase on a {block['tail_ma']} mA tail, "
             f"loads {load['side_ohm']} ohm a side" + (f" and {load['common_ohm']} ohm common" if load["common"] else "") + f", cmim {coupling_['cmim_side_um']} um "
             f"({coupling_['cmim_ff']} fF), bias {coupling_['bias_kohm']} kohm (tau {coupling_['tau_ns']} ns), "
             f"base at {block['divider']['share']} of vcc"]
    worst = block["worst_half_carrier_dbc"][block["instances_per_phase"]]
    lines.append(f"worst half-carrier of {SAMPLES} draws at {DRIVE_MV:g} mV: {worst} dBc, with a start offset of "
                 f"{coupling_['start_offset_mv']} mV")
    lines.append("corner     vcc_v  tail_ma  vce_v  vbc_v  headroom_v  at_en_v  drive_mv     drop_v")
    for corner, figures in block["budgets"].items():
        drive = "/".join(f"{value:.0f}" for value in figures["output_mv"])
        lines.append(f"{corner:10} {figures['vcc_v']:5.2f}  {figures['tail_ma']:7.3f}  {figures['vce_v']:5.3f}  "
                     f"{figures['vbc_v']:5.3f}  {figures['headroom_v']:10.3f}  {figures['headroom_start_v']:7.3f}  "
                     f"{drive:>8}  {figures['drop_v']:9.4f}")
    for corner, found in block["misses"].items():
        for line in found:
            lines.append(f"{corner}: doubler budget MISSED: {line}")
    if not block["misses"]:
        lines.append("every doubler budget closes at every corner and crossing")
    area = block["area_um2"]
    lines.append("area so far: " + ", ".join(f"{name} {value:g}" for name, value in area.items() if name != "total")
                 + f", total {area['total']:g} um2")
    return "\n".join(lines)
