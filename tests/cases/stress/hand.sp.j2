* hand: gate driven to 1.0 V at 0.5 ns against a bulk at -0.6 V, 1.6 V from gate to bulk
{{ header }}
Xdut g d s b hand
Vg g 0 pwl(0 0 0.5n 1.0 1n 0)
Vd d 0 0.2
Vs s 0 -0.4
Vb b 0 -0.6
{{ saves }}

.control
set num_threads=1
set filetype=ascii
tran 5p 1n
write {{ raw }}
.endc
.end
