* Model check: time over threshold on the transistors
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
* VTHR, the hit in thousands of electrons, the leakage and the waveform's
* file, as the model run sets them
set vthr_s = 0.622
set kilo_e_s = 10
set ileak_s = 10n
set wave_s = model_hit_wave.txt

* the hit from its operating point
let q_hit = tran2.qv1000*$kilo_e_s
set q_s = "$&q_hit"
alterparam vthr = $vthr_s
alterparam qv = $q_s
alterparam ileak = $ileak_s
reset
save v(out) v(xch.csaout)
* 0.5 ns: the 0.2 ns print step, taken as TMAX, held the run to 4000 points;
* at 0.5 ns the edges are still set by the truncation error and time over
* threshold moves by 0.004 % (docs/records/ci-speed.md)
tran 0.5n 800n
wrdata $wave_s v(xch.csaout) v(out)
let full = time[length(time) - 1] gt 800n*(1 - 1e-6)
meas tran out_max max v(out) from=100n to=800n
meas tran out_start find v(out) at=100n
meas tran out_end find v(out) at=800n
let hit_ok = tran1.op_ok and tran2.cal_ok and full and out_start lt op1.half and out_max gt op1.half and out_end lt op1.half
print hit_ok tran2.electrons tran2.gain_uv_per_e
if hit_ok
  meas tran t_rise when v(out)=op1.half rise=1 from=100n
  meas tran t_fall when v(out)=op1.half fall=1 from=100n
  let tot_ns = (t_fall - t_rise)*1e9
  print tot_ns
end
.endc
.end
