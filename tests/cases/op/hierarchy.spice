* a small OTA in the schematic's form: one finger per group, a driver of two nested fingers
.subckt dpair_t D1 D2 G1 G2 S B
xmdum0 B B B B sg13_lv_nmos w='5u' l='1u' ng='1' m='1'
xma0 D1 G1 S B sg13_lv_nmos w='5u' l='1u' ng='1' m='1'
xmb0 D2 G2 S B sg13_lv_nmos w='5u' l='1u' ng='1' m='1'
.ends dpair_t

.subckt cpair_t D1 D2 S1 S2 G B
xma0 D1 G S1 B sg13_lv_nmos w='4.89u' l='1u' ng='1' m='1'
xmb0 D2 G S2 B sg13_lv_nmos w='4.89u' l='1u' ng='1' m='1'
.ends cpair_t

.subckt mirror_p_t IN OUT1 S B
xmout1_0 OUT1 IN S B sg13_lv_pmos w='4.69u' l='0.75u' ng='1' m='1'
xmin_0 IN IN S B sg13_lv_pmos w='4.69u' l='0.75u' ng='1' m='1'
.ends mirror_p_t

.subckt finger_p D G S B
xm0 D G mid B sg13_lv_pmos w='4.99u' l='0.25u' ng='1' m='1'
rs mid S 1
.ends finger_p

.subckt fets_p_t D G S B
xf0 D G S B finger_p
xf1 D G S B finger_p
.ends fets_p_t

.subckt mirror_n_t IN OUT1 OUT2 OUT3 S B
xmin_0 IN IN S B sg13_lv_nmos w='2.06u' l='4u' ng='1' m='1'
xmout1_0 OUT1 IN S B sg13_lv_nmos w='2.06u' l='4u' ng='1' m='1'
xmout2_0 OUT2 IN S B sg13_lv_nmos w='2.06u' l='4u' ng='1' m='1'
xmout3_0 OUT3 IN S B sg13_lv_nmos w='2.06u' l='4u' ng='1' m='1'
.ends mirror_n_t

.subckt fets_n_t D G S B
xm0 D G S B sg13_lv_nmos w='0.57u' l='1u' ng='1' m='1'
.ends fets_n_t

.subckt ota VDD VSS IBIAS INP INN OUT
xxpair d1 d2 INN INP tail VSS dpair_t
xxcas x o1 d1 d2 casc VSS cpair_t
xxload x o1 VDD VDD mirror_p_t
xxdrv OUT o1 VDD VDD fets_p_t
xxbias IBIAS tail OUT pshift VSS VSS mirror_n_t
xxshift pshift casc VDD VDD mirror_p_t
xxlevel casc casc tail VSS fets_n_t
xxdecap VSS casc VSS VSS fets_n_t
xrz z o1 VSS rppd w='1u' l='13.42u' m='1'
.ends ota
