* ring_osc with a thick-oxide device that the generator cannot draw
.subckt ring_osc en vctrl outp outn vdd vss
XN1 outn en vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XP1 outn en vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
XH1 outp vctrl vss vss sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
