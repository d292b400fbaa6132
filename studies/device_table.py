"""Drive current and gate capacitance of sg13_lv devices at each corner."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

CORNERS = {"tt": ("tt", 1.2, 27), "slow": ("ss", 1.08, 85), "fast": ("ff", 1.32, -40)}
DECK = """* device table
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
vdd vdd 0 {vdd}
vg g 0 {vdd}
vgp gp 0 0
XN vdd g 0 0 sg13_lv_nmos w=10u l=0.13u ng=10
vpd pd 0 0
XP pd gp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=10
vc c 0 dc 0.6 ac 1
XC 0 c 0 0 sg13_lv_nmos w=10u l=0.13u ng=10
vsup sup 0 {vdd}
id sup dio 250u
XD dio dio 0 0 sg13_lv_nmos w=10u l=0.13u ng=10
.control
set num_threads=1
op
let ion_n = -i(vdd)/10 - i(vpd)/10
let ion_p = i(vpd)/10
print ion_n ion_p
let vgs_diode = v(dio)
print vgs_diode
ac lin 1 1e9 1e9
let cg = -imag(i(vc))/(2*3.14159265*1e9)/10
print cg
.endc
.end
"""


def main():
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    for name, (process, vdd, temp) in CORNERS.items():
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, ".spiceinit").write_text(root.read_text())
            Path(folder, "deck.sp").write_text(DECK.format(process=process, vdd=vdd, temp=temp))
            out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                 env=dict(os.environ, PDK="ihp-sg13g2")).stdout
        values = dict(re.findall(r"^(\w+) = (\S+)", out, re.M))
        print(name, values)


if __name__ == "__main__":
    main()
