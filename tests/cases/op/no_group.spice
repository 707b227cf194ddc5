* ota, extracted by Magic: the shift sink (drain pshift, gate IBIAS) left out
.subckt ota VDD VSS IBIAS INP INN OUT
X0 d2__label3xt0 INP__label9xt0 tail__label0xt0 VSS__label14xt0 sg13_lv_nmos ad=1.7p pd=10.68u
+ as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X1 tail__label0xt1 INN__label8xt0 d1__label2xt0 VSS__label14xt1 sg13_lv_nmos w=5u l=1u pre_layout=0
X2 o1__label5xt0 casc__label6xt0 d2__label3xt1 VSS__label14xt2 sg13_lv_nmos w=4.89u l=1u pre_layout=0
X3 x__label4xt0 casc__label6xt1 d1__label2xt1 VSS__label14xt3 sg13_lv_nmos w=4.89u l=1u pre_layout=0
X4 o1__label5xt1 x__label4xt1 VDD__label15xt0 VDD__label15xt1 sg13_lv_pmos w=4.69u l=0.75u pre_layout=0
X5 x__label4xt2 x__label4xt3 VDD__label15xt2 VDD__label15xt1 sg13_lv_pmos w=4.69u l=0.75u pre_layout=0
X6 VDD__label15xt3 o1__label5xt2 OUT__label13xt0 VDD__label15xt1 sg13_lv_pmos w=4.99u l=0.25u pre_layout=0
X7 tail__label0xt2 IBIAS__label10xt0 VSS__label14xt4 VSS__label14xt5 sg13_lv_nmos w=2.06u l=4u pre_layout=0
X8 OUT__label13xt1 IBIAS__label10xt1 VSS__label14xt6 VSS__label14xt5 sg13_lv_nmos w=2.06u l=4u pre_layout=0
X10 IBIAS__label10xt3 IBIAS__label10xt4 VSS__label14xt8 VSS__label14xt5 sg13_lv_nmos w=2.06u l=4u pre_layout=0
X11 casc__label6xt2 pshift__label11xt1 VDD__label15xt4 VDD__label15xt1 sg13_lv_pmos w=2.68u l=0.75u pre_layout=0
X12 pshift__label11xt2 pshift__label11xt3 VDD__label15xt5 VDD__label15xt1 sg13_lv_pmos w=2.68u l=0.75u pre_layout=0
X13 casc__label6xt3 casc__label6xt4 tail__label0xt3 VSS__label14xt5 sg13_lv_nmos w=0.57u l=1u pre_layout=0
X14 VSS__label14xt9 casc__label6xt5 VSS__label14xt10 VSS__label14xt11 sg13_lv_nmos w=5u l=3u pre_layout=0
X15 VSS__label14xt12 VSS__label14xt13 VSS__label14xt14 VSS__label14xt11 sg13_lv_nmos w=5u l=1u pre_layout=0
X16 z__label7xt0 OUT__label13xt2 cap_cmim l=6.4u w=6.4u
R0 d2__label3xt0 d2__label3xt1 0.512
R1 VDD VDD__label15xt0 0.081
C0 o1__label5xt0 VSS 1.2f
C1 OUT__label13xt0 z__label7xt0 0.4f
.ends ota
