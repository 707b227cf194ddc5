* dhara-cells OTA openloop bench: DC gain at 1 Hz with CL, and unity-gain frequency with CLef

* vout is the output level that the DC loop holds. clef is CLef in phase P with DAMP low, the mode
* that sets the unity-gain frequency in doc/ota_sizing.rst.
.param vcm=0.6 vout=0.6 ibias=10u cl=1p clef=1.653p

vdd vdd 0 {vdd}
vcm inp 0 {vcm} ac 1
vbias vdd_bias 0 {vdd}

* gain: the inductor closes the loop at DC only, and with 1 F it resonates near 5 uHz, far below
* the 1 Hz where the gain is read; vshift moves OUT to vout with both inputs at vcm
ibias_gain vdd_bias bias_gain {ibias}
xgain vdd 0 bias_gain inp inn_gain out_gain ota
cl_gain out_gain 0 {cl}
lgain out_gain hold_gain 1g
vshift_gain inn_gain hold_gain {vcm - vout}
chold_gain inn_gain 0 1

* unity-gain frequency with the integrator's effective load
ibias_ugf vdd_bias bias_ugf {ibias}
xugf vdd 0 bias_ugf inp inn_ugf out_ugf ota
cl_ugf out_ugf 0 {clef}
lugf out_ugf hold_ugf 1g
vshift_ugf inn_ugf hold_ugf {vcm - vout}
chold_ugf inn_ugf 0 1

.control
op
let out_v = v(out_gain)
let out_ugf_v = v(out_ugf)
print out_v out_ugf_v
ac dec 20 1 1g
meas ac dc_gain_db find vdb(out_gain) at=1
meas ac ugf_hz when vdb(out_ugf)=0 cross=last
meas ac ugf_phase find vp(out_ugf) when vdb(out_ugf)=0 cross=last
let ugf_mhz = ugf_hz / 1e6
let ol_phase_margin_deg = 180 + ugf_phase * 180 / pi
print dc_gain_db ugf_mhz ol_phase_margin_deg
.endc
.end
