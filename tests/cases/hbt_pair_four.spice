* hbt_pair with four devices a side, listed out of row order
.subckt hbt_pair c1 c2 b1 b2 e vss
XD1 vss vss vss vss npn13G2 Nx=2
XA1 c1 b1 e vss npn13G2 Nx=2
XA2 c1 b1 e vss npn13G2 Nx=2
XA3 c1 b1 e vss npn13G2 Nx=2
XA4 c1 b1 e vss npn13G2 Nx=2
XB1 c2 b2 e vss npn13G2 Nx=2
XB2 c2 b2 e vss npn13G2 Nx=2
XB3 c2 b2 e vss npn13G2 Nx=2
XB4 c2 b2 e vss npn13G2 Nx=2
XD2 vss vss vss vss npn13G2 Nx=2
.ends
