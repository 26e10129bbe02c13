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
set at_2u = $curplot
let full_2u = time[length(time) - 1] gt 2.7u*(1 - 1e-6)
meas tran out_max_2u max v(out) from=2.11u to=2.4u
let fires_500n = {$at_500n}.out_max_500n gt op1.half
let fires_1u = {$at_1u}.out_max_1u gt op1.half
let fires_2u = out_max_2u gt op1.half

* 10000 e- alone, at 10 nA and without leakage: the undershoot within 1 us
* after OUT falls, against the baseline of the same run; then 1300 e- 50 ns
* after OUT falls, which must fire. Results go to variables, which outlive
* the runs' plots.
let q10000 = 10*tran2.qv1000
set q10000_s = "$&q10000"
set big_fell = 0
foreach leak 10n 0
  alterparam ileak = $leak
  alterparam qv = $q10000_s
  alterparam qv2 = 0
  alterparam tinj2 = 2u
  reset
  tran 0.5n 1.45u 0 1n
  meas tran base_pre avg v(xch.csaout) from=50n to=99n
  meas tran out_max_big max v(out) from=100n to=1.45u
  meas tran out_end_big find v(out) at=1.45u
  let full_big = time[length(time) - 1] gt 1.45u*(1 - 1e-6)
  let fell = full_big and out_max_big gt op1.half and out_end_big lt op1.half
  set refire_$leak = 0
  if fell
    let fell_count = $big_fell + 1
    set big_fell = "$&fell_count"
    meas tran t_fall_big when v(out)=op1.half fall=1 from=100n
    let t_look = t_fall_big + 1u
    let t_next = t_fall_big + 50n
    let t_win = t_next + 150n
    set t_fall_s = "$&t_fall_big"
    set t_look_s = "$&t_look"
    set t_next_s = "$&t_next"
    set t_win_s = "$&t_win"
    meas tran dip_min min v(xch.csaout) from=$t_fall_s to=$t_look_s
    let undershoot = (base_pre - dip_min)/tran2.gain_uv_per_e*1e6
    set undershoot_$leak = "$&undershoot"
    alterparam qv2 = $q1300_s
    alterparam tinj2 = $t_next_s
    reset
    tran 0.5n 1u 0 1n
    meas tran out_low_next find v(out) at=$t_next_s
    meas tran out_max_next max v(out) from=$t_next_s to=$t_win_s
    let full_next = time[length(time) - 1] gt 1u*(1 - 1e-6)
    let refire = full_next and out_low_next lt op1.half and out_max_next gt op1.half
    set refire_$leak = "$&refire"
  end
end

* figures
* A run that stopped short proves nothing either way.
let ran = thr_ok and {$alone}.full_alone and {$at_500n}.full_500n and {$at_1u}.full_1u and {$at_2u}.full_2u
if ran eq 0
  echo "error: twohit: a run stopped short or the threshold search failed"
end
if $big_fell lt 2
  echo "error: twohit: a 10000 e- hit did not fire and fall back within its run, or its run stopped short"
end
if ran
  let shift_500n_e = {$alone}.shift_500n_e
  let shift_1u_e = {$alone}.shift_1u_e
  let shift_2u_e = {$alone}.shift_2u_e
  let fires_500n = {$at_2u}.fires_500n
  let fires_1u = {$at_2u}.fires_1u
  let fires_2u = {$at_2u}.fires_2u
  print shift_500n_e shift_1u_e shift_2u_e fires_500n fires_1u fires_2u
end
if ran and $big_fell eq 2
  let undershoot_10n_e = $undershoot_10n
  let undershoot_0n_e = $undershoot_0
  let undershoot_e = undershoot_10n_e*(undershoot_10n_e ge undershoot_0n_e) + undershoot_0n_e*(undershoot_0n_e gt undershoot_10n_e)
  let refire_10n = $refire_10n
  let refire_0n = $refire_0
  let refire = refire_10n and refire_0n
  print undershoot_10n_e undershoot_0n_e undershoot_e refire_10n refire_0n refire
end
.endc
.end
