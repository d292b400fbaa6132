"""DAC unit cell figures at each corner and crossing."""

import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Import the work tree's albtile ahead of any installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from albtile import dca, spec  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# Candidate sources (W by L in um, gate area up to 6.5 um2 to keep the tile compact) and switches
SOURCE_L_UM = [0.8, 1.0, 1.3, 1.6]
SOURCE_W_UM = [2.0, 3.0, 4.0, 5.0, 6.0]
SOURCE_AREA_MAX_UM2 = 6.5
SWITCH_W_UM = [0.5, 1.0, 1.5, 2.0, 3.0]
SWITCH_L_UM = 0.13

# Fingers: 0.3 to 2 um each, on the 10 nm grid, 1 to 4 of them
FINGER_MIN_UM = 0.3
FINGER_MAX_UM = 2.0
FINGERS_MAX = 4

# Reference currents in uA, wide enough for the unit current over the reference spread and rppd corners
CURRENTS_UA = [36, 40, 44, 48, 52]

# Voltages across the unit: the DCA's headroom lies between 0.25 and 0.6 V at every corner, and the
# source's figures are taken with 0.5 V across it. Slopes are central differences over SLOPE_STEP_V
# either side, on the unit against its source's drain and on the bare source at HIGH_V.
TAIL_STEP_V = 0.05
TAIL_V = [round(0.2 + TAIL_STEP_V * k, 2) for k in range(11)]
HIGH_V = 0.5
SLOPE_STEP_V = 0.005
STRIDE = round(TAIL_STEP_V / SLOPE_STEP_V)
GATE_STEP_V = 1e-3
PROBE_HZ = 10e6
JOBS = 2

# Kit mismatch parameters of the lv NMOS and the forms in which the model card applies them
MISMATCH_NAMES = {"delvto": "delvto_v_um", "factuo": "factuo_um", "dw": "dw_um", "dl": "dl_um"}
MISMATCH_SCALE = {"delvto": 1.0, "factuo": 1.0, "dw": 1e6, "dl": 1e6}
MISMATCH_FORMS = [
    r"w='agauss\(w, sg13g2_lv_nmos_dw_mm,",
    r"l='agauss\(l, sg13g2_lv_nmos_dl_mm,",
    r"delvto='agauss\(0, sg13g2_lv_nmos_delvto_mm/sqrt\(m\*l\*w\*1e12\),",
    r"factuo='agauss\(1, sg13g2_lv_nmos_factuo_mm/sqrt\(m\*l\*w\*1e12\),",
]

DECK = """* mos table: {source} source, {switch} switch
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
vdd vdd 0 {vdd}

* Reference unit: diode through its own switch
iref vdd g 40u
XRT g vdd xr 0 sg13_lv_nmos {switch}
XRS xr g 0 0 sg13_lv_nmos {source}

* Unit steered to the tail, dump switch off
vtail tail 0 {high}
XT tail vdd x 0 sg13_lv_nmos {switch}
XU vdd 0 x 0 sg13_lv_nmos {switch}
XS x g 0 0 sg13_lv_nmos {source}

* Bare source for gm over I, the gate capacitance and the saturated slope
vgs gs 0 dc 0.5 ac 1
vds ds 0 0.5
XB ds gs 0 0 sg13_lv_nmos {source}

.control
set num_threads=1
foreach current {currents}
  let amps = $current * 1e-6
  alter iref dc = $&amps
  alter vtail dc = {high}
  op
  let gate = v(g)
  let drain = v(x)
  echo gate $current $&gate
  alter vgs dc = $&gate
  alter vds dc = $&drain
  op
  let base = -i(vds)
  echo base $current $&base
  let stepped = v(gs) + {step}
  alter vgs dc = $&stepped
  op
  let raised = -i(vds)
  echo raised $current $&raised
  let gate = v(gs) - {step}
  alter vgs dc = $&gate
  ac lin 1 {probe} {probe}
  let cgg = -imag(i(vgs)) / (2 * pi * {probe})
  echo cgg $current $&cgg
  dc vds {saturated_low} {saturated_high} {slope_span}
  let bare = -i(vds)
  let slope = (bare[1] - bare[0]) / {slope_span}
  echo saturated $current $&slope
  dc vtail {sweep_start} {sweep_stop} {slope_step}
  let volts = v(tail)
  let unit = -i(vtail)
  let drain = v(x)
  let point = 1
  while point < length(volts)
    let here = volts[point]
    let through = unit[point]
    let below = drain[point]
    let slope = (unit[point + 1] - unit[point - 1]) / (drain[point + 1] - drain[point - 1])
    echo tail $current $&here $&through $&below $&slope
    let point = point + {stride}
  end
end
.endc
.end
"""


def fingers(width):
    """Fewest fingers of FINGER_MIN_UM to FINGER_MAX_UM on the 10 nm grid."""
    for count in range(1, FINGERS_MAX + 1):
        finger = width / count * 100
        if abs(finger - round(finger)) < 1e-6 and FINGER_MIN_UM * 100 <= round(finger) <= FINGER_MAX_UM * 100:
            return count
    sys.exit(f"mos_table: {width} um splits into no {FINGERS_MAX} or fewer fingers on the 10 nm grid")


def sources():
    return [(w, l, fingers(w)) for l in SOURCE_L_UM for w in SOURCE_W_UM if w * l <= SOURCE_AREA_MAX_UM2 + 1e-9]


def switches():
    return [(w, SWITCH_L_UM, fingers(w)) for w in SWITCH_W_UM]


def kit_mismatch(models=MODELS):
    """The lv NMOS mismatch parameters of the kit, after checking the form in which the model card takes them."""
    card = models / "sg13g2_moslv_mod_mismatch.lib"
    values = models / "sg13g2_moslv_mismatch.lib"
    for path in (card, values):
        if not path.is_file():
            sys.exit(f"mos_table: {path} is missing")
    card_text = card.read_text()
    for form in MISMATCH_FORMS:
        if not re.search(form, card_text):
            sys.exit(f"mos_table: {card} does not apply mismatch as {form!r}")
    text = values.read_text()
    found = {}
    for name, key in MISMATCH_NAMES.items():
        match = re.search(rf"^\.param\s+sg13g2_lv_nmos_{name}_mm\s*=\s*(\S+)\s*$", text, re.M)
        try:
            value = float(match.group(1)) if match else None
        except ValueError:
            value = None
        if value is None or not value > 0:
            sys.exit(f"mos_table: no readable sg13g2_lv_nmos_{name}_mm in {values}")
        found[key] = value * MISMATCH_SCALE[name]
    return found


def corners(limits):
    """Process section, rails and temperature of every corner and crossing."""
    entries = dca.conditions(limits)
    out = {}
    for name, entry in entries.items():
        base = dca.CROSSINGS[name][0] if name in dca.CROSSINGS else name
        out[name] = {"process": spec.corner(limits, base)["process"], "vdd": entry["vdd"], "temp": entry["temp"]}
    return out


def instance(size):
    w, l, ng = size
    return f"w={w:g}u l={l:g}u ng={ng}"


def run(corner, source, switch):
    spiceinit = MODELS.parent / ".spiceinit"
    text = DECK.format(source=instance(source), switch=instance(switch), process=corner["process"],
                       temp=corner["temp"], vdd=corner["vdd"], high=HIGH_V, step=GATE_STEP_V,
                       probe=f"{PROBE_HZ:g}", currents=" ".join(f"{current:g}" for current in CURRENTS_UA),
                       saturated_low=HIGH_V - SLOPE_STEP_V, saturated_high=HIGH_V + SLOPE_STEP_V,
                       slope_span=2 * SLOPE_STEP_V, sweep_start=TAIL_V[0] - SLOPE_STEP_V,
                       sweep_stop=TAIL_V[-1] + SLOPE_STEP_V, slope_step=SLOPE_STEP_V, stride=STRIDE)
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(spiceinit.read_text())
        Path(folder, "deck.sp").write_text(text)
        out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                             env=dict(os.environ, PDK="ihp-sg13g2")).stdout
    where = f"{instance(source)} with a {instance(switch)} switch at {corner}"

    # Read one line of each kind per current, and one per current and tail voltage
    steps = {}
    for tag, count in (("gate", 1), ("base", 1), ("raised", 1), ("cgg", 1), ("saturated", 1), ("tail", len(TAIL_V))):
        try:
            steps[tag] = [[float(value) for value in row.split()] for row in re.findall(rf"^{tag} (.+)$", out, re.M)]
        except ValueError:
            sys.exit(f"mos_table: ngspice gave an unreadable {tag} line for {where}")
        if len(steps[tag]) != count * len(CURRENTS_UA):
            sys.exit(f"mos_table: ngspice gave {len(steps[tag])} of {count * len(CURRENTS_UA)} {tag} lines for {where}")
    sweeps = [steps["tail"][k * len(TAIL_V):(k + 1) * len(TAIL_V)] for k in range(len(CURRENTS_UA))]

    rows = []
    for current, gate, base, raised, cgg, saturated, sweep in zip(
            CURRENTS_UA, steps["gate"], steps["base"], steps["raised"], steps["cgg"], steps["saturated"], sweeps):
        if ([point[0] for point in sweep] != [current] * len(TAIL_V)
                or any(abs(point[1] - volts) > 1e-6 for point, volts in zip(sweep, TAIL_V))):
            sys.exit(f"mos_table: ngspice gave the tail sweep out of order for {where}")
        gm_over_i = (raised[1] / base[1] - 1) / GATE_STEP_V
        rows.append((current, gate[1], gm_over_i, cgg[1] * 1e15, saturated[1] * 1e6,
                     tuple(point[2] * 1e6 for point in sweep), tuple(point[3] for point in sweep),
                     tuple(point[4] * 1e6 for point in sweep)))
    return rows


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("albtile/mos_table.py")
    started = time.monotonic()
    mismatch = kit_mismatch()
    conditions = corners(spec.load())
    jobs = [(source, switch, name) for source in sources() for switch in switches() for name in conditions]
    print(f"running {len(jobs)} decks on {JOBS} threads")
    table = {}
    with ThreadPoolExecutor(JOBS) as pool:
        results = pool.map(lambda job: run(conditions[job[2]], job[0], job[1]), jobs)
        for (source, switch, name), rows in zip(jobs, results):
            table.setdefault((source, switch), {})[name] = rows
            if len(table[source, switch]) == len(conditions):
                print(f"source {instance(source)}, switch {instance(switch)}: done")
    seconds = time.monotonic() - started

    lines = ['"""sg13_lv_nmos DAC unit figures by corner."""', "",
             "# Generated by python3 studies/mos_table.py with ngspice and the kit's cornerMOSlv.lib; do not edit.",
             "# Mismatch from the kit's sg13g2_moslv_mismatch.lib: threshold in V um and mobility factor in um,",
             "# each over sqrt(W L), and absolute width and length in um. Each unit is keyed by its source and",
             "# switch, each (w, l, ng), and has a row for each reference current through a diode-connected unit:",
             "# (current uA, gate V, gm/I of the source in 1/V and its gate capacitance in fF at",
             f"# {PROBE_HZ / 1e6:g} MHz, both with the source's drain where {HIGH_V:g} V across the unit puts it, the",
             f"# bare source's current slope against its drain in uA/V at {HIGH_V:g} V, then at each voltage of",
             "# TAIL_V across the unit: the unit's current in uA, the source's drain in V and the unit's current",
             f"# slope against that drain in uA/V). Slopes are central differences over {SLOPE_STEP_V * 1e3:g} mV",
             "# either side.",
             f"# The study ran {len(jobs)} decks in {seconds:.0f} s.", ""]
    lines.append("MISMATCH = {" + ", ".join(f'"{key}": {value:g}' for key, value in mismatch.items()) + "}")
    lines += ["", "CORNERS = {"]
    lines += [f'    "{name}": {{"process": "{entry["process"]}", "vdd": {entry["vdd"]:g}, "temp": {entry["temp"]:g}}},'
              for name, entry in conditions.items()]
    lines += ["}", "", f"HIGH_V = {HIGH_V:g}", "TAIL_V = (" + ", ".join(f"{volts:g}" for volts in TAIL_V) + ")", "",
              "UNITS = {"]
    for (source, switch), by_corner in table.items():
        lines.append(f"    ({source!r}, {switch!r}): {{")
        for name, rows in by_corner.items():
            lines.append(f'        "{name}": (')
            for current, gate, gm, cgg, saturated, currents, drains, slopes in rows:
                lines.append(f"            ({current:.4g}, {gate:.5f}, {gm:.3f}, {cgg:.3f}, {saturated:.4g},")
                lines.append("             (" + ", ".join(f"{value:.6g}" for value in currents) + "),")
                lines.append("             (" + ", ".join(f"{value:.5f}" for value in drains) + "),")
                lines.append("             (" + ", ".join(f"{value:.4g}" for value in slopes) + ")),")
            lines.append("        ),")
        lines.append("    },")
    lines += ["}", ""]
    out.write_text("\n".join(lines))
    print(f"wrote {out} in {seconds:.0f} s")


if __name__ == "__main__":
    main()
