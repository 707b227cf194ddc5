* dhara-cells caps bench: C1:C2 of the canonical capacitor array against 1:2

* every plate net sits at 0 V through its own source, so each top plate's AC current can be read
vt1 t1 0 0
vb1 b1 0 0 ac 1
vt2 t2 0 0
vb2 b2 0 0 ac 0
vt3 t3 0 0
vb3 b3 0 0
vd d 0 0

xdut t1 b1 t2 b2 t3 b3 d caps_u62p5_8to16to8_i1

.control
ac lin 1 1k 1k
let c1_ff = imag(i(vt1)) / (2 * pi * 1k) * 1e15
alter @vb1[acmag] = 0
alter @vb2[acmag] = 1
ac lin 1 1k 1k
let c2_ff = imag(i(vt2)) / (2 * pi * 1k) * 1e15
let c1_ff = ac1.c1_ff
let ratio_error_pct = (c1_ff / c2_ff / 0.5 - 1) * 100
print c1_ff c2_ff ratio_error_pct
.endc
.end
