* hand: two sg13_lv_nmos, one of them on an inner node of a nested subcircuit
.subckt core g d s b
XN1 d g s b sg13_lv_nmos w=1u l=0.13u
R1 d inner 1k
XN2 inner d s b sg13_lv_nmos w=1u l=0.13u
.ends core

.subckt hand g d s b
Xcore g d s b core
.ends hand
