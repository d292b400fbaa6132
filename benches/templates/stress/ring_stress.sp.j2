* ring_stress: voltages across the sg13_lv devices of ring_osc over one en pulse
{{ header }}
* KLU takes about 15 % off the extracted ring's runs (12.2 s against 14.5 s for one tuning point at tt)
.option klu
Xdut en sleep vctrl ip in qp qn vdd 0 ring_osc
Vdd vdd 0 {vdd}
Vsleep sleep 0 0
Ven en 0 pwl(0 0 {{ run.enable_ns }}n 0 {{ (run.enable_ns + 0.02) | round(3) }}n {vdd} {{ run.disable_ns }}n {vdd} {{ (run.disable_ns + 0.02) | round(3) }}n 0)
Vctrl vctrl 0 0
{% include "_load.sp.j2" %}
{{ saves }}

.csparam supply = {vdd}

.control
set num_threads=1
set filetype=ascii
{%- for fraction in run.fractions %}

* vctrl at {{ fraction }} of vdd
let level = {{ fraction }} * supply
alter vctrl = $&level
tran {{ run.step_ps }}p {{ run.stop_ns }}n
set curplottitle = "vctrl at {{ fraction }} of vdd"
write {{ raw }}
{%- if loop.first %}
set appendwrite
{%- endif %}
{%- endfor %}
.endc
.end
