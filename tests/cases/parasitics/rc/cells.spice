* an RC low-pass drawn as an extracted ota, with 0.5 pF on its output in another cell
.subckt ota in out gnd
R0 in out__label0xt0 10k
R1 out__label0xt0 out 1
R2 out x__label1xn0 1
Cw0 out__label0xt0 gnd 1p
Cw1 out gnd 0.5p
Cw2 x__label1xn0 gnd 1p
.ends ota

.subckt load a gnd
Cw0 a gnd 0.5p
.ends load
