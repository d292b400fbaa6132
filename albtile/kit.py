"""SG13G2 layer numbers and device figures."""

# Drawing layers as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
SALBLOCK = (28, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
NWELL = (31, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA2 = (29, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
SUBSTRATE = (40, 0)
EXTBLOCK = (111, 0)
TEXT = (63, 0)
PR_BOUNDARY = (189, 4)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# HBT recognition layers of the npn13G2 PCell
ACTIV_MASK = (1, 20)
NSD_BLOCK = (7, 21)
TRANS = (26, 0)
EMWIND = (33, 0)

# Routing rules in nm shared by the generators: manufacturing grid, Via1 and Via2 cut, metal
# enclosure of a via along a strap, strap width and track pitch
GRID = 5
VIA = 190
VIA_PAD = 145
STRAP = 200
TRACK_PITCH = 410

# Device figures per um of width at |Vgs| = |Vds| = vdd, L = 0.13 um, 10 fingers of 1 um.
# Made by studies/device_table.py with ngspice 45 and the kit's cornerMOSlv.lib.
ION_N_UA_PER_UM = {"tt": 400.5, "slow": 222.2, "fast": 663.5}
ION_P_UA_PER_UM = {"tt": 211.5, "slow": 120.3, "fast": 367.8}
GATE_FF_PER_UM = {"tt": 1.45, "slow": 1.35, "fast": 1.57}

# Gate-source voltage of a diode-connected NMOS at 25 uA/um, from the same study
VGS_DIODE_V = {"tt": 0.630, "slow": 0.661, "fast": 0.604}

# rppd sheet and head resistance (the kit's resistors_mod.lib, typical)
RPPD_OHM_PER_SQUARE = 260.0
RPPD_HEAD_OHM_UM = 35.0

# rhigh sheet, width loss and head resistance (the same file, typical)
RHIGH_OHM_PER_SQUARE = 1360.0
RHIGH_WIDTH_LOSS_UM = 0.04
RHIGH_HEAD_OHM_UM = 80.0

LMIN_UM = 0.13
FINGER_MIN_UM = 0.3
