{#- DAC and mirror against the least headroom, with the pair's conducting side as its emitter resistance -#}
* KLU sweeps the 256 codes of the extracted array in under 3 minutes, where the default solver took
* four minutes for 16 codes of an earlier layout. In that run at tt it gave the default solver's
* currents within 0.02 % at codes 0 and 15. Every node gets 1e12 ohm to ground as well: without it KLU met a singular matrix at
* the first code at slow and fell back to gmin stepping, and the sweep was still running after 9 minutes
* where it takes under 3. It moved no code's current by more than 0.01 uA.
.option klu rshunt=1e12
Xdac tail dump bias {% for k in range(dac.bits) %}bit{{ k }} {% endfor %}{% for k in range(dac.bits) %}bit{{ k }}_b {% endfor %}0 dac
Xmirror bias vdd 0 mirror_array
Vdd vdd 0 {vdd}

* Reference current into the mirror
Iref vdd bias {{ dac.reference_ua }}u

* Pair stand-in: tail and dump each through the emitter resistance to the least headroom
Rtail tail emitter {{ dac.emitter_ohm }}
Vtail emitter 0 {{ dac.headroom_v }}
Rdump dump sink {{ dac.emitter_ohm }}
Vdump sink 0 {{ dac.headroom_v }}

* Bits of the code on vcode{% if waves %}, or of the wave inputs{% endif %}
Vcode code 0 0
{%- for k in range(dac.bits) %}
Bbit{{ k }} bit{{ k }} 0 V = {vdd} * (floor((v(code) + 0.5) / {{ 2 ** k }}) - 2 * floor((v(code) + 0.5) / {{ 2 ** (k + 1) }}){% if waves %} + v(wave{{ k }}){% endif %})
Bbit{{ k }}_b bit{{ k }}_b 0 V = {vdd} - v(bit{{ k }})
{%- endfor %}