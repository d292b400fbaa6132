{#- Doubler input that the pre-buffers drive: coupling caps, base bias and four HBTs on one tail -#}
* Doubler input stand-in, until the doubler exists
{%- for out, base in (("ip", "bip"), ("in", "bin"), ("qp", "bqp"), ("qn", "bqn")) %}
Xc{{ base }} {{ out }} {{ base }} cap_cmim w={{ load.cmim_w }}e-6 l={{ load.cmim_l }}e-6
Xr{{ base }} vbase {{ base }} 0 rppd w={{ load.bias_w }}e-6 l={{ load.bias_l }}e-6
Xq{{ base }} vcc {{ base }} etail 0 npn13G2 Nx={{ load.emitters }}
{%- endfor %}
Itail etail 0 {{ load.tail_ma }}m
Vcc vcc 0 {vcc}
Vbase vbase 0 {vcc - {{ load.base_drop }}}
