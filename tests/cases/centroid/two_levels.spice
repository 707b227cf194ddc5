* two_levels: a differential stage of two halves, each a stacked pair under a PMOS load
.SUBCKT stack D G S B
xm1 D G mid B
+ sg13_lv_nmos w='1u' l='0.5u' ng='1' m='1'
xm2 mid G S B sg13_lv_nmos w = '1u' l = '0.5u' ng='1' m='1'
.ENDS

.SUBCKT Half OUT IN TAIL VDD VSS
xstack OUT IN TAIL VSS stack
xload OUT bias VDD VDD sg13_lv_pmos w='2u' l='0.5u' ng='1' m='1'
xbias bias VSS VSS rppd w='1u' l='10u' m='1'
xcap OUT 0 cap_cmim w='5u' l='5u' m='1'
.ENDS

.SUBCKT stage
+ VDD VSS INP INN OUTP OUTN
xa
+ OUTN INP tail VDD VSS
+ half
xb OUTP INN tail VDD VSS HALF
xtail tail bias VSS VSS sg13_lv_nmos w='4u' l='1u' ng='1' m='1'
.ENDS
