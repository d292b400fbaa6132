{#- Trim vctrl to each ring frequency by bisection, then run en high and low -#}
.csparam supply = {vdd}

.control
{%- for ring in run.rings_ghz %}
* Ring {{ loop.index0 }} at {{ ring }} GHz
{%- if run.vctrl_fraction is defined %}
let middle = {{ run.vctrl_fraction }} * supply
{%- else %}
let target = {{ ring }}e9
let low = {{ run.vctrl_from }} * supply
let high = {{ run.vctrl_to }} * supply
alter @Ven[pwl] = [ 0 0 100p 0 120p $&supply ]
repeat {{ run.trim_steps }}
  let middle = (low + high) / 2
  alter vctrl = $&middle
  tran {{ run.trim_step_ps }}p {{ run.trim_ns }}n
  let first = 0
  let last = 0
  let difference = {{ probes.trim if probes is defined else 'v(ip) - v(in)' }}
  meas tran first when difference=0 rise=1 td={{ run.trim_td_ns }}n
  meas tran last when difference=0 rise=3 td={{ run.trim_td_ns }}n
  let frequency = 0
  if last > first
    let frequency = 2 / (last - first)
  end
  if frequency < target
    let low = middle
  else
    let high = middle
  end
end
let middle = (low + high) / 2
{%- endif %}
alter vctrl = $&middle
alter @Ven[pwl] = [ 0 0 {{ run.enable_ns }}n 0 {{ (run.enable_ns + 0.02) | round(3) }}n $&supply {{ run.disable_ns }}n $&supply {{ (run.disable_ns + 0.02) | round(3) }}n 0 ]
tran {{ run.step_ps }}p {{ run.stop_ns }}n
wrdata startup_{{ loop.index0 }}.txt {{ probes.record if probes is defined else 'v(ip)-v(in) v(qp)-v(qn) v(bip)-v(bin) v(bqp)-v(bqn)' }}
echo ring {{ loop.index0 }} at vctrl $&middle V
{%- endfor %}
.endc
