{#- DCA input that the pre-buffer drives: coupling caps, base bias and the HBT pair -#}
* DCA input stand-in, until the DCA exists
Xcp outp basep cap_cmim w={{ load.cmim_w }}e-6 l={{ load.cmim_l }}e-6
Xcn outn basen cap_cmim w={{ load.cmim_w }}e-6 l={{ load.cmim_l }}e-6
Xrp vbase basep 0 rppd w={{ load.bias_w }}e-6 l={{ load.bias_l }}e-6
Xrn vbase basen 0 rppd w={{ load.bias_w }}e-6 l={{ load.bias_l }}e-6
Xqp vcc basep tail 0 npn13G2 Nx={{ load.emitters }}
Xqn vcc basen tail 0 npn13G2 Nx={{ load.emitters }}
Itail tail 0 {{ load.tail_ma }}m
Vcc vcc 0 {vcc}
Vbase vbase 0 {vcc - {{ load.base_drop }}}
