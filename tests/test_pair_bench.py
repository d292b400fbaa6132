"""Pair bench sign and scale."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from albtile import dca

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pair.sp"
UNEVEN = ROOT / "tests" / "cases" / "hbt_pair_uneven.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
NGSPICE = shutil.which("ngspice")
pytestmark = pytest.mark.usefixtures("ngspice_and_kit")


def offset_mv(tmp_path, pair_text):
    spiceinit = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    (tmp_path / ".spiceinit").write_text(spiceinit.read_text())
    deck = DECK.read_text().replace(".control", ".control\nset num_threads=1", 1)
    setup = ".lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_typ\n.param vcc=1.5 vdd=1.2\n.temp 27\n"
    deck = deck.replace("Xdut", setup + pair_text + "\nXdut", 1)
    (tmp_path / "pair.sp").write_text(deck)
    run = subprocess.run([NGSPICE, "-b", "pair.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    found = re.search(r"^offset_mv\s*=\s*(\S+)", run.stdout, re.M)
    assert found, run.stdout[-2000:] + run.stderr[-2000:]
    return float(found.group(1))


def hand_mv(weak, strong, side_ma=10.863 / 2, nx=3):
    # The side with fewer instances needs more VBE: n VT ln(ratio) plus the difference of its re drops
    vt_mv = 8.617333e-5 * 300.15 * 1e3
    emitter_ohm = dca.EMITTER_OHM_NX4 * 4 / nx
    return dca.IDEALITY * vt_mv * math.log(strong / weak) + side_ma * emitter_ohm * (1 / weak - 1 / strong)


def test_pair_bench_reads_a_weak_c1_side_as_positive(tmp_path):
    measured = offset_mv(tmp_path, UNEVEN.read_text())
    hand = hand_mv(3, 4)
    print(f"offset {measured:.3f} mV, hand calculation {hand:.3f} mV")
    assert measured == pytest.approx(hand, rel=0.2)


def test_pair_bench_reads_a_weak_c2_side_as_negative(tmp_path):
    swapped = UNEVEN.read_text().replace("c1 b1", "cx bx").replace("c2 b2", "c1 b1").replace("cx bx", "c2 b2")
    measured = offset_mv(tmp_path, swapped)
    hand = -hand_mv(3, 4)
    print(f"offset {measured:.3f} mV, hand calculation {hand:.3f} mV")
    assert measured == pytest.approx(hand, rel=0.2)
