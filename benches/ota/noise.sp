* dhara-cells OTA noise bench: input-referred spot noise at 1 MHz and the noise in the SNR band

* The open-loop bench at VCM with the noise source at INP. The band runs from flow to fs/64
* (156.25 kHz at fs 10 MHz), the integrator's SNR band. Flicker noise grows by the same amount in
* every decade, so the band needs a lower end; flow is 1 Hz, a one-second record, and every decade
* below it would add the flicker part again.
.param vcm=0.6 ibias=10u cl=1p lhold=1g chold=1 fspot=1meg flow=1 fhigh=156.25k
.csparam vcm_level={vcm}
.csparam lhold={lhold}
.csparam chold={chold}
.csparam fspot={fspot}
.csparam flow={flow}
.csparam fhigh={fhigh}

vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vin inp 0 dc {vcm} ac 1

ibias vdd_bias bias {ibias}
xdut vdd 0 bias inp inn out ota
cl out 0 {cl}
lhold out inn {lhold}
chold inn 0 {chold}

.control
set filetype=ascii
let fres = 1 / (2 * pi * sqrt(lhold * chold))
print fres fspot flow fhigh
if flow < 100 * fres
  echo "noise bench: error: the band starts less than 100 times above the DC path's resonance"
  quit 1
end
if flow >= fhigh or fspot < flow or fspot > 1e9
  echo "noise bench: error: the band or the spot frequency lies outside the sweep"
  quit 1
end

op
let out_v = v(out)
print out_v
print vcm_level
if abs(out_v - vcm_level) > 0.05
  echo "noise bench: error: OUT is more than 50 mV from VCM"
  quit 1
end

* spectrum
noise v(out) vin dec 20 $&flow 1g
setplot previous
let inoise = inoise_spectrum
let onoise = onoise_spectrum
settype notype inoise onoise
write noise_spectrum inoise onoise

* spot
noise v(out) vin lin 1 $&fspot $&fspot
let vn_1mhz_nv = inoise_spectrum * 1e9
print vn_1mhz_nv

* band
noise v(out) vin dec 50 $&flow $&fhigh 1
let vn_band_uv = inoise_total * 1e6
print vn_band_uv
.endc
.end
