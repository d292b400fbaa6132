"""Emitter sizing."""

import argparse
import sys
from pathlib import Path

import yaml

from albtile import dac, dca, kit, spec

OUTPUT = Path("build/sizing/emitter.yaml")

# The ring runs at half the carrier, and the doubler restores it
CARRIER_PER_RING = 2

# Ring targets after extraction, half the carrier's 2.8 and 5.4 GHz sub-block targets
FMIN_FAST_GHZ = 1.4
FMAX_SLOW_GHZ = 2.7

# Two pseudo-differential stages give four rails in quadrature
STAGES = 2

# Stage delay model t = k * C * (vdd / 2) * (1 / I_down + 1 / I_up) / 2, with wiring folded into k.
# k is fitted to the extracted ring_tuning fmax at tt and fast; the slow figure checks the fit. The
# figures are from `signoff sim signoff/emitter.toml ring_tuning` on commit "Drive the enable chain
# harder, so the headers turn on within the first ring edge at slow".
EXTRACTED_FMAX_GHZ = {"tt": 4.476, "slow": 2.800, "fast": 6.775}
FIT_CORNERS = ("tt", "fast")

# Pre-buffer swing at each doubler base, differential peak, and the bounds that the bench holds it to
SWING_TARGET_MV = 120.0
SWING_MIN_MV = 100.0
SWING_MAX_MV = 140.0

# Base swing over vdd times the divider's fraction, fitted to `signoff sim signoff/emitter.toml
# ring_startup --schematic` at tt (119.3 to 126.5 mV); the same run gave 108.0 to 110.4 mV at slow and
# 120.1 to 134.9 mV at fast, where this model says 111 and 135 mV
SWING_GAIN = 0.249

# Awake bound: resistors at the low corner, and a margin over the sum
RES_LOW = 0.85
AWAKE_MARGIN = 1.25

# Replica bias: the tails mirror a diode fed from vdd through units of the replica resistor
LOAD_UNIT = {"w": 0.5, "l": 0.8}
REPLICA_UNIT = {"w": 0.5, "l": 1.0}
REPLICA_UNITS = 4
DIODE_UM = 8.0

# Resistor floors keep the ring running at vctrl = 0. A resistor spreads less over the corners than
# a long MOS floor, so fmin at fast and oscillation at slow both fit.
FOOTER_FLOOR = {"kind": "rhigh", "w": 0.5, "l": 3.9}
HEADER_FLOOR = {"kind": "rhigh", "w": 0.5, "l": 2.0}


def device(kind, width, length=kit.LMIN_UM, finger=1.0):
    """A kit transistor of total width in um, split into fingers of about `finger` um."""
    fingers = max(1, round(width / finger))
    if width / fingers < kit.FINGER_MIN_UM:
        raise ValueError(f"{kind} of {width} um gives fingers under {kit.FINGER_MIN_UM} um")
    return {"kind": kind, "w": round(width, 3), "l": length, "ng": fingers}


def rppd_ohm(unit):
    """Typical resistance of an rppd, or of an rhigh where the unit names that kind."""
    if unit.get("kind", "rppd") == "rhigh":
        width = unit["w"] - kit.RHIGH_WIDTH_LOSS_UM
        return kit.RHIGH_OHM_PER_SQUARE * unit["l"] / width + 2 * kit.RHIGH_HEAD_OHM_UM / unit["w"]
    width = unit["w"] + 0.006
    return kit.RPPD_OHM_PER_SQUARE * unit["l"] / width + 2 * kit.RPPD_HEAD_OHM_UM / unit["w"]


def ring_devices(unit_n=5.44, unit_p=10.88, cross=0.65, footer=44.8, header=54.4, force=0.5, cross_share=1.0, switch=1.5,
                 header_switch=83.2):
    """Devices of one ring stage. The footers, headers, their switches and floors are shared by both
    rails and are drawn as two equal halves, one on each side of the stage's mirror axis, so each
    entry below is one half."""
    return {
        "inv_p": device("pmos", unit_p),
        "inv_n": device("nmos", unit_n),
        "cross_p": device("pmos", cross * unit_p),
        "cross_n": device("nmos", cross * unit_n),
        "footer": device("nmos", footer / 2, finger=2.0),
        "header": device("pmos", header / 2, finger=2.0),
        "cross_footer": device("nmos", cross_share * footer / 2, finger=2.0),
        "switch": device("nmos", switch * footer / 2, finger=2.0),
        "cross_switch": device("nmos", switch * cross_share * footer / 2, finger=2.0),
        "cross_header": device("pmos", cross_share * header / 2, finger=2.0),
        "header_switch": device("pmos", header_switch / 2, finger=2.6),
        "cross_header_switch": device("pmos", cross_share * header_switch / 2, finger=2.6),
        "floor": dict(FOOTER_FLOOR),
        "header_floor": dict(HEADER_FLOOR),
        "force": device("nmos", force),
        "force_p": device("pmos", force),
    }


def buffer_devices(pair=4.0, tail=14.0, divider_rail=5.2, divider_top=3.6, degeneration=1.8):
    """Devices of one degenerated pre-buffer, drawn as two halves, and of the replica bias that both
    pre-buffers share. Each half has its own tail, and the degeneration joins the two sources."""
    return {
        "pair": device("nmos", pair, finger=2.0),
        "tail": device("nmos", tail, finger=3.5),
        "switch": device("nmos", 8.0, finger=4.0),
        "equalizer": device("pmos", 12.0),
        "divider_rail": {"kind": "rhigh", "w": 0.5, "l": divider_rail},
        "divider_top": {"kind": "rhigh", "w": 0.5, "l": divider_top},
        "divider_switch": device("pmos", 3.0),
        "degeneration": {"w": 0.5, "l": degeneration},
        "diode": device("nmos", DIODE_UM, finger=4.0),
        "diode_switch": device("nmos", 2 * DIODE_UM),
        "load": dict(LOAD_UNIT),
        "replica": dict(REPLICA_UNIT),
        "replica_units": REPLICA_UNITS,
    }


def head_devices(mirror=1.0, diode=1.2):
    """Header mirror: vctrl on an NMOS copy of the footer into a PMOS diode that the headers mirror,
    a long floor for vctrl = 0, and the sleep inverter."""
    return {
        "inv_p": device("pmos", 1.0),
        "inv_n": device("nmos", 0.5),
        "mirror": device("nmos", mirror),
        "mirror_switch": device("nmos", 1.5 * mirror),
        "diode": device("pmos", diode),
        "floor": device("nmos", 0.3, length=4.0, finger=0.3),
        "pull_up": device("pmos", 0.5),
    }


def enable_devices():
    """Three inverters: enb drives the pre-buffer bias, eni the footer switches and enh the headers."""
    return {
        "inv1_n": device("nmos", 12.0),
        "inv1_p": device("pmos", 24.0),
        "inv2_n": device("nmos", 48.0, finger=2.0),
        "inv2_p": device("pmos", 96.0, finger=2.0),
        "inv3_n": device("nmos", 56.0, finger=2.0),
        "inv3_p": device("pmos", 56.0, finger=2.0),
    }


def node_capacitance_ff(ring, buffer, corner):
    """Load on one rail: next stage, cross-coupled gates, own drains, force device and pre-buffer input."""
    gate = kit.GATE_FF_PER_UM[corner]
    next_stage = ring["inv_p"]["w"] + ring["inv_n"]["w"]
    cross = ring["cross_p"]["w"] + ring["cross_n"]["w"]
    drains = next_stage + cross + ring["force"]["w"] + ring["force_p"]["w"]
    return gate * (next_stage + cross + buffer["pair"]["w"]) + 0.5 * gate * drains


def series_ua(per_um, *widths):
    return per_um / sum(1 / w for w in widths)


def stage_delay_ps(ring, buffer, corner, vdd, k=1.0):
    # Both halves of a shared device carry the switching rail's current
    down = series_ua(kit.ION_N_UA_PER_UM[corner], ring["inv_n"]["w"], 2 * ring["footer"]["w"], 2 * ring["switch"]["w"])
    up = series_ua(kit.ION_P_UA_PER_UM[corner], ring["inv_p"]["w"], 2 * ring["header"]["w"])
    charge = node_capacitance_ff(ring, buffer, corner) * vdd / 2
    return k * charge * (1 / down + 1 / up) / 2 * 1e3


def ring_ghz(ring, buffer, corner, vdd, k=1.0):
    delay = stage_delay_ps(ring, buffer, corner, vdd, k)
    return 1e3 / (2 * STAGES * delay), delay


def fit_delay_constant(ring, buffer, vdds, measured_ghz, corners=FIT_CORNERS):
    """Least-squares k over the named corners, in delay, from measured fmax in GHz."""
    model, actual = [], []
    for corner in corners:
        figure = measured_ghz.get(corner)
        if figure is None or not figure > 0:
            raise spec.SpecError(f"no measured fmax at corner {corner!r} to fit the delay model to")
        model.append(stage_delay_ps(ring, buffer, corner, vdds[corner]))
        actual.append(1e3 / (2 * STAGES * figure))
    return sum(m * a for m, a in zip(model, actual)) / sum(m * m for m in model)


def divider_fraction(buffer):
    """Share of the rail swing that reaches the pair's gate."""
    rail, top = rppd_ohm(buffer["divider_rail"]), rppd_ohm(buffer["divider_top"])
    return top / (rail + top)


def swing_mv(buffer, corner, vdd):
    """Differential peak at the doubler bases: the rails swing with vdd, the divider takes its
    fraction and the degenerated pair passes it on with the fitted gain."""
    return SWING_GAIN * vdd * divider_fraction(buffer) * 1e3


def awake_bound_ua(buffer, head, vdd):
    """Greatest current while awake with en low: the mirror at vctrl = vdd at the fast corner, its
    floor, and the dividers of the two rails that rest low, at the low resistor corner."""
    mirror = kit.ION_N_UA_PER_UM["fast"] * head["mirror"]["w"]
    divider = 2 * vdd / (RES_LOW * (rppd_ohm(buffer["divider_rail"]) + rppd_ohm(buffer["divider_top"]))) * 1e6
    return AWAKE_MARGIN * (mirror + divider)


def size(limits):
    """Turn the specification into device sizes and predicted figures."""
    low = spec.bound(limits, "tuning_low", "max")
    high = spec.bound(limits, "tuning_high", "min")
    start = spec.bound(limits, "start", "max")
    stop = spec.bound(limits, "stop", "max")
    corners = {name: spec.corner(limits, name) for name in ("tt", "slow", "fast")}
    if not CARRIER_PER_RING * FMIN_FAST_GHZ <= low or not CARRIER_PER_RING * FMAX_SLOW_GHZ >= high:
        raise spec.SpecError("ring targets do not lie outside the specification's tuning range at half the carrier")

    ring = ring_devices()
    buffer = buffer_devices()
    head = head_devices()
    vdds = {name: float(entry["vdd"]) for name, entry in corners.items()}
    k = fit_delay_constant(ring, buffer, vdds, EXTRACTED_FMAX_GHZ)
    predicted = {}
    for name, entry in corners.items():
        vdd = vdds[name]
        fmax, delay = ring_ghz(ring, buffer, name, vdd, k)
        predicted[name] = {
            "fmax_ghz": round(fmax, 2),
            "stage_delay_ps": round(delay, 1),
            "swing_mv": round(swing_mv(buffer, name, vdd), 1),
        }

    # Trim targets of the startup bench: the ring at half of each named carrier
    carriers = [low, 3.4944, high]
    return {
        "ring_osc": {
            "targets": {
                "fmin_fast_ghz": FMIN_FAST_GHZ,
                "fmax_slow_ghz": FMAX_SLOW_GHZ,
                "t_start_ps": start,
                "t_stop_ps": stop,
                "spec_low_ghz": low,
                "spec_high_ghz": high,
                "start_ring_ghz": [round(carrier / CARRIER_PER_RING, 4) for carrier in carriers],
                "swing_mv": SWING_TARGET_MV,
                "swing_min_mv": SWING_MIN_MV,
                "swing_max_mv": SWING_MAX_MV,
            },
            "stages": STAGES,
            "stage": ring,
            "buffer": buffer,
            "head": head,
            "enable": enable_devices(),
            "awake_bound_ua": round(awake_bound_ua(buffer, head, max(vdds.values())), 1),
            "load_ohm": round(rppd_ohm(LOAD_UNIT), 1),
            "delay_constant": round(k, 3),
            "predicted": predicted,
        },
        "dca": dca.size(limits),
        "doubler": {"instances_per_phase": 8, "nx": 1},
    }


def summary(sizing):
    block = sizing["ring_osc"]
    targets = block["targets"]
    lines = [f"ring_osc: {block['stages']} pseudo-differential stages, load unit {block['load_ohm']} ohm"]
    lines.append("corner  fmax_ghz  stage_delay_ps  swing_mv")
    for name, figures in block["predicted"].items():
        lines.append(f"{name:7} {figures['fmax_ghz']:8.2f}  {figures['stage_delay_ps']:14.1f}  {figures['swing_mv']:8.1f}")
    slow = block["predicted"]["slow"]["fmax_ghz"]
    verdict = "meets" if slow >= targets["fmax_slow_ghz"] else "MISSES"
    lines.append(f"awake with en low: at most {block['awake_bound_ua']} uA")
    lines.append(f"slow fmax {verdict} the {targets['fmax_slow_ghz']} GHz ring target (delay model)")
    for name, figures in block["predicted"].items():
        if not targets["swing_min_mv"] <= figures["swing_mv"] <= targets["swing_max_mv"]:
            lines.append(f"{name} swing {figures['swing_mv']} mV is OUTSIDE {targets['swing_min_mv']} to {targets['swing_max_mv']} mV")
    lines.append(dca.summary(sizing["dca"]))
    lines.append(dac.summary(sizing["dca"]["dac"]))
    lines.append(dac.verdict(sizing["dca"]["dac"]))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the emitter blocks from the specification.")
    parser.add_argument("--limits", default=str(spec.LIMITS))
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        sizing = size(spec.load(args.limits))
    except spec.SpecError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("# Generated by python -m albtile.sizing; do not edit\n" + yaml.safe_dump(sizing, sort_keys=False))
    print(summary(sizing))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
