* Time over threshold against charge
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
* one hit of each charge at 10 nA, VTHR from the charge scan
* A hit counts only if it ran its whole window, fired and ended low; the
* search above must have found VTHR.
setplot const
foreach charge 2000 3000 5000 7000 10000 14000 20000
  let q = $charge/1000*tran2.qv1000
  set q_s = "$&q"
  alterparam qv = $q_s
  reset
  save v(out) v(xch.csaout)
  tran 0.2n 1.1u
  set hit_run = $curplot
  let hit_end = time[length(time) - 1]
  meas tran hit_max max v(out) from=100n to=1.1u
  * OUT at the last point: a find at the stop time falls outside the run
  let hit_last = v(out)[length(time) - 1]
  let hit_ok = hit_end gt 1.1u*(1 - 1e-6) and hit_max gt op1.half and hit_last lt op1.half
  if hit_ok
    meas tran hit_rise when v(out)=op1.half rise=1 from=100n
    meas tran hit_fall when v(out)=op1.half fall=1 from=100n
    let tot_{$charge}_ns = (hit_fall - hit_rise)*1e9
  end

  * figure of this hit alone
  * (an if takes no {plot}.vector: let first)
  setplot const
  let hit_good = thr_ok and {$hit_run}.hit_ok
  if hit_good
    let tot_{$charge}_ns = {$hit_run}.tot_{$charge}_ns
    print tot_{$charge}_ns
  else
    echo "error: tot_charge: the $charge e- hit stopped short, did not fire or did not end"
  end
end
.endc
.end
