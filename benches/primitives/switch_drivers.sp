* dhara-cells switch drivers bench: pedestal of the canonical switch with inverter clock drivers

.param vin=0.6 cload=0.5p tedge=100p topen=0.2n wdn=32u wdp=64u

vdd vdd 0 {vdd}
va a 0 {vin}

* complementary 100 ps ramps, each buffered by one inverter of kit transistors
vckin ckin 0 pulse(0 {vdd} {topen} {tedge} {tedge} 1 2)
vckbin ckbin 0 pulse({vdd} 0 {topen} {tedge} {tedge} 1 2)
xnck ck ckin 0 0 sg13_lv_nmos w={wdn} l=0.13u ng=8
xpck ck ckin vdd vdd sg13_lv_pmos w={wdp} l=0.13u ng=16
xnckb ckb ckbin 0 0 sg13_lv_nmos w={wdn} l=0.13u ng=8
xpckb ckb ckbin vdd vdd sg13_lv_pmos w={wdp} l=0.13u ng=16
cb b 0 {cload}
xdut a b ck ckb vdd 0 switch_wn36_wp72_l0p13

.control
set worst = 0
foreach vin 0.2 0.6 1.0
  alter va dc = $vin
  tran 1p 2n
  let last = length(time) - 1
  let pedestal = (v(b)[$&last] - v(b)[0]) * 1000
  echo input $vin V: pedestal $&pedestal mV
  if abs(pedestal) > abs($worst)
    set worst = $&pedestal
  end
end
meas tran tfall trig v(ck) val=1.08 fall=1 targ v(ck) val=0.12 fall=1
meas tran trise trig v(ckb) val=0.12 rise=1 targ v(ckb) val=1.08 rise=1
let ck_fall_ps = tfall * 1e12
let ckb_rise_ps = trise * 1e12
let pedestal_mv = $worst
print ck_fall_ps ckb_rise_ps pedestal_mv
.endc
.end
