* dhara-cells OTA openloop bench: DC gain at 1 Hz with CL, and unity-gain frequency with CLef

* vout is the output level that the DC loop holds. clef is CLef in phase P with DAMP low (1.6705 pF),
* the mode that sets the unity-gain frequency in doc/ota_sizing.rst.
.param vcm=0.6 vout=0.6 ibias=10u cl=1p clef=1.6705p lhold=1g chold=1 fgain=1
.csparam vout_level={vout}
.csparam lhold={lhold}
.csparam chold={chold}
.csparam fgain={fgain}

vdd vdd 0 {vdd}
vcm inp 0 {vcm} ac 1
vbias vdd_bias 0 {vdd}

* gain: the inductor closes the loop at DC only, and with 1 F it resonates near 5 uHz; the control
* part stops unless fgain, where the gain is read, lies 100 times above that (finding L15). vshift
* moves OUT to vout with both inputs at vcm.
ibias_gain vdd_bias bias_gain {ibias}
xgain vdd 0 bias_gain inp inn_gain out_gain ota
cl_gain out_gain 0 {cl}
lgain out_gain hold_gain {lhold}
vshift_gain inn_gain hold_gain {vcm - vout}
chold_gain inn_gain 0 {chold}

* unity-gain frequency with the integrator's effective load
ibias_ugf vdd_bias bias_ugf {ibias}
xugf vdd 0 bias_ugf inp inn_ugf out_ugf ota
cl_ugf out_ugf 0 {clef}
lugf out_ugf hold_ugf {lhold}
vshift_ugf inn_ugf hold_ugf {vcm - vout}
chold_ugf inn_ugf 0 {chold}

.control
let fres = 1 / (2 * pi * sqrt(lhold * chold))
print fres fgain
if fgain < 100 * fres
  echo "openloop bench: error: the gain is read less than 100 times above the DC path's resonance"
  quit 1
end
if fgain < 1 or fgain > 1e9
  echo "openloop bench: error: fgain lies outside the sweep from 1 Hz to 1 GHz"
  quit 1
end
op
let out_v = v(out_gain)
let out_ugf_v = v(out_ugf)
print out_v out_ugf_v
print vout_level
if abs(out_v - vout_level) > 0.05 or abs(out_ugf_v - vout_level) > 0.05
  echo "openloop bench: error: OUT is more than 50 mV from vout"
  quit 1
end
ac dec 20 1 1g
meas ac dc_gain_db find vdb(out_gain) at=$&fgain
meas ac a_1mhz_db find vdb(out_gain) at=1meg
meas ac ugf_hz when vdb(out_ugf)=0 cross=last
meas ac ugf_phase find vp(out_ugf) when vdb(out_ugf)=0 cross=last
let ugf_mhz = ugf_hz / 1e6
let ol_phase_margin_deg = 180 + ugf_phase * 180 / pi
print dc_gain_db ugf_mhz ol_phase_margin_deg

set filetype=ascii
let gain = v(out_gain)
let ugf = v(out_ugf)
settype notype gain ugf
write openloop_ac gain ugf
.endc
.end
