* ring_standby: current that ring_osc draws with en low, asleep and awake
{{ header }}
* KLU takes about 15 % off the extracted ring's runs (12.2 s against 14.5 s for one tuning point at tt)
.option klu
Xdut en sleep vctrl ip in qp qn vdd 0 ring_osc
Vdd vdd 0 {vdd}
Vsleep sleep 0 {vdd}
Ven en 0 0
Vctrl vctrl 0 {vdd}
{% include "_load.sp.j2" %}

.csparam supply = {vdd}

.control
* Asleep
op
let leak_ua = (abs(i(Vdd)) + abs(i(Vctrl)) + abs(i(Ven)) + abs(i(Vsleep))) * 1e6
print leak_ua

* Awake with en low and vctrl at vdd, where the header mirror draws most
alter Vsleep = 0
op
let awake_ua = (abs(i(Vdd)) + abs(i(Vctrl)) + abs(i(Ven)) + abs(i(Vsleep))) * 1e6
print awake_ua
.endc
.end
