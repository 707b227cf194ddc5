* dhara-cells OTA slew bench: 10 to 90 percent times of a 0.6 V step in unity feedback with 1 pF

* The step runs from vlow to vhigh and back, centred on VCM, with 100 ps edges. Note that the
* NMOS pair is made for 0.6 V, so at 0.3 V its tail has little headroom.
.param vlow=0.3 vhigh=0.9 ibias=10u cl=1p delay=20n width=200n edge=100p
.csparam vlow={vlow}
.csparam vhigh={vhigh}
.csparam delay={delay}
.csparam width={width}
.csparam edge={edge}

vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vin inp 0 pulse({vlow} {vhigh} {delay} {edge} {edge} {width} {4 * width})

ibias vdd_bias bias {ibias}
xdut vdd 0 bias inp out out ota
cl out 0 {cl}

.control
op
let out_v = v(out)
print out_v
print vlow
if abs(out_v - vlow) > 0.05
  echo "slew bench: error: OUT is more than 50 mV from the input's first level"
  quit 1
end

let stop = delay + 2 * width
tran 0.1n $&stop
let step = vhigh - vlow
let level_10 = vlow + 0.1 * step
let level_90 = vlow + 0.9 * step
let fall_start = delay + width
let fall_stop = delay + 2 * width
meas tran out_high max v(out) from=$&delay to=$&fall_start
meas tran out_low min v(out) from=$&fall_start to=$&fall_stop
print out_high out_low level_10 level_90
if out_high < level_90 or out_low > level_10
  echo "slew bench: error: OUT never reaches the 10 or 90 percent level of an edge"
  quit 1
end

* edges: the first crossing of each level after the input's edge
meas tran rise_10 when v(out)=$&level_10 rise=1 from=$&delay
meas tran rise_90 when v(out)=$&level_90 rise=1 from=$&delay
meas tran fall_90 when v(out)=$&level_90 fall=1 from=$&fall_start
meas tran fall_10 when v(out)=$&level_10 fall=1 from=$&fall_start
let rise_ns = (rise_90 - rise_10) * 1e9
let fall_ns = (fall_10 - fall_90) * 1e9
let slew_rise_vus = 0.8 * step / (rise_ns * 1e-3)
let slew_fall_vus = 0.8 * step / (fall_ns * 1e-3)
let slew_vus = min(slew_rise_vus, slew_fall_vus)
print rise_ns fall_ns slew_rise_vus slew_fall_vus slew_vus
.endc
.end
