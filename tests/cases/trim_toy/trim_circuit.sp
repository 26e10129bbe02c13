* Trim-flow stand-in bench
.param vthr=0.622 qv=0 b3=1 b2=0 b1=0 b0=0 tinj=100n tstop=1u

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6
iiref 0 iref 1u
vthr_src vthr 0 {vthr}
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}

* electrons: a falling step through 4.8 fF at tinj, held to the end
vinj inj 0 pwl(0 0 {tinj} 0 {tinj+1n} {-qv})
cinj inj in 4.8f

xch in out vdd vss iref vref vthr t3 t2 t1 t0 channel
