{#- Trim vctrl to each ring frequency by regula falsi from shared end points, then run en high and low -#}
{%- set trim_probe = probes.trim if probes is defined else 'v(ip) - v(in)' %}
.csparam supply = {vdd}

.control
{%- if run.vctrl_fraction is not defined %}
* Vectors made before the first tran live in the constant plot and keep their values across runs
let target = 0
let low = 0
let high = 0
let below = 0
let above = 0
let offby = 0
let middle = 0

* Measure the ring at both ends of the trim window once; every ring's search starts from them
alter @Ven[pwl] = [ 0 0 100p 0 120p $&supply ]
let ends = vector(2)
let ends[0] = {{ run.vctrl_from }} * supply
let ends[1] = {{ run.vctrl_to }} * supply
let rates = vector(2)
let k = 0
while k < 2
  let middle = ends[k]
  alter vctrl = $&middle
  tran {{ run.trim_step_ps }}p {{ run.trim_ns }}n
  let first = 0
  let last = 0
  let difference = {{ trim_probe }}
  meas tran first when difference=0 rise=1 td={{ run.trim_td_ns }}n
  meas tran last when difference=0 rise=3 td={{ run.trim_td_ns }}n
  let rates[k] = 0
  if last > first
    let rates[k] = 2 / (last - first)
  end
  let k = k + 1
end
{%- endif %}
{%- for ring in run.rings_ghz %}
* Ring {{ loop.index0 }} at {{ ring }} GHz
{%- if run.vctrl_fraction is defined %}
let middle = {{ run.vctrl_fraction }} * supply
{%- else %}
* Illinois regula falsi: the end that stays is halved in weight, so the bracket closes from both sides
let target = {{ ring }}e9
let low = ends[0]
let high = ends[1]
let below = rates[0] - target
let above = rates[1] - target
alter @Ven[pwl] = [ 0 0 100p 0 120p $&supply ]
repeat {{ run.trim_steps }}
  let middle = low - below * (high - low) / (above - below)
  alter vctrl = $&middle
  tran {{ run.trim_step_ps }}p {{ run.trim_ns }}n
  let first = 0
  let last = 0
  let difference = {{ trim_probe }}
  meas tran first when difference=0 rise=1 td={{ run.trim_td_ns }}n
  meas tran last when difference=0 rise=3 td={{ run.trim_td_ns }}n
  let offby = 0 - target
  if last > first
    let offby = 2 / (last - first) - target
  end
  if offby < 0
    let low = middle
    let below = offby
    let above = above / 2
  else
    let high = middle
    let above = offby
    let below = below / 2
  end
end
let middle = low - below * (high - low) / (above - below)
{%- endif %}
alter vctrl = $&middle
alter @Ven[pwl] = [ 0 0 {{ run.enable_ns }}n 0 {{ (run.enable_ns + 0.02) | round(3) }}n $&supply {{ run.disable_ns }}n $&supply {{ (run.disable_ns + 0.02) | round(3) }}n 0 ]
tran {{ run.step_ps }}p {{ run.stop_ns }}n
wrdata startup_{{ loop.index0 }}.txt {{ probes.record if probes is defined else 'v(ip)-v(in) v(qp)-v(qn) v(bip)-v(bin) v(bqp)-v(bqn)' }}
echo ring {{ loop.index0 }} at vctrl $&middle V
{%- endfor %}
.endc
