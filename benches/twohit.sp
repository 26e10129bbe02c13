* Two hits: a small hit after a large one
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
let q20000 = 20*tran2.qv1000
let q1300 = 1.3*tran2.qv1000
set q20000_s = "$&q20000"
set q1300_s = "$&q1300"

* 20000 e- alone: baseline shift after it
alterparam qv = $q20000_s
alterparam qv2 = 0
reset
save v(xch.csaout) v(out)
tran 1n 2.4u
set alone = $curplot
let full_alone = time[length(time) - 1] gt 2.4u*(1 - 1e-6)
meas tran v_500n find v(xch.csaout) at=600n
meas tran v_1u find v(xch.csaout) at=1.1u
meas tran v_2u find v(xch.csaout) at=2.1u
let shift_500n_e = abs(tran2.base - v_500n)/tran2.gain_uv_per_e*1e6
let shift_1u_e = abs(tran2.base - v_1u)/tran2.gain_uv_per_e*1e6
let shift_2u_e = abs(tran2.base - v_2u)/tran2.gain_uv_per_e*1e6

* 1300 e- at 0.5, 1 and 2 us after it
alterparam qv2 = $q1300_s
alterparam tinj2 = 600n
reset
* 2 ns in the three runs whose figure is whether OUT fires: the 1 ns print
* step, taken as TMAX, held them to 5600 points, most of them on a flat
* baseline, and at 2 ns their OUT peaks move by 0.06 %. The run above keeps 1 ns:
* its baseline shifts are differences of about 0.3 mV between two levels
* near 0.6 V, which 2 ns moved by 1.4 e- (docs/records/ci-speed.md).
tran 2n 1.2u
set at_500n = $curplot
let full_500n = time[length(time) - 1] gt 1.2u*(1 - 1e-6)
meas tran out_max_500n max v(out) from=610n to=900n
alterparam tinj2 = 1.1u
reset
tran 2n 1.7u
set at_1u = $curplot
let full_1u = time[length(time) - 1] gt 1.7u*(1 - 1e-6)
meas tran out_max_1u max v(out) from=1.11u to=1.4u
alterparam tinj2 = 2.1u
reset
tran 2n 2.7u
let full_2u = time[length(time) - 1] gt 2.7u*(1 - 1e-6)
meas tran out_max_2u max v(out) from=2.11u to=2.4u
let fires_500n = {$at_500n}.out_max_500n gt op1.half
let fires_1u = {$at_1u}.out_max_1u gt op1.half
let fires_2u = out_max_2u gt op1.half

* figures
* A run that stopped short proves nothing either way.
let ran = thr_ok and {$alone}.full_alone and {$at_500n}.full_500n and {$at_1u}.full_1u and full_2u
if ran eq 0
  echo "error: twohit: a run stopped short or the threshold search failed"
end
if ran
  let shift_500n_e = {$alone}.shift_500n_e
  let shift_1u_e = {$alone}.shift_1u_e
  let shift_2u_e = {$alone}.shift_2u_e
  print shift_500n_e shift_1u_e shift_2u_e fires_500n fires_1u fires_2u
end
.endc
.end
