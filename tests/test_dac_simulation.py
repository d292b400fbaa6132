"""DAC unit budgets against ngspice."""

import os
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from albtile import dca, sizing, spec

PDK_ROOT = os.environ.get("PDK_ROOT", "")
NGSPICE = shutil.which("ngspice")
pytestmark = pytest.mark.usefixtures("ngspice_and_kit")

SAMPLES = 40
SEED = 1
PROCESS = {"tt": "tt", "slow": "ss", "fast": "ff", "slow_cold": "ss"}

# A 40-sample sigma is within about 25 % of the true one, so a factor of 2 falls outside
SIGMA_SHARE = 0.3

CELL = """.subckt current_cell tail dump gate select select_bar source bulk
XS x gate source bulk sg13_lv_nmos w={source[w]}u l={source[l]}u ng={source[ng]}
XT tail select x bulk sg13_lv_nmos w={switch[w]}u l={switch[l]}u ng={switch[ng]}
XU dump select_bar x bulk sg13_lv_nmos w={switch[w]}u l={switch[l]}u ng={switch[ng]}
.ends
"""

COMPLIANCE_DECK = """* dac unit compliance
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
{cell}
vdd vdd 0 {vdd}
iref vdd bias {reference}u
{mirror}
vtail tail 0 0.5
Xunit tail vdd bias vdd 0 0 0 current_cell
.control
set num_threads=1
op
let gate = v(bias)
echo gate $&gate
dc vtail 0.25 0.5 0.25
let low = -i(vtail)[0]
let high = -i(vtail)[1]
echo low $&low
echo high $&high
.endc
.end
"""

MIRROR_DECK = """* dac unit mirror error
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
{cell}
vdd vdd 0 {vdd}
iref vdd bias {reference}u
{mirror}
vtail tail 0 {headroom}
Xunit tail vdd bias vdd 0 0 0 current_cell
.control
set num_threads=1
op
let unit = -i(vtail)
echo unit $&unit
.endc
.end
"""

# The sizing interpolates the table between 4 uA rows and 50 mV tail steps, within 0.1 point of a DC
# run at every corner. Both corners below are 2.5 points or more from zero, so a factor of 2 or a
# swapped sign falls well outside.
MIRROR_TOLERANCE_PCT = 0.5


def ngspice(folder, name, text, spiceinit=""):
    kit = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    (folder / ".spiceinit").write_text(kit.read_text() + spiceinit)
    (folder / name).write_text(text)
    run = subprocess.run([NGSPICE, "-b", name], cwd=folder, capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    return run.stdout + run.stderr


@pytest.fixture(scope="module")
def design():
    limits = spec.load()
    return sizing.size(limits)["dca"]["dac"], dca.conditions(limits)


def test_unit_sigma_against_monte_carlo(tmp_path, design):
    block, _ = design
    source = block["unit"]["source"]
    typical = block["budgets"]["tt"]

    # Forty sources on one gate line, each with its own mismatch draw. .option seed fixes the agauss
    # draws; set rndseed in .spiceinit did not in ngspice 45.
    lines = ["* dac unit mismatch", ".lib cornerMOSlv.lib mos_tt_mismatch", f".option seed={SEED}", ".temp 27",
             f"vg gate 0 {typical['gate_v']}", "vd drain 0 0.5"]
    for k in range(1, SAMPLES + 1):
        lines.append(f"v{k} drain d{k} 0")
        lines.append(f"XS{k} d{k} gate 0 0 sg13_lv_nmos w={source['w']}u l={source['l']}u ng={source['ng']}")
    lines += [".control", "set num_threads=1", "op"] + [f"echo sample $&i(v{k})" for k in range(1, SAMPLES + 1)]
    lines += [".endc", ".end", ""]
    out = ngspice(tmp_path, "mismatch.sp", "\n".join(lines))
    currents = [float(value) for value in re.findall(r"^sample (\S+)$", out, re.M)]
    assert len(currents) == SAMPLES, out[-2000:]

    mean = statistics.mean(currents)
    sigma = statistics.stdev(currents) / mean
    hand = typical["sigma_pct"] / 100
    print(f"{SAMPLES} samples, seed {SEED}: mean {mean * 1e6:.2f} uA, sigma {sigma * 100:.3f} % "
          f"(hand calculation {hand * 100:.3f} %)")
    assert sigma == pytest.approx(hand, rel=SIGMA_SHARE)
    assert mean * 1e6 == pytest.approx(block["unit_ua"], rel=0.03)


def test_monte_carlo_seed_is_fixed(tmp_path, design):
    block, _ = design
    source = block["unit"]["source"]
    deck = "\n".join(["* seed check", ".lib cornerMOSlv.lib mos_tt_mismatch", f".option seed={SEED}",
                      f"vg gate 0 {block['budgets']['tt']['gate_v']}", "vd drain 0 0.5",
                      f"XS drain gate 0 0 sg13_lv_nmos w={source['w']}u l={source['l']}u ng={source['ng']}",
                      ".control", "set num_threads=1", "op", "echo sample $&i(vd)", ".endc", ".end", ""])
    first = re.findall(r"^sample (\S+)$", ngspice(tmp_path, "seed.sp", deck), re.M)
    second = re.findall(r"^sample (\S+)$", ngspice(tmp_path, "seed.sp", deck), re.M)
    reseeded = deck.replace(f"seed={SEED}", f"seed={SEED + 1}")
    other = re.findall(r"^sample (\S+)$", ngspice(tmp_path, "seed.sp", reseeded), re.M)
    print(f"seed {SEED}: {first} and {second}, seed {SEED + 1}: {other}")
    assert len(first) == 1 and first == second
    assert len(other) == 1 and other != first


@pytest.mark.parametrize("corner", ["tt", "slow", "fast", "slow_cold"])
def test_compliance_against_dc_run(tmp_path, design, corner):
    block, entries = design
    entry = entries[corner]
    figures = block["budgets"][corner]
    cell = CELL.format(**block["unit"])

    # Mirror array of eight reference units, each a diode through its own switch
    mirror = "\n".join(f"XR{k} bias bias bias vdd 0 0 0 current_cell" for k in range(1, dca.REFERENCE_UNITS + 1))
    losses, gates = [], []
    for share in (1 - dca.REFERENCE_SPREAD, 1, 1 + dca.REFERENCE_SPREAD):
        unit_ua = block["unit_ua"] * share / entry["rppd_scale"]
        deck = COMPLIANCE_DECK.format(process=PROCESS[corner], temp=entry["temp"], cell=cell, vdd=entry["vdd"],
                                      reference=unit_ua * dca.REFERENCE_UNITS, mirror=mirror)
        out = ngspice(tmp_path, "compliance.sp", deck)
        found = {name: float(value) for name, value in re.findall(r"^(gate|low|high) (\S+)$", out, re.M)}
        assert set(found) == {"gate", "low", "high"}, out[-2000:]
        gates.append(found["gate"])
        if share != 1:
            losses.append(1 - found["low"] / found["high"])
    loss_pct = max(losses) * 100
    print(f"{corner}: gate {gates[1]:.4f} V (sizing {figures['gate_v']}), compliance loss {loss_pct:.3f} % "
          f"(sizing {figures['compliance_pct']} %)")
    assert gates[1] == pytest.approx(figures["gate_v"], abs=0.002)
    assert loss_pct == pytest.approx(figures["compliance_pct"], abs=0.2)


def mirror(count):
    return "\n".join(f"XR{k} bias bias bias vdd 0 0 0 current_cell" for k in range(1, count + 1))


@pytest.mark.parametrize("corner, end", [("slow_cold", 1), ("fast", 1)])
def test_mirror_error_against_dc_run(tmp_path, design, corner, end):
    block, entries = design
    entry = entries[corner]
    figures = block["budgets"][corner]
    headroom = figures["headroom_v"][end]
    share = (1 - dca.REFERENCE_SPREAD, 1 + dca.REFERENCE_SPREAD)[end]

    # Eight reference units at this end of the spread, and one DAC unit with the pair's headroom across it
    reference_ua = block["unit_ua"] * share / entry["rppd_scale"]
    deck = MIRROR_DECK.format(process=PROCESS[corner], temp=entry["temp"], cell=CELL.format(**block["unit"]),
                              vdd=entry["vdd"], reference=reference_ua * dca.REFERENCE_UNITS,
                              mirror=mirror(dca.REFERENCE_UNITS), headroom=headroom)
    out = ngspice(tmp_path, "mirror.sp", deck)
    found = re.findall(r"^unit (\S+)$", out, re.M)
    assert len(found) == 1, out[-2000:]
    error_pct = (float(found[0]) * 1e6 / reference_ua - 1) * 100
    sized = figures["mirror_error_pct"][end]
    print(f"{corner}, {headroom} V across the unit: mirror error {error_pct:+.3f} % in ngspice, "
          f"{sized:+.2f} % in the sizing")
    assert error_pct == pytest.approx(sized, abs=MIRROR_TOLERANCE_PCT)
