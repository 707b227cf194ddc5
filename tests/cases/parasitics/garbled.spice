* an ota whose capacitor card lost its value
.subckt ota VDD VSS IBIAS INP INN OUT
Cw0 o1__label5xt0 VSS 2e-15
Cw1 o10__label6xt1 VSS
.ends ota
