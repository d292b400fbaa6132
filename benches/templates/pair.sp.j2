* pair: input offset of the common-centroid HBT pair
{{ header }}
Xdut c1 c2 b1 b2 e 0 hbt_pair
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}

* Collectors held at the balanced drop below vcc; each source reads its collector current
Vc1 vcc c1 {{ pair.collector_drop_v }}
Vc2 vcc c2 {{ pair.collector_drop_v }}

* Bases at the sized bias, the tail at the nominal full scale
Vbias vb vcc -{{ pair.base_drop_v }}
Itail e 0 {{ pair.i_fs_ma }}m

* Offset loop: off moves the bases apart until the collector currents are equal
Eb1 b1 vb off 0 0.5
Eb2 b2 vb off 0 -0.5
Boff off 0 V = -{{ pair.loop_ohm }}*(i(Vc1)-i(Vc2))

.control
op
let offset_mv = (v(b1) - v(b2)) * 1000
let imbalance_ua = (i(Vc1) - i(Vc2)) * 1e6
print offset_mv imbalance_ua
.endc
.end
