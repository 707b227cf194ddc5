* dhara-cells pair caps bench: capacitance of each side's drain and gate in the canonical pair

* Every net is held by its own source at the pair bench's operating point: gates at 0.6 V, drains
* at 0.58 V and the source at 0.313 V, where the OTA's 35 uA of tail puts it at tt. B is at 0 V.
* One net at a time is driven with 1 V AC, and its capacitance to everything else is read from its
* own source's current.
vd1 d1 0 0.58 ac 1
vd2 d2 0 0.58 ac 0
vg1 g1 0 0.6 ac 0
vg2 g2 0 0.6 ac 0
vs s 0 0.313
vb b 0 0

xdut d1 d2 g1 g2 s b dpair_n_w5_l1_f8

.control
* the driving source sinks the current, hence the minus sign
ac lin 1 1meg 1meg
let d1_ff = -imag(i(vd1)) / (2 * pi * 1meg) * 1e15
let d1_s_ff = imag(i(vs)) / (2 * pi * 1meg) * 1e15

alter @vd1[acmag] = 0
alter @vd2[acmag] = 1
ac lin 1 1meg 1meg
let d2_ff = -imag(i(vd2)) / (2 * pi * 1meg) * 1e15
let d2_s_ff = imag(i(vs)) / (2 * pi * 1meg) * 1e15

alter @vd2[acmag] = 0
alter @vg1[acmag] = 1
ac lin 1 1meg 1meg
let g1_ff = -imag(i(vg1)) / (2 * pi * 1meg) * 1e15
let g1_s_ff = imag(i(vs)) / (2 * pi * 1meg) * 1e15

alter @vg1[acmag] = 0
alter @vg2[acmag] = 1
ac lin 1 1meg 1meg
let g2_ff = -imag(i(vg2)) / (2 * pi * 1meg) * 1e15
let g2_s_ff = imag(i(vs)) / (2 * pi * 1meg) * 1e15

let d1_ff = ac1.d1_ff
let d2_ff = ac2.d2_ff
let g1_ff = ac3.g1_ff
let d1_s_ff = ac1.d1_s_ff
let d2_s_ff = ac2.d2_s_ff
let g1_s_ff = ac3.g1_s_ff

* each side against the mean of the two
let d_imbalance_pct = 100 * (d1_ff - d2_ff) / ((d1_ff + d2_ff) / 2)
let g_imbalance_pct = 100 * (g1_ff - g2_ff) / ((g1_ff + g2_ff) / 2)

* The same for the part of each that goes to S, because the total does not change when a track
* next to one side moves from S to B. S follows the input common mode, and unequal coupling to it
* turns common mode into a differential signal.
let d_s_imbalance_pct = 100 * (d1_s_ff - d2_s_ff) / ((d1_s_ff + d2_s_ff) / 2)
let g_s_imbalance_pct = 100 * (g1_s_ff - g2_s_ff) / ((g1_s_ff + g2_s_ff) / 2)

* worst of the four by magnitude, sign kept
let side_imbalance_pct = d_imbalance_pct
if abs(g_imbalance_pct) > abs(side_imbalance_pct)
  let side_imbalance_pct = g_imbalance_pct
end
if abs(d_s_imbalance_pct) > abs(side_imbalance_pct)
  let side_imbalance_pct = d_s_imbalance_pct
end
if abs(g_s_imbalance_pct) > abs(side_imbalance_pct)
  let side_imbalance_pct = g_s_imbalance_pct
end
print d1_ff d2_ff g1_ff g2_ff d_imbalance_pct g_imbalance_pct
print d1_s_ff d2_s_ff g1_s_ff g2_s_ff d_s_imbalance_pct g_s_imbalance_pct
print side_imbalance_pct
.endc
.end
