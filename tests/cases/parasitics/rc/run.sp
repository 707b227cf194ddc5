* RC pole for the parasitics tests
.include cells.spice
vin in 0 dc 0 ac 1
xota in out 0 ota
xload out 0 load
.control
ac dec 1000 10k 1g
meas ac f3db when vdb(out)=-3.0103
.endc
.end
