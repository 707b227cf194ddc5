* loop: ping and pong call each other under the top
.SUBCKT ping A B
xm1 A A B B sg13_lv_nmos w='1u' l='0.5u' ng='1' m='1'
xpong A B pong
.ENDS

.SUBCKT pong A B
xping B A ping
.ENDS

.SUBCKT top A B
xping A B ping
.ENDS
