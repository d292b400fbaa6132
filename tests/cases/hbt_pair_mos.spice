* hbt_pair with an NMOS where a B device belongs
.subckt hbt_pair c1 c2 b1 b2 e vss
XA1 c1 b1 e vss npn13G2 Nx=3
XB1 c2 b2 e vss npn13G2 Nx=3
XM2 c2 b2 e vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XA2 c1 b1 e vss npn13G2 Nx=3
XD1 vss vss vss vss npn13G2 Nx=3
XD2 vss vss vss vss npn13G2 Nx=3
.ends
