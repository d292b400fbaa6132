* carrier_startup: en to full and to stopped carrier at the doubler output
{{ header }}
Xdut en sleep vctrl outp outn vdd vcc 0 carrier
Vdd vdd 0 {vdd}
Vsleep sleep 0 0
Ven en 0 0
Vctrl vctrl 0 0
{% include "_pair_load.sp.j2" %}
{% with run = startup, probes = carrier_probes %}{% include "_startup.sp.j2" %}{% endwith %}
.end
