* Channel test fixture
.param vref=0.6 iref=0.5u ileak=10n qv=0 tinj=100n vthr=0.8 qv2=0 tinj2=1.1u
.param b3=1 b2=0 b1=0 b0=0
.param ramp0=1 tramp=10u

* supply, reference and bias pins
* Each starts at ramp0 times its value and ramps in tramp: flat unless a
* start-up bench sets ramp0 to zero.
vdd vdd 0 dc {vdd} pwl(0 {ramp0*vdd} {tramp} {vdd})
iref vdd iref dc {iref} pwl(0 {ramp0*iref} {tramp} {iref})
vref vref 0 dc {vref} pwl(0 {ramp0*vref} {tramp} {vref})
vthr_src vthr 0 dc {vthr} pwl(0 {ramp0*vthr} {tramp} {vthr})
vt3 t3 0 dc {b3*vdd} pwl(0 {ramp0*b3*vdd} {tramp} {b3*vdd})
vt2 t2 0 dc {b2*vdd} pwl(0 {ramp0*b2*vdd} {tramp} {b2*vdd})
vt1 t1 0 dc {b1*vdd} pwl(0 {ramp0*b1*vdd} {tramp} {b1*vdd})
vt0 t0 0 dc {b0*vdd} pwl(0 {ramp0*b0*vdd} {tramp} {b0*vdd})

* sensor
csens in 0 80f
ileak in 0 {ileak}

* leakage shot noise
* An ideal current source is silent, so the noise current of a shorted 1 kohm
* is copied into IN, scaled to 2q*ileak. tc1 = 1/300.15 K makes R follow
* absolute temperature, so 4kT/R holds at every corner.
rnoise nz 0 1k tc1=3.3317e-3
vnoise nz 0 0
fnoise 0 in vnoise {sqrt(2*1.602177e-19*ileak*1k/(4*1.380649e-23*300.15))}

* charge injection
* A falling step through the injection capacitor puts electrons on IN; a
* second step of qv2 at tinj2 follows it in the two-hit bench. vinj_ac is
* its AC magnitude, the input of the noise and gain runs; a bench whose own
* probes must be the only AC excitation sets it to 0.
.param vinj_ac=1
vinj src 0 dc {qv+qv2} ac {vinj_ac} pwl(0 {qv+qv2} {tinj} {qv+qv2} {tinj+1n} {qv2} {tinj2} {qv2} {tinj2+1n} 0)
rinj src inj 50
xcinj inj in cap_cmim w=1.789u l=1.789u
