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
.include threshold.spice

.control
* charges, VTHR at 1000 e- from the charge scan
let q2000 = 2*tran2.qv1000
let q500 = 0.5*tran2.qv1000
set q2000_s = "$&q2000"
set q500_s = "$&q500"

* 2000 e- hit
alterparam qv = $q2000_s
reset
* 0.5 ns: the 0.1 ns print step, taken as TMAX, held each hit to 3000 points;
* at 0.5 ns the edges are still set by the truncation error and t_fire moves
* by 0.2 % (docs/records/ci-speed.md)
tran 0.5n 300n
set hit_2000 = $curplot
let full_2000 = time[length(time) - 1] gt 300n*(1 - 1e-6)
meas tran out_max_2000 max v(out) from=100n to=300n
let fired_2000 = out_max_2000 gt op1.half
if fired_2000
  meas tran t_out_rise when v(out)=op1.half rise=1 from=100n
  meas tran t_csa_rise when v(xch.csaout)=vthr_found rise=1 from=100n
  meas tran t_csa_fall when v(xch.csaout)=vthr_found fall=1 from=100n
  meas tran t_out_fall when v(out)=op1.half fall=1 from=100n
  let fire_delay_ns = (t_out_rise - t_csa_rise)*1e9
  let release_delay_ns = (t_out_fall - t_csa_fall)*1e9
  print fire_delay_ns release_delay_ns
end

* 500 e- hit
alterparam qv = $q500_s
reset
tran 0.5n 300n
let full_500 = time[length(time) - 1] gt 300n*(1 - 1e-6)
meas tran out_max_500 max v(out) from=100n to=300n
let fired_500 = out_max_500 gt op1.half

* figures
* A run that stopped short proves nothing either way.
let fired_2000 = {$hit_2000}.fired_2000
let ran = thr_ok and {$hit_2000}.full_2000 and full_500
if ran eq 0
  echo "error: hit: a run stopped short or the threshold search failed"
end
let works = ran and fired_2000 and (fired_500 eq 0)
print works
if ran and fired_2000
  let t_fire_ns = ({$hit_2000}.t_out_rise - 100.5e-9)*1e9
  print t_fire_ns
end
.endc
.end
