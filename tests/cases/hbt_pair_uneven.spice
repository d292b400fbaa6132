* hbt_pair_uneven: three instances on the c1 side and four on the c2 side, for the pair bench's sign
.subckt hbt_pair c1 c2 b1 b2 e vss
XA1 c1 b1 e vss npn13G2 Nx=3
XA2 c1 b1 e vss npn13G2 Nx=3
XA3 c1 b1 e vss npn13G2 Nx=3
XB1 c2 b2 e vss npn13G2 Nx=3
XB2 c2 b2 e vss npn13G2 Nx=3
XB3 c2 b2 e vss npn13G2 Nx=3
XB4 c2 b2 e vss npn13G2 Nx=3
.ends
