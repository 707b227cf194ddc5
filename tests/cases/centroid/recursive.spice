* recursive: the chain calls itself
.SUBCKT chain A B
xm1 A A B B sg13_lv_nmos w='1u' l='0.5u' ng='1' m='1'
xnext B A chain
.ENDS
