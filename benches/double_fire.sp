* Double firing of hits with input noise
.include ../spice/channel.spice
.include fixture.spice

* channel and its 5 fF digital load
xch in out vdd 0 iref vref vthr t3 t2 t1 t0 channel
xload out 0 cap_cmim w=1.83u l=1.83u
.param vdd=1.2
.options reltol=1e-4 method=gear

* input noise current
* Gaussian values held for nstep, drawn from the run's seed (trrandom; trnoise
* cannot be seeded). nsig is sized below so that the CSA output noise equals
* the .noise figure of the noise bench in total, though not in spectrum: most
* of the CSA's own noise is series noise, which weighs high frequencies more.
* Off until then: one step of 1 s.
.param nsig=0 nstep=1
inz 0 in dc 0 ac 0 trrandom(2 {nstep} 0 {nsig} 0)

.include opcheck.spice
.include calibrate.spice
.include threshold.spice

.control
* output noise at the discriminator input, as the noise bench
alterparam qv = 0
reset
noise v(xch.csaout) vinj dec 20 100 10g 1
set noise_plot = $curplot
let out_rms = onoise_total

* transfer from the noise current to the CSA output
alter @vinj[acmag] = 0
alter @inz[acmag] = 1
ac dec 20 100 10g
let freq = real(frequency)
let points = length(freq)
let h2 = mag(v(xch.csaout))*mag(v(xch.csaout))

* noise steps of 1 ns: flat within 3 % to 100 MHz, over the CSA's band
* Held steps of sigma s and length ts have a one-sided density of
* 2 s^2 ts sinc^2(pi f ts); its integral with |H|^2 sets s.
let step = 1e-9
let arg = pi*freq*step
let shaped = h2*(sin(arg)/arg)*(sin(arg)/arg)
let strips = (freq[1,points - 1] - freq[0,points - 2])*(shaped[1,points - 1] + shaped[0,points - 2])/2
let area = mean(strips)*(points - 1)
let sigma = {$noise_plot}.out_rms/sqrt(2*step*area)
let noise_e_rms = {$noise_plot}.out_rms/tran2.gain_uv_per_e*1e6
let noise_sigma_na = sigma*1e9
print noise_e_rms noise_sigma_na
set sigma_s = "$&sigma"
set step_s = "$&step"

* two trains of 20 hits, 1 us apart after 2 us of noise alone
setplot const
let hits = 20
let spacing = 1u
let first = 2u
let df_level = op1.half
let df_ok = thr_ok
let charges = vector(2)
let charges[0] = 2000
let charges[1] = 10000
let pulses_max = vector(2)
let hits_double = vector(2)
let hits_missed = vector(2)
let noise_check = vector(2)
let train = 0
while train lt 2
  * staircase on the injection source: each falling edge is one hit
  alterparam nsig = $sigma_s
  alterparam nstep = $step_s
  reset
  let qv_hit = charges[train]/1000*tran2.qv1000
  let wave = vector(4*hits + 2)
  let wave[1] = hits*qv_hit
  let k = 0
  while k lt hits
    let wave[4*k + 2] = first + k*spacing
    let wave[4*k + 3] = (hits - k)*qv_hit
    let wave[4*k + 4] = first + k*spacing + 1n
    let wave[4*k + 5] = (hits - k - 1)*qv_hit
    let k = k + 1
  end
  let top = hits*qv_hit
  alter vinj dc = $&top
  alter @vinj[pwl] = wave
  let stop = first + hits*spacing
  set stop_s = "$&stop"
  tran 1n $stop_s
  set train_plot = $curplot

  * the run and its noise
  let ran = time[length(time) - 1] gt stop*(1 - 1e-6)
  let quiet = (time gt 0.5u)*(time lt first)
  let base_quiet = mean(v(xch.csaout)*quiet)/mean(quiet)
  let rms_quiet = sqrt(mean((v(xch.csaout) - base_quiet)*(v(xch.csaout) - base_quiet)*quiet)/mean(quiet))

  * rising edges of OUT in each hit's window, from 10 ns before its edge
  let count = length(time)
  let high = v(out) gt df_level
  let rises = high[1,count - 1] gt high[0,count - 2]
  let rise_time = time[1,count - 1]
  let most = 0
  let double = 0
  let missed = 0
  let k = 0
  while k lt hits
    let start = first + k*spacing - 10n
    let inside = (rise_time ge start)*(rise_time lt start + spacing)
    let n_hit = floor(mean(rises*inside)*(count - 1) + 0.5)
    if n_hit gt most
      let most = n_hit
    end
    if n_hit gt 1
      let double = double + 1
    end
    if n_hit lt 1
      let missed = missed + 1
    end
    let k = k + 1
  end
  let pulses_now = most
  let double_now = double
  let missed_now = missed
  let ran_now = ran
  let rms_now = rms_quiet

  setplot const
  let pulses_max[train] = {$train_plot}.pulses_now
  let hits_double[train] = {$train_plot}.double_now
  let hits_missed[train] = {$train_plot}.missed_now
  let noise_check[train] = {$train_plot}.rms_now/tran2.gain_uv_per_e*1e6
  let ran_train = {$train_plot}.ran_now
  if ran_train eq 0
    echo "error: double firing: a train stopped short"
    let df_ok = 0
  end
  destroy $train_plot
  let train = train + 1
end

* figures
if df_ok
  let pulses_max_2000 = pulses_max[0]
  let hits_double_2000 = hits_double[0]
  let hits_missed_2000 = hits_missed[0]
  let pulses_max_10000 = pulses_max[1]
  let hits_double_10000 = hits_double[1]
  let hits_missed_10000 = hits_missed[1]
  let noise_check_e = noise_check[0]
  print noise_check_e
  print pulses_max_2000 hits_double_2000 hits_missed_2000
  print pulses_max_10000 hits_double_10000 hits_missed_10000
end
.endc
.end
