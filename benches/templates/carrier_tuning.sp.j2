* carrier_tuning: carrier frequency of the carrier cell against vctrl
{{ header }}
Xdut en sleep vctrl outp outn vdd vcc 0 carrier
Vdd vdd 0 {vdd}
Vsleep sleep 0 0
Ven en 0 pwl(0 0 100p 0 120p {vdd})
Vctrl vctrl 0 0
{% include "_pair_load.sp.j2" %}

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
  wrdata $fn v(outp)-v(outn) v(vctrl)
  let k = k + 1
end
.endc
.end
