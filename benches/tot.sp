* Time over threshold against leakage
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
* 10000 e- at 10 nA, VTHR from the charge scan at 10 nA
let q10000 = 10*tran2.qv1000
set q_s = "$&q10000"
alterparam qv = $q_s
reset
* 0.5 ns: the 0.2 ns print step, taken as TMAX, held each run to 3000
* points; at 0.5 ns the edges are still set by the truncation error and time
* over threshold moves by 0.001 % (docs/records/ci-speed.md)
tran 0.5n 600n
set tot_leak = $curplot
let full_leak = time[length(time) - 1] gt 600n*(1 - 1e-6)
meas tran out_max_leak max v(out) from=100n to=600n
meas tran out_end_leak find v(out) at=600n
let ok_leak = full_leak and out_max_leak gt op1.half and out_end_leak lt op1.half
if ok_leak
  meas tran t_rise_leak when v(out)=op1.half rise=1 from=100n
  meas tran t_fall_leak when v(out)=op1.half fall=1 from=100n
  meas tran t_csa_rise when v(xch.csaout)=vthr_found rise=1 from=100n
  meas tran t_csa_fall when v(xch.csaout)=vthr_found fall=1 from=100n
  let tot_leak_ns = (t_fall_leak - t_rise_leak)*1e9
  let fire_delay_ns = (t_rise_leak - t_csa_rise)*1e9
  let release_delay_ns = (t_fall_leak - t_csa_fall)*1e9
  print tot_leak_ns fire_delay_ns release_delay_ns
end

* 10000 e- without leakage
alterparam ileak = 0
reset
tran 0.5n 600n
let full_dark = time[length(time) - 1] gt 600n*(1 - 1e-6)
meas tran out_max_dark max v(out) from=100n to=600n
meas tran out_end_dark find v(out) at=600n
let ok_dark = full_dark and out_max_dark gt op1.half and out_end_dark lt op1.half
if ok_dark
  meas tran t_rise_dark when v(out)=op1.half rise=1 from=100n
  meas tran t_fall_dark when v(out)=op1.half fall=1 from=100n
  let tot_dark_ns = (t_fall_dark - t_rise_dark)*1e9
  print tot_dark_ns
end

* figure
let ok_leak = {$tot_leak}.ok_leak
if thr_ok and ok_leak and ok_dark
  let leak_shift_pct = abs(tot_dark_ns - {$tot_leak}.tot_leak_ns)/{$tot_leak}.tot_leak_ns*100
  print leak_shift_pct
end
.endc
.end
