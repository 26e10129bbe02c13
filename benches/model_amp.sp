* Model fit: amplifier gain, rise, baseline and noise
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
* 1000 e- pulse of the calibration, discriminator quiet
setplot tran2
wrdata model_amp_pulse.txt v(xch.csaout) i(vinj)
let amp_ok = tran1.op_ok and tran2.cal_ok
let in_10n = op1.v(in)
let base_10n = op1.base_op
print tran2.electrons amp_ok in_10n base_10n

* transfer and output noise at the discriminator input
alterparam qv = 0
reset
ac dec 20 100 10g
wrdata model_amp_ac.txt vm(xch.csaout)
noise v(xch.csaout) vinj dec 20 100 10g 1
setplot previous
wrdata model_amp_noise.txt onoise_spectrum

* operating point without leakage
alterparam ileak = 0
reset
op
let in_0n = v(in)
let base_0n = v(xch.csaout)
print in_0n base_0n
.endc
.end
