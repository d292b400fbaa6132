* dac_codes: DAC tail current at every code, at the least headroom
{{ header }}
{% with waves = false %}{% include "_dac.sp.j2" %}{% endwith %}

.control
set num_threads=1
dc Vcode 0 {{ dac.codes - 1 }} 1
let itail = -i(Vtail)
wrdata dac_codes.txt itail

* Full-code and code-0 currents, and the DC output into 100 ohm with the pair fully switched
let tail_full_ma = itail[{{ dac.codes - 1 }}] * 1e3
let tail_zero_ua = itail[0] * 1e6
let out_full_mv = tail_full_ma * {{ dac.output_ohm }}
print tail_full_ma tail_zero_ua out_full_mv
.endc
.end
