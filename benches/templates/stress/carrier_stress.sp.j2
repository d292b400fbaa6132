* carrier_stress: voltages across the sg13_lv devices of the carrier over one en pulse
{{ header }}
Xdut en sleep vctrl outp outn vdd vcc 0 carrier
Vdd vdd 0 {vdd}
Vsleep sleep 0 0
Ven en 0 pwl(0 0 {{ run.enable_ns }}n 0 {{ (run.enable_ns + 0.02) | round(3) }}n {vdd} {{ run.disable_ns }}n {vdd} {{ (run.disable_ns + 0.02) | round(3) }}n 0)
Vctrl vctrl 0 0
{% include "_pair_load.sp.j2" %}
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
