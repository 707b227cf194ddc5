* wrong_nodes: the stack is called with three nodes for its four ports
.SUBCKT stack D G S B
xm1 D G S B sg13_lv_nmos w='1u' l='0.5u' ng='1' m='1'
.ENDS

.SUBCKT top OUT IN VSS
xs OUT IN VSS stack
.ENDS
