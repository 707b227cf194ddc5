* dhara-cells OTA psrr bench: supply rejection at 1 MHz, referred to the input

* Two copies of the open-loop bench at VCM. Copy dm takes the AC input on INP, copy vdd an AC source
* in series with its own VDD, and PSRR is the ratio of their gains. IBIAS comes from a separate
* ideal source, so the ripple reaches the OTA through VDD alone.
.param vcm=0.6 ibias=10u cl=1p lhold=1g chold=1 fread=1meg
.csparam vcm_level={vcm}
.csparam lhold={lhold}
.csparam chold={chold}
.csparam fread={fread}

vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vcm inp 0 {vcm}
vdm inp_dm inp dc 0 ac 1

* differential gain
ibias_dm vdd_bias bias_dm {ibias}
xdm vdd 0 bias_dm inp_dm inn_dm out_dm ota
cl_dm out_dm 0 {cl}
ldm out_dm inn_dm {lhold}
chold_dm inn_dm 0 {chold}

* supply to output
vripple vdd_ripple vdd dc 0 ac 1
ibias_vdd vdd_bias bias_vdd {ibias}
xvdd vdd_ripple 0 bias_vdd inp inn_vdd out_vdd ota
cl_vdd out_vdd 0 {cl}
lvdd out_vdd inn_vdd {lhold}
chold_vdd inn_vdd 0 {chold}

.control
set filetype=ascii
let fres = 1 / (2 * pi * sqrt(lhold * chold))
print fres fread
if fread < 100 * fres
  echo "psrr bench: error: the PSRR is read less than 100 times above the DC path's resonance"
  quit 1
end
if fread < 1 or fread > 1e9
  echo "psrr bench: error: fread lies outside the sweep from 1 Hz to 1 GHz"
  quit 1
end

op
let out_dm_v = v(out_dm)
let out_vdd_v = v(out_vdd)
print out_dm_v out_vdd_v
print vcm_level
if abs(out_dm_v - vcm_level) > 0.05 or abs(out_vdd_v - vcm_level) > 0.05
  echo "psrr bench: error: OUT is more than 50 mV from VCM"
  quit 1
end

ac dec 20 1 1g
let adm = v(out_dm)
let avdd = v(out_vdd)
settype notype adm avdd
write psrr_ac adm avdd
meas ac adm_1mhz_db find vdb(out_dm) at=$&fread
meas ac avdd_1mhz_db find vdb(out_vdd) at=$&fread
let psrr_1mhz_db = adm_1mhz_db - avdd_1mhz_db
print psrr_1mhz_db
.endc
.end
