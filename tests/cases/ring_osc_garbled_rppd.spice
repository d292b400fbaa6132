* ring_osc with a load resistor that has lost its bulk node
.subckt ring_osc en vctrl ip in qp qn vdd vss
XN1 ip en vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XN2 in vctrl vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XN3 qp en vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XN4 qn vctrl vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XLP vdd ip rppd w=0.5e-6 l=1.6e-6
XLN vdd in vss rppd w=0.5e-6 l=1.6e-6
.ends
