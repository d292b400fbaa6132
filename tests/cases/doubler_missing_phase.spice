* doubler without its Q- phase

.subckt doubler outp outn bip bin bqp bqn e vss
XD1 vss vss vss vss npn13G2 Nx=1
XIP1 outp bip e vss npn13G2 Nx=1
XIN1 outp bin e vss npn13G2 Nx=1
XQP1 outn bqp e vss npn13G2 Nx=1
XQP2 outn bqp e vss npn13G2 Nx=1
XIN2 outp bin e vss npn13G2 Nx=1
XIP2 outp bip e vss npn13G2 Nx=1
XD2 vss vss vss vss npn13G2 Nx=1
.ends
