* ring_tuning: ring frequency of ring_osc against vctrl
{{ header }}
* KLU takes about 15 % off the extracted ring's runs (12.2 s against 14.5 s for one tuning point at tt)
.option klu
Xdut en sleep vctrl ip in qp qn vdd 0 ring_osc
Vdd vdd 0 {vdd}
Vsleep sleep 0 0
Ven en 0 pwl(0 0 100p 0 120p {vdd})
Vctrl vctrl 0 0
{% include "_load.sp.j2" %}

.csparam supply = {vdd}

.control
compose vlist values {% for fraction in tuning.fractions %}{{ fraction }} {% endfor %}
let vlist = vlist * supply
let k = 0
while k < length(vlist)
  let vc = vlist[k]
  alter vctrl = $&vc
  tran {{ tuning.step_ps }}p {{ tuning.stop_ns }}n
  set kk = $&k
  set fn = tuning_{$kk}.txt
  wrdata $fn v(bip)-v(bin) v(vctrl)
  let k = k + 1
end
.endc
.end
