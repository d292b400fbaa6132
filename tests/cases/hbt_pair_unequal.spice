* hbt_pair with two devices on c1 and four on c2
.subckt hbt_pair c1 c2 b1 b2 e vss
XA1 c1 b1 e vss npn13G2 Nx=3
XA2 c1 b1 e vss npn13G2 Nx=3
XB1 c2 b2 e vss npn13G2 Nx=3
XB2 c2 b2 e vss npn13G2 Nx=3
XB3 c2 b2 e vss npn13G2 Nx=3
XB4 c2 b2 e vss npn13G2 Nx=3
XD1 vss vss vss vss npn13G2 Nx=3
XD2 vss vss vss vss npn13G2 Nx=3
.ends
