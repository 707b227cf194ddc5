* the pair alone, with no ota
.subckt dpair_t D1 D2 G1 G2 S B
xmdum0 B B B B sg13_lv_nmos w='5u' l='1u' ng='1' m='1'
xma0 D1 G1 S B sg13_lv_nmos w='5u' l='1u' ng='1' m='1'
xmb0 D2 G2 S B sg13_lv_nmos w='5u' l='1u' ng='1' m='1'
.ends dpair_t
