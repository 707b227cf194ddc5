* dhara-cells switch bench: on-resistance and charge-injection pedestal of the canonical transmission gate

.param vin=0.6 cload=0.5p tedge=30p topen=0.2n tskew=0

vdd vdd 0 {vdd}
va a 0 {vin}

* on-resistance: B held 1 mV above A, clocks static
vron bron a 1m
xron a bron vdd 0 vdd 0 switch_wn36_wp72_l0p13

* pedestal: A driven, 0.5 pF held on B
* CK falls as CKB rises, each a 30 ps ramp (24 ps from 10 to 90 %) crossing together; the characterisation
* runs change tedge and tskew (positive: CKB late, negative: CK late)
vck ck 0 pulse({vdd} 0 {topen + max(-tskew, 0)} {tedge} {tedge} 1 2)
vckb ckb 0 pulse(0 {vdd} {topen + max(tskew, 0)} {tedge} {tedge} 1 2)
cb b 0 {cload}
xdut a b ck ckb vdd 0 switch_wn36_wp72_l0p13

.control
dc va 0.2 1.0 0.01
let ron = 1m / abs(i(vron))
let ron_ohm = vecmax(ron)
meas dc ron_vcm_ohm find ron at=0.6
print ron_ohm

set worst = 0
foreach vin 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter va dc = $vin
  tran 2p 2n
  let last = length(time) - 1
  let pedestal = (v(b)[$&last] - v(b)[0]) * 1000
  echo input $vin V: pedestal $&pedestal mV
  if abs(pedestal) > abs($worst)
    set worst = $&pedestal
  end
end
let pedestal_mv = $worst
print pedestal_mv
.endc
.end
