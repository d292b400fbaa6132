"""Ideal doubler model against four kit npn13G2."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from albtile.benches import doubler, measure

PDK_ROOT = os.environ.get("PDK_ROOT", "")
NGSPICE = shutil.which("ngspice")
pytestmark = pytest.mark.usefixtures("ngspice_and_kit")

RING = 1.7472e9
DRIVE = 0.120
TAIL = 1.5e-3
BASE = 1.15
VCC = 1.5
RAMP = 2e-9
START = 3e-9
STOP = 8e-9

# Real devices take base current, have base and emitter resistance and junction capacitance, so the
# simulated figures may sit a few dB from the ideal ones. The half-carrier only needs to stay far under
# any row limit, because exact quadrature gives none in either.
CARRIER_TOLERANCE = 0.15
H3_TOLERANCE_DB = 4.0
HALF_CARRIER_MAX = -60.0

# The drives ramp up from equal bases, so the operating point is balanced and every device heats alike
DECK = """* four-phase doubler against the ideal model
.lib cornerHBT.lib hbt_typ
.temp 27
.param ring={ring} drive={drive} base={base} ramp={ramp}
Vcc vcc 0 {vcc}
Vci vcc ci 0
Vcq vcc cq 0
XIP ci bip e 0 npn13G2 Nx=1
XIN ci bin e 0 npn13G2 Nx=1
XQP cq bqp e 0 npn13G2 Nx=1
XQN cq bqn e 0 npn13G2 Nx=1
Itail e 0 {tail}
Bip bip 0 V = base + drive / 2 * min(time / ramp, 1) * sin(2 * pi * ring * time)
Bin bin 0 V = base - drive / 2 * min(time / ramp, 1) * sin(2 * pi * ring * time)
Bqp bqp 0 V = base + drive / 2 * min(time / ramp, 1) * cos(2 * pi * ring * time)
Bqn bqn 0 V = base - drive / 2 * min(time / ramp, 1) * cos(2 * pi * ring * time)
.control
set num_threads=1
setseed 1
tran 0.5p {stop} 0 0.5p
wrdata doubler.txt i(Vci) i(Vcq) v(bip)-v(bin) v(bqp)-v(bqn)
.endc
.end
"""


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """Collector currents and drives of one transient, with the spectra of the kit devices and of the model."""
    folder = tmp_path_factory.mktemp("doubler")
    spiceinit = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    text = DECK.format(ring=RING, drive=DRIVE, base=BASE, ramp=RAMP, vcc=VCC, tail=TAIL, stop=STOP)
    (folder / "doubler.sp").write_text(text)
    print(f"running ngspice in {folder}")
    result = subprocess.run([NGSPICE, "-b", "doubler.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    t, current_i, current_q, drive_i, drive_q = measure.read_wrdata(folder / "doubler.txt", columns=8)

    # Take both spectra over the same whole periods
    simulated = doubler.spectrum(t, (current_i - current_q) / TAIL, START, STOP, RING)
    ideal = doubler.figures(t, drive_i, drive_q, START, STOP, frequency=RING)
    for name, figures in (("kit npn13G2", simulated), ("ideal model", ideal)):
        print(f"{name}: carrier {figures.carrier:.4f} of the tail, half-carrier {figures.half_carrier_dbc:.1f} dBc, "
              f"third harmonic {figures.h3_dbc:.1f} dBc over {figures.periods} ring periods")
    return t, current_i, current_q, drive_i, drive_q, simulated, ideal


def test_drives_and_currents(run):
    t, current_i, current_q, drive_i, drive_q, _, _ = run
    for drive in (drive_i, drive_q):
        assert measure.peak_to_peak(t, drive, START, STOP) / 2 == pytest.approx(DRIVE, rel=0.01)
    _, total = measure.clip(t, current_i + current_q, START, STOP)
    assert total == pytest.approx(TAIL, rel=0.01)


def test_half_carrier(run):
    *_, simulated, ideal = run
    assert simulated.half_carrier_dbc < HALF_CARRIER_MAX
    assert ideal.half_carrier_dbc < HALF_CARRIER_MAX


@pytest.mark.xfail(strict=True, reason="one npn13G2 with Nx=1 has 28.5 ohm of emitter resistance, 0.41 of VT/Ic at "
                   "its 0.375 mA mean current, and a 2.25 mA knee current, so it is far from exponential: ngspice "
                   "gave a carrier of 0.308 and a third harmonic of -53.0 dBc where the ideal model gives 0.694 "
                   "and -30.4 dBc")
def test_carrier_and_third_harmonic(run):
    *_, simulated, ideal = run
    assert simulated.carrier == pytest.approx(ideal.carrier, rel=CARRIER_TOLERANCE)
    assert simulated.h3_dbc == pytest.approx(ideal.h3_dbc, abs=H3_TOLERANCE_DB)
