* the feedback cell alone
.subckt caps_u62p5 T1 B1 VSS
Cw0 o1 VSS 7e-15
C1 T1 B1 1p
.ends caps_u62p5
