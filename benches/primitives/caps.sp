* dhara-cells caps bench: C1:C2 of the canonical capacitor array against 1:2, and C1's couplings

* every plate net sits at 0 V through its own source, so each plate's AC current can be read
vt1 t1 0 0 ac 0
vb1 b1 0 0 ac 1
vt2 t2 0 0
vb2 b2 0 0 ac 0
vt3 t3 0 0
vb3 b3 0 0
vd d 0 0

xdut t1 b1 t2 b2 t3 b3 d caps_u62p5_8to16to8_i1

.control
* B1 driven: C1, and C1's bottom plate to the virtual-ground plates T2 and T3
ac lin 1 1k 1k
let c1_ff = imag(i(vt1)) / (2 * pi * 1k) * 1e15
let b1_t2_ff = imag(i(vt2)) / (2 * pi * 1k) * 1e15
let b1_t3_ff = imag(i(vt3)) / (2 * pi * 1k) * 1e15

* B2 driven: C2
alter @vb1[acmag] = 0
alter @vb2[acmag] = 1
ac lin 1 1k 1k
let c2_ff = imag(i(vt2)) / (2 * pi * 1k) * 1e15

* T1 driven: C1's top plate to the output plates B2 and B3
alter @vb2[acmag] = 0
alter @vt1[acmag] = 1
ac lin 1 1k 1k
let t1_b2_ff = imag(i(vb2)) / (2 * pi * 1k) * 1e15
let t1_b3_ff = imag(i(vb3)) / (2 * pi * 1k) * 1e15

let c1_ff = ac1.c1_ff
let b1_t2_ff = ac1.b1_t2_ff
let b1_t3_ff = ac1.b1_t3_ff
let c2_ff = ac2.c2_ff
let ratio_error_pct = (c1_ff / c2_ff / 0.5 - 1) * 100

* largest coupling by magnitude
let c1_coupling_ff = abs(b1_t2_ff)
if abs(b1_t3_ff) > c1_coupling_ff
  let c1_coupling_ff = abs(b1_t3_ff)
end
if abs(t1_b2_ff) > c1_coupling_ff
  let c1_coupling_ff = abs(t1_b2_ff)
end
if abs(t1_b3_ff) > c1_coupling_ff
  let c1_coupling_ff = abs(t1_b3_ff)
end
print c1_ff c2_ff ratio_error_pct b1_t2_ff b1_t3_ff t1_b2_ff t1_b3_ff c1_coupling_ff
.endc
.end
