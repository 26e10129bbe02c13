* Trim search circuit
.include fixture.spice
.param tstop=90n

* channel and its 5 fF digital load
xch in out vdd 0 iref vref vthr t3 t2 t1 t0 channel
xload out 0 cap_cmim w=1.83u l=1.83u

* convergence aid, as in opcheck.spice
.nodeset v(in)=0.45 v(xch.csaout)=0.6 v(xch.xkrum.kf)=0.6 v(xch.xkrum.kg)=0.6 v(xch.xkrum.f)=0.75
.nodeset v(xch.xdisc.tail)=0.3 v(xch.ta)={vdd-0.45} v(xch.tb)={vdd-0.55}
.nodeset v(xch.xdisc.y)={vdd-0.1} v(xch.xdisc.w)=0 v(xch.xdisc.z)={vdd} v(out)=0
