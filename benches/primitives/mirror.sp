* dhara-cells mirror bench: output current of the canonical 1:4 mirror against four times its input

.param iin=10u

vdd vdd 0 {vdd}
iin vdd inx {iin}
vin inx in 0
* OUT1 follows IN, so both drains sit at the same voltage
eout out 0 in 0 1
vout out o1 0

xdut in o1 0 0 mirror_n_w2_l1_1to4

.control
op
let ratio_error_pct = (i(vout) / (4 * i(vin)) - 1) * 100
print ratio_error_pct
.endc
.end
