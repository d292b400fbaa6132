* ring_startup: en to full and to stopped oscillation of ring_osc
{{ header }}
* KLU takes about 15 % off the extracted ring's runs (12.2 s against 14.5 s for one tuning point at tt)
.option klu
Xdut en sleep vctrl ip in qp qn vdd 0 ring_osc
Vdd vdd 0 {vdd}
Vsleep sleep 0 0
Ven en 0 0
Vctrl vctrl 0 0
{% include "_load.sp.j2" %}
{% with run = startup %}{% include "_startup.sp.j2" %}{% endwith %}
.end
