* ring_common_mode: ring_osc started in the common-mode state must leave it
{{ header }}
* KLU takes about 15 % off the extracted ring's runs (12.2 s against 14.5 s for one tuning point at tt)
.option klu
Xdut en sleep vctrl ip in qp qn vdd 0 ring_osc
Vdd vdd 0 {vdd}
Vsleep sleep 0 0
Ven en 0 {vdd}
Vctrl vctrl 0 0
{% include "_load.sp.j2" %}
.ic v(xdut.y1)={vdd} v(xdut.y1b)={vdd} v(xdut.y2)=0 v(xdut.y2b)=0

.csparam supply = {vdd}

.control
compose fractions values {% for fraction in common_mode.fractions %}{{ fraction }} {% endfor %}
let least = 1e9
let k = 0
while k < length(fractions)
  let vc = fractions[k] * supply
  alter vctrl = $&vc
  tran {{ common_mode.step_ps }}p {{ common_mode.stop_ns }}n
  let rails = v(xdut.y1) - v(xdut.y1b)
  meas tran swing pp rails from={{ common_mode.from_ns }}n to={{ common_mode.stop_ns }}n
  echo vctrl $&vc V: differential rail swing $&swing V
  if swing < least
    let least = swing
  end
  let k = k + 1
end
let rail_vpp_min_v = least
print rail_vpp_min_v
.endc
.end
