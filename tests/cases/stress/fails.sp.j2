* fails: a tran that ngspice refuses
{{ header }}
Xdut g d s b hand
Vg g 0 0.5
Vd d 0 0.2
Vs s 0 0
Vb b 0 0
{{ saves }}

.control
set filetype=ascii
tran -5p 1n
write {{ raw }}
.endc
.end
