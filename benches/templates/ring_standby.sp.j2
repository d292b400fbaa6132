* ring_standby: current that ring_osc draws with en low
{{ header }}
Xdut en vctrl ip in qp qn vdd 0 ring_osc
Vdd vdd 0 {vdd}
Ven en 0 0
Vctrl vctrl 0 {vdd}
{% include "_load.sp.j2" %}

.control
op
let leak_ua = (abs(i(Vdd)) + abs(i(Vctrl)) + abs(i(Ven))) * 1e6
print leak_ua
.endc
.end
