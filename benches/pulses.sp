* CSA pulses against charge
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
* The discriminator fires as in use: OUT holds the leakage compensation
* during the hit, and its kick shows at the CSA output. Every hit must run
* its whole window from the baseline that the check above proved.
setplot const
let pulses_ok = thr_ok
foreach charge 1000 2000 5000 10000 20000
  let q = $charge/1000*tran2.qv1000
  set q_s = "$&q"
  alterparam qv = $q_s
  reset
  save v(xch.csaout) v(out)
  tran 0.2n 1.1u
  set hit_run = $curplot
  let hit_end = time[length(time) - 1]
  meas tran hit_base avg v(xch.csaout) from=50n to=99n
  meas tran hit_max max v(xch.csaout) from=100n to=1.1u
  let hit_start = abs(v(xch.csaout)[0] - op1.base_op) lt 0.001
  let peak_{$charge}_mv = (hit_max - hit_base)*1e3
  * wrdata the CSA output for the datasheet's plot
  wrdata pulse_{$charge}.txt v(xch.csaout)

  * outcome of this hit alone (an if takes no {plot}.vector: let first)
  setplot const
  let hit_good = {$hit_run}.hit_end gt 1.1u*(1 - 1e-6) and {$hit_run}.hit_start
  if hit_good eq 0
    echo "error: pulses: the $charge e- hit stopped short or started off the baseline"
    let pulses_ok = 0
  end
  if pulses_ok
    let peak_{$charge}_mv = {$hit_run}.peak_{$charge}_mv
    print peak_{$charge}_mv
  end
end
.endc
.end
