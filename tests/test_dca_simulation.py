"""DCA budgets against ngspice."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from albtile import dca, netlist, sizing, spec

PDK_ROOT = os.environ.get("PDK_ROOT", "")
NGSPICE = shutil.which("ngspice")
pytestmark = pytest.mark.usefixtures("ngspice_and_kit")

# Kit model sections of each corner and crossing
SECTIONS = {"tt": "typ", "slow": "wcs", "fast": "bcs", "slow_cold": "wcs"}
SWITCH_OFF_V = 0.3

DECK = """* dca budget point
.lib cornerHBT.lib hbt_{section}
.temp {temp}
{pair}
Vcc vcc 0 {vcc}
RL1 vcc c1 {load}
RL2 vcc c2 {load}
Rload c1 c2 100
Vb1 b1 0 {base1}
Vb2 b2 0 {base2}
Itail e 0 {current}m
Xpair c1 c2 b1 b2 e 0 hbt_pair
.control
set num_threads=1
op
let vce = v(c1) - v(e)
let vbc = v(b1) - v(c1)
let emitter = v(e)
let swing = 2 * (v(c2) - v(c1))
print vce vbc emitter swing
.endc
.end
"""


def simulate(tmp_path, corner, entry, pair, current, base1, base2):
    spiceinit = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    (tmp_path / ".spiceinit").write_text(spiceinit.read_text())
    text = DECK.format(section=SECTIONS[corner], temp=entry["temp"], pair=pair, vcc=entry["vcc"],
                       load=dca.LOAD_OHM * entry["rppd_scale"], base1=base1, base2=base2, current=current)
    (tmp_path / "point.sp").write_text(text)
    run = subprocess.run([NGSPICE, "-b", "point.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    figures = dict(re.findall(r"^(vce|vbc|emitter|swing)\s*=\s*(\S+)", run.stdout, re.M))
    assert set(figures) == {"vce", "vbc", "emitter", "swing"}, run.stdout[-2000:] + run.stderr[-2000:]
    return {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def design():
    limits = spec.load()
    block = sizing.size(limits)
    return block, dca.conditions(limits), netlist.hbt_pair(block)


def operating_point(design, corner, reference):
    block, entries, pair = design
    shape = (block["dca"]["pair"]["instances_per_side"], block["dca"]["pair"]["nx"])
    point = dca.operating_point(entries[corner], corner, block["dca"]["i_fs_ma"], shape,
                                block["dca"]["base_bias"]["drop_v"], reference)
    return entries[corner], pair, point


@pytest.mark.parametrize("corner", ["fast", "slow_cold"])
def test_budget_point_against_ngspice(tmp_path, design, corner):
    entry, pair, point = operating_point(design, corner, 1 + dca.REFERENCE_SPREAD)
    drive = point["drive_mv"] * 1e-3

    # Fully switched: side A's base at its peak, side B's far below
    switched = simulate(tmp_path, corner, entry, pair, point["i_fs_ma"], point["base_v"] + drive / 2,
                        point["base_v"] - SWITCH_OFF_V)

    # Crossing: both bases level
    crossing = simulate(tmp_path, corner, entry, pair, point["i_fs_ma"], point["base_v"], point["base_v"])
    print(f"{corner}: VCE {switched['vce']:.4f} V (sizing {point['vce_v']:.4f}), "
          f"VBC {switched['vbc']:.4f} V (sizing {point['vbc_v']:.4f}), "
          f"headroom {crossing['emitter']:.4f} V (sizing {point['headroom_v']:.4f})")
    assert switched["vce"] == pytest.approx(point["vce_v"], abs=0.015)
    assert switched["vbc"] == pytest.approx(point["vbc_v"], abs=0.015)
    assert crossing["emitter"] == pytest.approx(point["headroom_v"], abs=0.015)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast", "slow_cold"])
def test_drive_steers_the_sized_swing(tmp_path, design, corner):
    # A DC drive of the sized peak must give the sized peak-to-peak swing into the 100 ohm load
    entry, pair, point = operating_point(design, corner, 1 - dca.REFERENCE_SPREAD)
    half = point["drive_mv"] * 1e-3 / 2
    figures = simulate(tmp_path, corner, entry, pair, point["i_fs_ma"], point["base_v"] + half, point["base_v"] - half)
    swing_mv = figures["swing"] * 1e3
    print(f"{corner}: drive {point['drive_mv']:.1f} mV, swing {swing_mv:.1f} mVpp (sizing {point['vpp_mv']:.1f})")
    assert swing_mv == pytest.approx(point["vpp_mv"], rel=0.05)
