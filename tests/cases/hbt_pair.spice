* hbt_pair as python -m albtile.netlist writes it: two devices a side and two dummies

.subckt hbt_pair c1 c2 b1 b2 e vss
XD1 vss vss vss vss npn13G2 Nx=3
XA1 c1 b1 e vss npn13G2 Nx=3
XB1 c2 b2 e vss npn13G2 Nx=3
XB2 c2 b2 e vss npn13G2 Nx=3
XA2 c1 b1 e vss npn13G2 Nx=3
XD2 vss vss vss vss npn13G2 Nx=3
.ends
