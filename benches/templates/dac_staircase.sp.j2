* dac_staircase: DAC tail current through the channel-1 levels against its DC value
{{ header }}
{%- set run = staircase %}
{%- set levels = [0] + run.codes + [0] %}
{%- set stop_ps = run.lead_ps + run.codes | length * run.sample_ps + run.trail_ps %}
{% with waves = true %}{% include "_dac.sp.j2" %}{% endwith %}

* Staircase bits, 0 or 1 V, each edge starting at its sample boundary
{%- for k in range(dac.bits) %}
Vwave{{ k }} wave{{ k }} 0 PWL(0 0
{%- for level in levels[1:] %}
{%- set edge = run.lead_ps + loop.index0 * run.sample_ps %}
{%- set before = (levels[loop.index0] // 2 ** k) % 2 %}
{%- set after = (level // 2 ** k) % 2 %} {{ '%g' % edge }}p {{ before }} {{ '%g' % (edge + run.edge_ps) }}p {{ after }}
{%- endfor %})
{%- endfor %}

.control
set num_threads=1

* DC current at each step's code, with the step's times
* Every distinct code is run once in a single sweep, so each point after the first starts from the one
* before. At tt the sweep took 153 Newton iterations, where a run from scratch for each code took 429.
dc Vcode {{ run.sweep.start }} {{ run.sweep.stop }} {{ run.sweep.step }}
let itail = -i(Vtail)
{%- for code in run.codes %}
{%- set start = run.lead_ps + loop.index0 * run.sample_ps %}
let level = itail[{{ (code - run.sweep.start) // run.sweep.step }}]
echo "{{ loop.index }} {{ code }} {{ '%g' % start }}e-12 {{ '%g' % (start + run.sample_ps) }}e-12 $&level" {{ ">" if loop.first else ">>" }} dac_staircase_steps.txt
{%- endfor %}

* Staircase from the operating point at code 0
tran {{ run.step_ps }}p {{ '%g' % stop_ps }}p
let itail = -i(Vtail)
let word = ({% for k in range(dac.bits) %}{{ "" if loop.first else " + " }}{{ 2 ** k }} * v(bit{{ k }}){% endfor %}) / v(vdd)
wrdata dac_staircase.txt itail word
.endc
.end
