* Trim search circuit
.include fixture.spice
.param tstop=90n

* channel and its 5 fF digital load
xch in out vdd 0 iref vref vthr t3 t2 t1 t0 channel
xload out 0 cap_cmim w=1.83u l=1.83u

* convergence aid, as in opcheck.spice: flat names of the drawn channel, then the schematic's
.nodeset v(in)=0.45 v(xch.xkrum_kf)=0.6 v(xch.xkrum_kg)=0.6 v(xch.xkrum_f)=0.75 v(xch.xkrum.kf)=0.6 v(xch.xkrum.kg)=0.6 v(xch.xkrum.f)=0.75
.nodeset v(xch.csaout)=0.6 v(xch.ta)={vdd-0.45} v(xch.tb)={vdd-0.55} v(xch.xdisc_tail)=0.3 v(xch.xdisc.tail)=0.3
.nodeset v(out)=0 v(xch.xdisc_y)=1.1 v(xch.xdisc_w)=0 v(xch.xdisc_z)=1.2 v(xch.xdisc.y)=1.1 v(xch.xdisc.w)=0 v(xch.xdisc.z)=1.2
