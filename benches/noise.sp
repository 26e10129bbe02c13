* Channel noise: ENC at the discriminator input
.include ../spice/channel.spice
.include fixture.spice

* channel and its 5 fF digital load
xch in out vdd 0 iref vref vthr t3 t2 t1 t0 channel
xload out 0 cap_cmim w=1.83u l=1.83u
.param vdd=1.2
.options reltol=1e-4

.include opcheck.spice
.include calibrate.spice

.control
* output noise at the discriminator input
alterparam qv = 0
reset
noise v(xch.csaout) vinj dec 20 100 10g 1
* every device's share, summed by the post script
print all > noise_totals.txt
let enc_unchecked = onoise_total/tran2.gain_uv_per_e*1e6
if tran1.op_ok and tran2.cal_ok
  let enc_e = enc_unchecked
  print enc_e
end
.endc
.end
