"""Bench deck renderer."""

import argparse
import math
import sys
from pathlib import Path

import jinja2

from albtile import dca, sizing, spec

TEMPLATES = Path("benches/templates")

# Bench settings shared by the templates; the short forms run in CI. The tuning sweep and the trim
# take up to 10 ps a step and the timed runs 2 ps, because only the start and stop times need the
# finer step. At 10 ps the extracted ring at fast and vctrl = vdd reads 6.673 GHz against 6.743 GHz
# at 4 ps, and 2.733 against 2.736 GHz at tt and 0.5 of vdd (doc/ci_budget.md, Short forms).
# The tuning post measures from 1 ns, so a 6 ns run resolves rings down to 0.6 GHz
TUNING = {"fractions": [0, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.7, 1.0], "step_ps": 10, "stop_ns": 6.0}

# Ring frequencies are half of the carriers 3.1 GHz, 3494.4 MHz and 4.9 GHz. Every target lies
# between 0.3 and 0.7 of vdd at every corner. Both ends are measured once a corner, and each ring
# then takes TRIM_STEPS regula falsi steps; the post refuses a ring more than 5 % off its target. The
# trim counts two periods from 1 ns, because the first period after en runs short, and runs to 4 ns so
# that a ring of 1 GHz still shows both. A ring that shows fewer counts as stopped, which would
# otherwise pull the next step far off.
STARTUP = {
    "rings_ghz": [1.55, 1.7472, 2.45],
    "vctrl_from": 0.3,
    "vctrl_to": 0.7,
    "trim_steps": 5,
    "trim_td_ns": 1.0,
    "trim_ns": 4.0,
    "trim_step_ps": 10,
    "enable_ns": 0.3,
    "disable_ns": 4.3,
    "stop_ns": 5.1,
    "step_ps": 2,
}

# Every mismatch sample repeats this run, so it takes no trim: vctrl is the fraction of vdd that
# the ring_startup trim found for the channel-1 ring frequency on the extracted ring_osc at tt
MISMATCH = {
    "rings_ghz": [1.7472],
    "vctrl_fraction": 0.439,
    "enable_ns": 0.3,
    "disable_ns": 4.3,
    "stop_ns": 4.9,
    "step_ps": 2,
}

# Start in the common-mode state (y1 = y1b high, y2 = y2b low) with en high
COMMON_MODE = {"fractions": [0.5, 0.75, 1.0], "step_ps": 4, "from_ns": 2.0, "stop_ns": 3.0}

# DAC staircase through the channel-1 samples of 626 ps at 1/6, 1/2 and 5/6 of full code, rounded half
# up. The transient opens on code 0 from its operating point and returns to code 0 after the last sample.
# A 10 ps step gives each step's last 10 % at least six points. On the extracted dac at tt it read
# 0.467 % against 0.469 % at 5 ps, in 2.6 minutes instead of 4.5.
STAIRCASE = {
    "codes": [43, 128, 213, 213, 128, 43],
    "sample_ps": 626,
    "edge_ps": 20,
    "lead_ps": 200,
    "trail_ps": 200,
    "step_ps": 10,
}

# DAC codes 0 and 255 and both codes of every carry into bits 4 to 7, in sweep order
CARRIES = {"codes": [0] + [code for upper in range(16, 256, 16) for code in (upper - 1, upper)] + [255]}


def code_sweep(codes):
    """Start, stop and step of one DC sweep that passes through every code in codes."""
    distinct = sorted(set(codes))
    step = math.gcd(*(upper - lower for lower, upper in zip(distinct, distinct[1:]))) or 1
    return {"start": distinct[0], "stop": distinct[-1], "step": step}


# Carrier benches: the ring is trimmed on the pre-buffer outputs inside the cell, and each run records
# the doubler output, the four bases and the pre-buffer outputs. The mismatch samples take no trim:
# vctrl is the fraction of vdd that the carrier_startup trim found for the channel-1 ring frequency on
# the carrier's schematic at tt (0.4969 V), which its rows hold until its layout is drawn.
CARRIER_PROBES = {
    "trim": "v(xdut.ip) - v(xdut.in)",
    "record": "v(outp)-v(outn) v(xdut.bip)-v(xdut.bin) v(xdut.bqp)-v(xdut.bqn) v(xdut.ip)-v(xdut.in) v(xdut.qp)-v(xdut.qn)",
}
CARRIER_MISMATCH = dict(MISMATCH, vctrl_fraction=0.414)

SETTINGS = {"tuning": TUNING, "startup": STARTUP, "mismatch": MISMATCH, "common_mode": COMMON_MODE,
            "staircase": dict(STAIRCASE, sweep=code_sweep(STAIRCASE["codes"])), "carries": CARRIES,
            "carrier_probes": CARRIER_PROBES, "carrier_mismatch": CARRIER_MISMATCH}

# Doubler input stand-in: coupling cmim, rppd base bias from vcc - 0.35 V and four npn13G2 on one tail.
# The 5 kohm base resistors give the coupling a time constant near 0.5 ns, so the charge of the first
# half cycles is gone before the steady window. With 20 kohm it stood at 2 to 3 mV there and read as
# a half-carrier near -30 dBc.
LOAD = {
    "cmim_w": 8.0,
    "cmim_l": 8.0,
    "bias_w": 0.5,
    "bias_l": 9.35,
    "emitters": 1,
    "tail_ma": 1.5,
    "base_drop": 0.35,
}


# Offset loop: a 1 uA imbalance moves the bases 0.1 V apart, so the loop gain is near 1e4
PAIR_LOOP_OHM = 1e5


def pair_settings(limits):
    """Operating point of the pair bench at the nominal full scale, from the sizing code."""
    block = sizing.size(limits)["dca"]
    return {
        "i_fs_ma": block["i_fs_ma"],
        "base_drop_v": block["base_bias"]["drop_v"],
        "collector_drop_v": round(block["i_fs_ma"] / 2 * 1e-3 * dca.LOAD_OHM, 4),
        "loop_ohm": f"{PAIR_LOOP_OHM:g}",
    }


def pair_load(limits):
    """The DCA pair as the carrier benches' load: its instances and the nominal full scale."""
    block = sizing.size(limits)["dca"]
    return {"instances": block["pair"]["instances_per_side"], "nx": block["pair"]["nx"], "i_fs_ma": block["i_fs_ma"]}


def dac_settings(limits):
    """DAC bench set-up from the sizing code: the mirror's reference current, the emitter resistance of
    the pair's conducting side and the least headroom that the budgets allow the tail node."""
    block = sizing.size(limits)["dca"]
    pair = block["pair"]
    emitter_ohm = dca.EMITTER_OHM_NX4 * 4 / pair["nx"] / pair["instances_per_side"]
    return {
        "bits": dca.BITS,
        "codes": 2 ** dca.BITS,
        "reference_ua": round(dca.REFERENCE_UNITS * block["dac"]["unit_ua"], 4),
        "emitter_ohm": round(emitter_ohm, 4),
        "headroom_v": dca.HEADROOM_MIN_V,
        "output_ohm": round(dca.parallel(dca.LOAD_OHM, dca.RATED_LOAD_OHM / 2), 4),
    }


def render(template_dir=TEMPLATES, out_dir=Path("benches"), limits=spec.LIMITS):
    """Render every top-level template into out_dir and return the written paths."""
    template_dir, out_dir = Path(template_dir), Path(out_dir)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(template_dir)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    names = sorted(path.name for path in template_dir.glob("*.sp.j2") if not path.name.startswith("_"))
    if not names:
        raise FileNotFoundError(f"no bench templates in {template_dir}")
    loaded = spec.load(limits)
    settings = dict(SETTINGS, pair=pair_settings(loaded), dac=dac_settings(loaded), pair_load=pair_load(loaded))
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        header = f"* Generated by python -m albtile.benches.render from {template_dir / name}; do not edit"
        text = environment.get_template(name).render(header=header, load=LOAD, **settings)
        target = out_dir / name.removesuffix(".j2")
        target.write_text(text)
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the ngspice benches from their templates.")
    parser.add_argument("--templates", default=str(TEMPLATES))
    parser.add_argument("--out", default="benches")
    parser.add_argument("--limits", default=str(spec.LIMITS))
    args = parser.parse_args(argv)
    try:
        for path in render(args.templates, args.out, args.limits):
            print(f"wrote {path}")
    except (FileNotFoundError, jinja2.TemplateError, spec.SpecError) as error:
        print(f"render: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
