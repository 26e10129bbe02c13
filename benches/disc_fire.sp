* Discriminator fire delay on a 22 mV overdrive
.include ../spice/disc.spice

.param vdd=1.2 vthr=0.611 step=0.022 rsrc=10k tstep=50n
.options reltol=1e-4 method=gear

* supply and the threshold level on INN
vdd vdd 0 dc {vdd}
vthr inn 0 dc {vthr}

* VBND from a unit diode on a bench current, as the bias block makes it
ibnd vdd vbnd dc 0.6u
xbnd vbnd vbnd 0 0 sg13_lv_nmos w=1u l=2u

* DAC at mid-scale: 8 units into TA, 7 into TB, from a four-unit diode
idac dacbias 0 dc 160n
xdacd dacbias dacbias vdd vdd sg13_lv_pmos w=0.3u l=10u m=4
xdaca ta dacbias vdd vdd sg13_lv_pmos w=0.3u l=10u m=8
xdacb tb dacbias vdd vdd sg13_lv_pmos w=0.3u l=10u m=7

* wiring of TA and TB between the blocks of the drawn channel, as in
* stab.sp (1.35 and 1.8 fF, drawn as the smallest MIM), 5 fF on OUT
xwta ta 0 cap_cmim w=1.15u l=1.15u
xwtb tb 0 cap_cmim w=1.15u l=1.15u
xload out 0 cap_cmim w=1.83u l=1.83u

* input step from 22 mV under to 22 mV over the threshold, 1 ns edge
* The 10 kohm source stands for the amplifier's output impedance.
vsrc src 0 dc {vthr-step} pwl(0 {vthr-step} {tstep} {vthr-step} {tstep+1n} {vthr+step})
rsrc src inp {rsrc}

xdisc inp inn out vdd 0 vbnd ta tb disc

.control
tran 0.02n 100n
let half = v(vdd)/2
meas tran out_idle max v(out) from=10n to=50n
meas tran out_max max v(out) from=50n to=100n
let works = (out_idle lt half) and (out_max gt half)
print works
if works
  meas tran t_out when v(out)=half rise=1 from=50n
  let t_fire_ns = (t_out - 50.5e-9)*1e9
  print t_fire_ns
end
.endc
.end
