* dhara-cells pair bench: systematic input offset of the canonical pair

* the OTA's input stage: 35 uA tail, drains held by its NMOS cascodes at 0.58 V (op bench at tt)
.param vcm=0.6 vdrain=0.58 itail=35u

vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vid vid 0 0
eg1 g1 cm vid 0 0.5
eg2 g2 cm vid 0 -0.5
vd1 dr d1 0
vd2 dr d2 0
vdr dr 0 {vdrain}
itail s 0 {itail}

xdut d1 d2 g1 g2 s 0 dpair_n_w5_l1_f8

.control
dc vid -20m 20m 0.1m
let idiff = i(vd1) - i(vd2)
meas dc vos find v(vid) when idiff=0
let offset_mv = vos * 1000
print offset_mv
.endc
.end
