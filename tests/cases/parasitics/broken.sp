* a deck that calls a cell nobody defined
vin in 0 dc 0 ac 1
xota in out 0 ota
.control
ac dec 10 10k 1g
.endc
.end
