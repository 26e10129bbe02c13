* Operating-point check
* Every channel bench starts here: the operating point must be a settled one,
* or the bench prints no figure. op1 and tran1 hold its results.

* convergence aid
* At slow_cold the plain operating point fails and ngspice's transient
* fallback leaves the CSA output at the rail; a start near the baseline lets
* Newton converge. The settling check below still judges the result.
* Without a start for the discriminator, the first point of a VTHR sweep near
* the trip, or of a hit, took up to 1500 Newton iterations or gmin stepping;
* with its idle state (OUT low) it takes about 25.
.nodeset v(in)=0.45 v(xch.csaout)=0.6 v(xch.xkrum.kf)=0.6 v(xch.xkrum.kg)=0.6 v(xch.xkrum.f)=0.75
.nodeset v(xch.xdisc.tail)=0.3 v(xch.ta)={vdd-0.45} v(xch.tb)={vdd-0.55}
.nodeset v(xch.xdisc.y)={vdd-0.1} v(xch.xdisc.w)=0 v(xch.xdisc.z)={vdd} v(out)=0
.control
op
let base_op = v(xch.csaout)
* integrating pair balanced: its gates within 20 mV, a few sigma of offset
let pair_mv = abs(v(xch.xkrum.fa) - v(xch.xkrum.fb))*1e3
let half = v(vdd)/2

* settling from the operating point
save v(xch.csaout) v(xch.xkrum.kf) v(out) v(vdd) i(vdd)
* 100 ns: the figures are levels and means of a circuit at rest, and the 10 ns
* print step, as TMAX, held the run to 300 points where it takes 90
* (docs/records/ci-speed.md)
tran 100n 3u
meas tran base_settled avg v(xch.csaout) from=2u to=3u
meas tran kf_a find v(xch.xkrum.kf) at=1u
meas tran kf_b find v(xch.xkrum.kf) at=3u
meas tran out_idle max v(out) from=1u to=3u
let base_drift_mv = abs(base_settled - op1.base_op)*1e3
let kf_drift_mv_per_us = abs(kf_b - kf_a)/2*1e3
let op_ok = base_drift_mv lt 1 and kf_drift_mv_per_us lt 0.1 and op1.pair_mv lt 20 and out_idle lt op1.half
print op1.base_op op1.pair_mv base_drift_mv kf_drift_mv_per_us op_ok
.endc
