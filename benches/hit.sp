* Channel hit: 2000 e- fires, 500 e- does not
.include ../spice/channel.spice
.include fixture.spice

* channel and its 5 fF digital load
xch in out vdd 0 iref vref vthr t3 t2 t1 t0 channel
xload out 0 cap_cmim w=1.83u l=1.83u
.param vdd=1.2
.options reltol=1e-4 method=gear

.include opcheck.spice
.include calibrate.spice

.control
* threshold at 1000 e-
let q2000 = 2*tran2.qv1000
let q500 = 0.5*tran2.qv1000
set vthr_s = "$&tran2.vthr_1000"
set q2000_s = "$&q2000"
set q500_s = "$&q500"

* 2000 e- hit
alterparam vthr = $vthr_s
alterparam qv = $q2000_s
reset
tran 0.1n 300n
meas tran out_max_2000 max v(out) from=100n to=300n
let fired_2000 = out_max_2000 gt op1.half
if fired_2000
  meas tran t_out_rise when v(out)=op1.half rise=1 from=100n
  meas tran t_csa_rise when v(xch.csaout)=tran2.vthr_1000 rise=1 from=100n
  meas tran t_csa_fall when v(xch.csaout)=tran2.vthr_1000 fall=1 from=100n
  meas tran t_out_fall when v(out)=op1.half fall=1 from=100n
  let fire_delay_ns = (t_out_rise - t_csa_rise)*1e9
  let release_delay_ns = (t_out_fall - t_csa_fall)*1e9
  print fire_delay_ns release_delay_ns
end

* 500 e- hit
alterparam qv = $q500_s
reset
tran 0.1n 300n
meas tran out_max_500 max v(out) from=100n to=300n
let fired_500 = out_max_500 gt op1.half

* figures
let works = tran1.op_ok and tran3.fired_2000 and (fired_500 eq 0)
print works
if tran1.op_ok and tran3.fired_2000
  let t_fire_ns = (tran3.t_out_rise - 100.5e-9)*1e9
  print t_fire_ns
end
.endc
.end
