* abba_block: the four devices of layouts.py's ABBA row, each a one-finger subcircuit under the top cell
.SUBCKT finger D G S B
xm D G S B sg13_lv_nmos w='1u' l='0.2u' ng='1' m='1'
.ENDS

.SUBCKT ota D1 D2 G1 G2 S B
xa0 D1 G1 S B finger
xb0 D2 G2 S B finger
xb1 D2 G2 S B finger
xa1 D1 G1 S B finger
.ENDS
