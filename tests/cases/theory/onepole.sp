* dhara-cells: one-pole OTA around ideal switched capacitors, for the integrator theory tests

* Run here with `ngspice -b onepole.sp`. Voltages are from VCM at node 0, and every time from the
* edge into phase P. VOUT is printed at the window and at the end of the run, which should be settled.
.param c1=0.5p c2=1p c3=0.5p cm=0.6p cl=1.15p damp=0
.param a0=5000 ft=90meg sr=22meg
.param vin=0.3 previous=0 vos=0
.param window=22n run=60n step=50p

* OTA from a0, ft and sr at the network's CLef
.param feedback='c2 + damp*c3'
.param clef='cl + feedback*(c1 + cm)/(feedback + c1 + cm)'
.param gm='2*3.141592653589793*ft*clef' gs='gm/a0' im='sr*clef' vmax='im/gm'

* We sample the edge values 2 ps after the edge. That is 20 times ron C, and the OTA has moved VOUT by
* only SR times 2 ps by then.
.param near=2p

* clocks, phase I from the start
.param rise=0.1p gap=50p tedge=1n
vi ci 0 pwl(0 1 {tedge-gap-rise/2} 1 {tedge-gap+rise/2} 0)
vp cp 0 pwl(0 0 {tedge-rise/2} 0 {tedge+rise/2} 1)
vp3 cp3 0 pwl(0 0 {tedge-rise/2} 0 {tedge+rise/2} {damp})

* Keep roff / ron at 1e12, where ngspice's switch is still well behaved.
.model closed sw vt=0.5 vh=0 ron=0.1 roff=1e11

* inputs
vvin in 0 {vin}
vvos pos 0 {vos}

* sampling capacitor
s1 in left ci 0 closed
s2 right 0 ci 0 closed
s3 left 0 cp 0 closed
s4 right m cp 0 closed
c1 left right {c1}

* damping capacitor, shorted unless DAMP places it across C2
s5 top 0 ci 0 closed
s6 bottom 0 ci 0 closed
s7 top m cp3 0 closed
s8 bottom vout cp3 0 closed
c3 top bottom {c3}

* integrator and load
c2 m vout {c2}
cm m 0 {cm}
cl vout 0 {cl}

* one-pole OTA
bota 0 vout i=max(-im, min(im, gm*(v(pos) - v(m))))
rout vout 0 {1/gs}

* M floats in phase I, so its start is set here to where the OTA holds it after the previous phase P.
.ic v(vout)={previous} v(m)={vos - previous/a0}
.options reltol=1e-6
.tran {step} {tedge+run} 0 {step}

* figures, with the slew of a positive step
.meas tran vm0 find v(m) at={tedge+near}
.meas tran vs0 find v(vout) at={tedge+near}
.meas tran slew trig at={tedge} targ v(m) val={vos-vmax} rise=1
.meas tran vwindow find v(vout) at={tedge+window}
.meas tran vfinal find v(vout) at={tedge+run}
.end
