* carrier_mismatch: half-carrier of the carrier cell at the channel-1 carrier, one mismatch sample a run
{{ header }}
Xdut en sleep vctrl outp outn vdd vcc 0 carrier
Vdd vdd 0 {vdd}
Vsleep sleep 0 0
Ven en 0 0
Vctrl vctrl 0 0
{% include "_pair_load.sp.j2" %}
{% with run = carrier_mismatch, probes = carrier_probes %}{% include "_startup.sp.j2" %}{% endwith %}
.end
