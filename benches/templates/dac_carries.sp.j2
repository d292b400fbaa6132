* dac_carries: DAC tail current on both sides of every carry into bits 4 to 7, at the least headroom
{{ header }}
{%- set last = carries.codes | length - 1 %}
{% with waves = true %}{% include "_dac.sp.j2" %}{% endwith %}

* A step from an even code adds a unit and removes none, so it cannot lower the current. A carry into
* bits 1 to 3 swaps at most 15 units, so its mismatch sigma is at most sqrt(15) times a unit's, where the
* 127 to 128 step's is sqrt(255) times. The carries into bits 4 to 7 are therefore where a mismatch sample
* can break monotonicity, and only their codes are run, with codes 0 and 255 for the LSB.

* Carry codes by sweep index onto the wave inputs, with vcode left at 0
* One sweep through the codes lets every point start from the one before. At tt its 32 points took 296
* Newton iterations, where 17 runs from scratch, one for each carry and for codes 0 and 255, each with gmin
* stepping, took 2313.
Vindex index 0 0
Bcarry carry 0 V = pwl(v(index){% for code in carries.codes %}, {{ loop.index0 }}, {{ code }}{% endfor %})
{%- for k in range(dac.bits) %}
Bwave{{ k }} wave{{ k }} 0 V = floor((v(carry) + 0.5) / {{ 2 ** k }}) - 2 * floor((v(carry) + 0.5) / {{ 2 ** (k + 1) }})
{%- endfor %}

.control
set num_threads=1
dc Vindex 0 {{ last }} 1
let itail = -i(Vtail)

* Write each point under the code that its bits carry
let code = ({% for k in range(dac.bits) %}{{ "" if loop.first else " + " }}{{ 2 ** k }} * v(bit{{ k }}){% endfor %}) / v(vdd)
setscale code
wrdata dac_carries.txt itail
.endc
.end
