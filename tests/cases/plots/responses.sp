* dhara-cells: synthetic OTA responses for the plot fixtures

* Run here with `ngspice -b responses.sp`. A linear two-pole model at made-up tt, ss_hot and ff_cold
* values writes openloop_ac, psrr_ac and noise_spectrum in the benches' format into spec/.
.param a0=5000 p1=20k p2=150meg rin=10k rout=2k supply=1
vin in 0 dc 0 ac 1
vdd vdd 0 dc 0 ac 0

* gain, and the ugf copy with 1.67 times the load
e1 x1 0 in 0 {a0}
r1 x1 y1 1k
c1 y1 0 {1/(6.283185307*1k*p1)}
e2 x2 0 y1 0 1
r2 x2 out 1k
c2 out 0 {1/(6.283185307*1k*p2)}
r1u x1 y1u 1k
c1u y1u 0 {1.67/(6.283185307*1k*p1)}
e2u x2u 0 y1u 0 1
r2u x2u outu 1k
c2u outu 0 {1.67/(6.283185307*1k*p2)}

* supply path, rising above 10 kHz
esup s1 0 vdd 0 {supply}
rs s1 s2 1k
rfloor s2 s3 100
ls s3 0 {100/(6.283185307*10k)}

* noise of one resistor at the input and one after the gain
rn in nin {rin}
en xn 0 nin 0 {a0}
rno xn yn 1k
cno yn 0 {1/(6.283185307*1k*p1)}
eno zn 0 yn 0 1
rno2 zn onode {rout}
rload onode 0 1g

.control
set filetype=ascii
foreach corner tt ss_hot ff_cold
  strcmp hot $corner ss_hot
  strcmp cold $corner ff_cold
  if $hot = 0
    alterparam a0=3500
    alterparam p1=18k
    alterparam p2=120meg
    alterparam rin=14k
    alterparam supply=1.4
  end
  if $cold = 0
    alterparam a0=6500
    alterparam p1=20k
    alterparam p2=200meg
    alterparam rin=8k
    alterparam supply=0.8
  end
  reset

  ac dec 3 1 1g
  let gain = v(out)
  let ugf = v(outu)
  set gainplot = $curplot
  * ngspice writes a vector of type voltage as v(NAME), so the type is cleared first
  settype notype gain ugf
  shell mkdir -p spec/openloop/$corner spec/psrr/$corner spec/noise/$corner
  write spec/openloop/{$corner}/openloop_ac gain ugf

  alter vin acmag = 0
  alter vdd acmag = 1
  ac dec 3 1 1g
  let adm = {$gainplot}.v(out)
  let avdd = v(s2)
  settype notype adm avdd
  write spec/psrr/{$corner}/psrr_ac adm avdd

  noise v(onode) vin dec 3 1 1g
  setplot previous
  let inoise = inoise_spectrum
  let onoise = onoise_spectrum
  settype notype inoise onoise
  write spec/noise/{$corner}/noise_spectrum inoise onoise
  alter vin acmag = 1
  alter vdd acmag = 0
end
.endc
.end
