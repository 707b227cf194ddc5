* undefined: the top calls a subcircuit that the file does not define
.SUBCKT stack D G S B
xm1 D G S B sg13_lv_nmos w='1u' l='0.5u' ng='1' m='1'
.ENDS

.SUBCKT top OUT IN VSS
xs OUT IN VSS VSS stack
xo OUT IN VSS VSS other
.ENDS
