* Channel start-up from a supply ramp
.include ../spice/channel.spice
.include fixture.spice

* channel and its 5 fF digital load
xch in out vdd 0 iref vref vthr t3 t2 t1 t0 channel
xload out 0 cap_cmim w=1.83u l=1.83u
.param vdd=1.2
.options reltol=1e-4 method=gear

.include opcheck.spice

.control
* 10 us ramp from all nodes at zero
alterparam ramp0 = 0
reset
save v(xch.csaout) v(xch.xkrum.kf) v(vdd)
* TMAX 50 ns: at 100 ns the run stopped at fast_cold with 'timestep too
* small' on IREF at 21.6 us (docs/design-notes.md)
tran 20n 400u 0 50n uic
let err_csa = abs(v(xch.csaout) - op1.base_op)
let err_kf = abs(v(xch.xkrum.kf) - tran1.kf_b)
let err_mv = (err_csa + err_kf + abs(err_csa - err_kf))/2*1e3
meas tran err_end find err_mv at=399u
meas tran err_peak max err_mv from=0 to=399u
print err_end err_peak
if tran1.op_ok and err_end lt 2 and err_peak gt 2
  meas tran t_settle when err_mv=2 fall=last
  let settle_us = t_settle*1e6
  print settle_us
end
.endc
.end
