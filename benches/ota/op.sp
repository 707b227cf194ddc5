* dhara-cells OTA op bench: supply current and the saturation margin of every device group

* Unity feedback holds OUT at VCM. This deck is the template of `python -m dhara.ota.op`, which
* includes the corner's header and the netlist, adds a read of VDS and VDSAT of every transistor at
* the end of the control block and prints the margins, so the bench runs on the schematic and on the
* extracted netlist alike.
.param vcm=0.6 ibias=10u

vdd vdd 0 {vdd}
vcm inp 0 {vcm}
vbias vdd_bias 0 {vdd}
ibias vdd_bias bias {ibias}
xdut vdd 0 bias inp out out ota
cl out 0 1p

.control
op
let idd_ua = -(i(vdd) + i(vbias)) * 1e6
print idd_ua
print v(bias) v(out)
.endc
.end
