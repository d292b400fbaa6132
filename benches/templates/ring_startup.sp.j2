* ring_startup: en to full and to stopped oscillation of ring_osc
{{ header }}
Xdut en vctrl outp outn vdd 0 ring_osc
Vdd vdd 0 {vdd}
Ven en 0 0
Vctrl vctrl 0 0
{% include "_load.sp.j2" %}

.csparam supply = {vdd}

.control
* Trim vctrl to each carrier by a fixed number of bisection steps, then run en high and low
compose carriers values {% for carrier in startup.carriers_ghz %}{{ carrier }}e9 {% endfor %}
let k = 0
while k < length(carriers)
  let target = carriers[k]
  let low = {{ startup.vctrl_from }}
  let high = supply
  alter @Ven[pwl] = [ 0 0 100p 0 120p $&supply ]
  repeat {{ startup.trim_steps }}
    let middle = (low + high) / 2
    alter vctrl = $&middle
    tran {{ startup.step_ps }}p {{ startup.trim_ns }}n
    let first = 0
    let last = 0
    let difference = v(outp) - v(outn)
    meas tran first when difference=0 rise=3
    meas tran last when difference=0 rise=7
    let frequency = 0
    if last > first
      let frequency = 4 / (last - first)
    end
    if frequency < target
      let low = middle
    else
      let high = middle
    end
  end
  let middle = (low + high) / 2
  alter vctrl = $&middle
  alter @Ven[pwl] = [ 0 0 {{ startup.enable_ns }}n 0 {{ startup.enable_ns + 0.02 }}n $&supply {{ startup.disable_ns }}n $&supply {{ startup.disable_ns + 0.02 }}n 0 ]
  tran {{ startup.step_ps }}p {{ startup.stop_ns }}n
  set kk = $&k
  set fn = startup_{$kk}.txt
  wrdata $fn v(outp)-v(outn) v(vctrl)
  echo carrier $kk trimmed at vctrl $&middle V
  let k = k + 1
end
.endc
.end
