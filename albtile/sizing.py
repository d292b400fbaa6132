"""Ring oscillator sizing."""

import argparse
import sys
from pathlib import Path

import yaml

from albtile import kit, spec

OUTPUT = Path("build/sizing/emitter.yaml")

# Sub-block targets after extraction, with room below and above the specification's tuning rows
FMIN_FAST_GHZ = 2.8
FMAX_SLOW_GHZ = 5.4

# Two pseudo-differential stages, the fewest that give a differential ring with a defined stopped state
STAGES = 2

# Stage delay model t = K_DELAY * C * (vdd / 2) / I, with wiring taken as a share of the device load.
# K_DELAY is fitted to one run, the schematic tt tuning bench with cross = 0.75, whose fmax was 4.97 GHz
# (signoff sim signoff/emitter.toml ring_tuning --schematic --corner tt).
K_DELAY = 1.30
WIRING_SHARE = 0.35


def device(kind, width, length=kit.LMIN_UM, finger=1.0):
    """A kit transistor of total width in um, split into fingers of about `finger` um."""
    fingers = max(1, round(width / finger))
    if width / fingers < kit.FINGER_MIN_UM:
        raise ValueError(f"{kind} of {width} um gives fingers under {kit.FINGER_MIN_UM} um")
    return {"kind": kind, "w": round(width, 3), "l": length, "ng": fingers}


def ring_devices(unit_n=2.0, unit_p=4.0, cross=0.75, footer=12.0, force=1.0):
    """Devices of one ring stage: two inverters, the cross-coupled pair and the footer."""
    return {
        "inv_p": device("pmos", unit_p),
        "inv_n": device("nmos", unit_n),
        "cross_p": device("pmos", cross * unit_p),
        "cross_n": device("nmos", cross * unit_n),
        "footer": device("nmos", footer),
        "force": device("nmos", force),
    }


def buffer_devices(pair=4.0, load=4.0, tail=8.0, enable=12.0, replica=1.0, diode=1.0):
    """Devices of the CML pre-buffer, its dummy input and its bias."""
    return {
        "pair": device("nmos", pair),
        "load": device("pmos", load),
        "tail": device("nmos", tail),
        "enable": device("nmos", enable),
        "replica": device("pmos", replica),
        "diode": device("nmos", diode),
    }


def enable_devices():
    return {
        "inv1_n": device("nmos", 1.0),
        "inv1_p": device("pmos", 2.0),
        "inv2_n": device("nmos", 2.0),
        "inv2_p": device("pmos", 4.0),
        "pass_n": device("nmos", 2.0),
        "pass_p": device("pmos", 2.0),
        "clamp": device("nmos", 1.0),
    }


def node_capacitance_ff(ring, buffer, corner):
    """Load on one rail: next stage, cross-coupled pair, own drains, pre-buffer input and wiring."""
    gate = kit.GATE_FF_PER_UM[corner]
    next_stage = ring["inv_p"]["w"] + ring["inv_n"]["w"]
    cross = ring["cross_p"]["w"] + ring["cross_n"]["w"]
    drains = ring["inv_p"]["w"] + ring["inv_n"]["w"] + cross
    devices = gate * (next_stage + cross + buffer["pair"]["w"]) + 0.5 * gate * drains
    return devices * (1 + WIRING_SHARE)


def pull_down_ua(ring, corner):
    """Drive of a rail's pull-down, the inverter NMOS in series with its share of the footer."""
    per_um = kit.ION_N_UA_PER_UM[corner]
    widths = [ring["inv_n"]["w"], ring["footer"]["w"] / 2]
    return per_um / sum(1 / w for w in widths)


def carrier_ghz(ring, buffer, corner, vdd):
    delay_ps = K_DELAY * node_capacitance_ff(ring, buffer, corner) * (vdd / 2) / pull_down_ua(ring, corner) * 1e3
    return 1e3 / (2 * STAGES * delay_ps), delay_ps


def size(limits):
    """Turn the specification into device sizes and predicted figures."""
    low = spec.bound(limits, "tuning_low", "max")
    high = spec.bound(limits, "tuning_high", "min")
    start = spec.bound(limits, "start", "max")
    stop = spec.bound(limits, "stop", "max")
    slow = spec.corner(limits, "slow")
    fast = spec.corner(limits, "fast")
    typical = spec.corner(limits, "tt")
    if not FMIN_FAST_GHZ <= low or not FMAX_SLOW_GHZ >= high:
        raise spec.SpecError("tuning targets do not lie outside the specification's tuning range")

    ring = ring_devices()
    buffer = buffer_devices()
    predicted = {}
    for name, entry in (("tt", typical), ("slow", slow), ("fast", fast)):
        fmax, delay = carrier_ghz(ring, buffer, name, float(entry["vdd"]))
        predicted[name] = {"fmax_ghz": round(fmax, 2), "stage_delay_ps": round(delay, 1)}

    # Tuning floor: footer drive falls as vctrl nears threshold, so the range reaches any carrier below fmax
    period_ps = 1e3 / low
    return {
        "ring_osc": {
            "targets": {
                "fmin_fast_ghz": FMIN_FAST_GHZ,
                "fmax_slow_ghz": FMAX_SLOW_GHZ,
                "t_start_ps": start,
                "t_stop_ps": stop,
                "spec_low_ghz": low,
                "spec_high_ghz": high,
            },
            "stages": STAGES,
            "stage": ring,
            "buffer": buffer,
            "enable": enable_devices(),
            "predicted": predicted,
            "slowest_period_ps": round(period_ps, 1),
        }
    }


def summary(sizing):
    block = sizing["ring_osc"]
    lines = [f"ring_osc: {block['stages']} pseudo-differential stages"]
    lines.append("corner  fmax_ghz  stage_delay_ps")
    for name, figures in block["predicted"].items():
        lines.append(f"{name:7} {figures['fmax_ghz']:8.2f}  {figures['stage_delay_ps']:14.1f}")
    target = block["targets"]["fmax_slow_ghz"]
    verdict = "meets" if block["predicted"]["slow"]["fmax_ghz"] >= target else "MISSES"
    lines.append(f"slow fmax {verdict} the {target} GHz target (hand model, before extraction)")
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
