* cells for the parasitics tests: an extracted ota and a feedback cell beside it
.subckt ota VDD VSS IBIAS INP INN OUT
X1 o1__label5xt0 z__label7xt0 VSS rppd l=13.42u w=1u b=0 postsim=1
R0 o1__label5xt0 o1 0.5
Cw0 o1__label5xt0 VSS 2e-15
Cw1 o10__label6xt1 VSS 3e-15
Cw2 OUT__label13xn35 o1 1.5e-15
Cw3 IBIAS o10 1e-16
Cw4 d1__label2xn1 INN__label8xn3 2.9e-16
Cw5 o1_b VSS 4e-16
.ends ota

.subckt caps_u62p5 T1 B1 VSS
Cw0 o1 VSS 7e-15
C1 T1 B1 1p
.ends caps_u62p5
