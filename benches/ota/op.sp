* dhara-cells OTA op bench: supply current and the saturation margin of every device group

* Unity feedback holds OUT at VCM. The margins read the first finger of each group by its schematic
* name, so this bench runs on the schematic.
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

* VDS minus VDSAT in mV; a negative figure is a device out of saturation
* the pair and the cascodes on both sides: the load's diode holds X and the second stage's gate O1
* at different levels
let sat_pair_mv = (v(xdut.d2) - v(xdut.tail) - @n.xdut.xxpair.xmb0.nsg13_lv_nmos[vdss]) * 1000
let sat_pair_a_mv = (v(xdut.d1) - v(xdut.tail) - @n.xdut.xxpair.xma0.nsg13_lv_nmos[vdss]) * 1000
let sat_cascode_mv = (v(xdut.o1) - v(xdut.d2) - @n.xdut.xmcas2_0.nsg13_lv_nmos[vdss]) * 1000
let sat_cascode_a_mv = (v(xdut.x) - v(xdut.d1) - @n.xdut.xmcas1_0.nsg13_lv_nmos[vdss]) * 1000
let sat_load_mv = (v(vdd) - v(xdut.o1) - abs(@n.xdut.xxload.xmout1_0.nsg13_lv_pmos[vdss])) * 1000
let sat_driver_mv = (v(vdd) - v(out) - abs(@n.xdut.xmdrv_0.nsg13_lv_pmos[vdss])) * 1000
let sat_tail_mv = (v(xdut.tail) - @n.xdut.xxbias.xmout1_0.nsg13_lv_nmos[vdss]) * 1000
let sat_sink_mv = (v(out) - @n.xdut.xxbias.xmout2_0.nsg13_lv_nmos[vdss]) * 1000
let sat_shift_mv = (v(vdd) - v(xdut.casc) - abs(@n.xdut.xxshift.xmout1_0.nsg13_lv_pmos[vdss])) * 1000
let sat_shift_sink_mv = (v(xdut.pshift) - @n.xdut.xxbias.xmout3_0.nsg13_lv_nmos[vdss]) * 1000
let sat_first_mv = min(sat_pair_mv, min(sat_pair_a_mv, min(sat_cascode_mv, sat_cascode_a_mv)))
let sat_bias_mv = min(sat_tail_mv, min(sat_sink_mv, min(sat_shift_mv, sat_shift_sink_mv)))
let sat_min_mv = min(sat_first_mv, min(sat_load_mv, min(sat_driver_mv, sat_bias_mv)))
print sat_pair_mv sat_pair_a_mv sat_cascode_mv sat_cascode_a_mv sat_load_mv sat_driver_mv sat_tail_mv sat_sink_mv
print sat_shift_mv sat_shift_sink_mv sat_min_mv
print v(bias) v(xdut.tail) v(xdut.d1) v(xdut.d2) v(xdut.x) v(xdut.o1) v(xdut.casc)
.endc
.end
