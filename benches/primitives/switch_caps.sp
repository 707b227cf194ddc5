* dhara-cells switch_caps bench: terminal capacitance of the canonical switch at 0.6 V, with and without
* dummies, and of the 12/24 um phase-I switch without them

.param vin=0.6

vdd vdd 0 {vdd}

* on: CK high and CKB low, A and B joined and driven together
von_dummies on_dummies 0 {vin} ac 1
xon_dummies on_dummies on_dummies vdd 0 vdd 0 switch_wn36_wp72_l0p13
von_plain on_plain 0 {vin} ac 1
xon_plain on_plain on_plain vdd 0 vdd 0 switch_wn36_wp72_l0p13_nodummy

* off: CK low and CKB high, A driven and B held at the same level
voff_dummies off_dummies 0 {vin} ac 1
vhold_dummies hold_dummies 0 {vin}
xoff_dummies off_dummies hold_dummies 0 vdd vdd 0 switch_wn36_wp72_l0p13
voff_plain off_plain 0 {vin} ac 1
vhold_plain hold_plain 0 {vin}
xoff_plain off_plain hold_plain 0 vdd vdd 0 switch_wn36_wp72_l0p13_nodummy

* the phase-I size, without dummies
von_small on_small 0 {vin} ac 1
xon_small on_small on_small vdd 0 vdd 0 switch_wn12_wp24_l0p13_nodummy
voff_small off_small 0 {vin} ac 1
vhold_small hold_small 0 {vin}
xoff_small off_small hold_small 0 vdd vdd 0 switch_wn12_wp24_l0p13_nodummy

.control
ac lin 1 1meg 1meg
let scale = -1e15 / (2 * pi * 1meg)
let on_dummies_ff = imag(i(von_dummies)) * scale
let off_dummies_ff = imag(i(voff_dummies)) * scale
let on_plain_ff = imag(i(von_plain)) * scale
let off_plain_ff = imag(i(voff_plain)) * scale
let on_small_ff = imag(i(von_small)) * scale
let off_small_ff = imag(i(voff_small)) * scale
print on_dummies_ff off_dummies_ff on_plain_ff off_plain_ff on_small_ff off_small_ff
.endc
.end
