{#- The DCA pair that the doubler drives: its instances on a fixed full-scale tail, collectors on vcc -#}
* DCA pair stand-in, until the DCA exists
{%- for k in range(pair_load.instances) %}
Xpa{{ k }} vcc outp epair 0 npn13G2 Nx={{ pair_load.nx }}
Xpb{{ k }} vcc outn epair 0 npn13G2 Nx={{ pair_load.nx }}
{%- endfor %}
Ipair epair 0 {{ pair_load.i_fs_ma }}m
Vcc vcc 0 {vcc}
