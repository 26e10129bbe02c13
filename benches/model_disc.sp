* Model fit: discriminator offset, fire and release delays against slope
.include ../spice/bias.spice
.include ../spice/disc.spice
.include ../spice/tdac.spice
.param vdd=1.2 vthr=0.622 rsrc=10k
.options reltol=1e-4 method=gear

* supply, bias block on its bench reference, trim code 8
vdd vdd 0 dc {vdd}
iref vdd iref dc 0.5u
xbias iref vdd 0 vbp vbpb vbnk vbnd vbpd bias
vt3 t3 0 dc {vdd}
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0
xtdac t3 t2 t1 t0 ta tb vdd 0 vbpd tdac

* threshold on INN; INP from the amplifier's output impedance
* Four pulses 200 mV high from 22 mV under the threshold, rising at 0.5, 2,
* 8 and 30 mV/ns. Each falls at 1.5 mV/ns to 30 mV over the threshold,
* then at 0.1, 0.3, 1 and 3 mV/ns through it.
vthr inn 0 dc {vthr}
vsrc src 0 dc {vthr-0.022} pwl(
+ 0 {vthr-0.022}
+ 100n {vthr-0.022} 500n {vthr+0.178} 520n {vthr+0.178} 618.667n {vthr+0.03} 1138.67n {vthr-0.022}
+ 1300n {vthr-0.022} 1400n {vthr+0.178} 1420n {vthr+0.178} 1518.67n {vthr+0.03} 1692n {vthr-0.022}
+ 1800n {vthr-0.022} 1825n {vthr+0.178} 1845n {vthr+0.178} 1943.67n {vthr+0.03} 1995.67n {vthr-0.022}
+ 2100n {vthr-0.022} 2106.67n {vthr+0.178} 2126.67n {vthr+0.178} 2225.33n {vthr+0.03} 2242.67n {vthr-0.022}
+ 2400n {vthr-0.022})
rsrc src inp {rsrc}

xdisc inp inn out vdd 0 vbnd ta tb disc

* its 5 fF digital load
xload out 0 cap_cmim w=1.83u l=1.83u

.control
* VTHR as the model run sets it
set vthr_s = 0.622
alterparam vthr = $vthr_s
reset

* static trips at codes 0, 15 and 8: INP where OUT crosses VDD/2
op
let vfull = v(vdd)
let half = vfull/2
set vfull_s = "$&vfull"
set half_s = "$&half"
let sweep_lo = @vthr[dc] - 0.06
let sweep_hi = @vthr[dc] + 0.06
set sweep_s = "$&sweep_lo $&sweep_hi 0.2m"
alter vt3 dc = 0
dc vsrc $sweep_s
meas dc trip0 when v(out)=$half_s cross=1
set trip0_s = "$&trip0"
alter vt3 dc = $vfull_s
alter vt2 dc = $vfull_s
alter vt1 dc = $vfull_s
alter vt0 dc = $vfull_s
dc vsrc $sweep_s
meas dc trip15 when v(out)=$half_s cross=1
set trip15_s = "$&trip15"
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
dc vsrc $sweep_s
meas dc trip when v(out)=$half_s cross=1
let offset_mv = (trip - @vthr[dc])*1e3
let trim_step_mv = ($trip15_s - $trip0_s)/15*1e3
set offset_s = "$&offset_mv"
set trim_step_s = "$&trim_step_mv"

* delays of the four pulses
* 0.5 ns: the 0.2 ns print step, taken as TMAX, held the run to 12000 points;
* at 0.5 ns the edges are still set by the truncation error and the delays
* move by at most 0.3 % (docs/records/ci-speed.md)
tran 0.5n 2400n
let half = $half_s
let level = @vthr[dc] + $offset_s*1e-3
meas tran in_r1 when v(inp)=level rise=1
meas tran out_r1 when v(out)=half rise=1
meas tran in_f1 when v(inp)=level fall=1
meas tran out_f1 when v(out)=half fall=1
meas tran in_r2 when v(inp)=level rise=2
meas tran out_r2 when v(out)=half rise=2
meas tran in_f2 when v(inp)=level fall=2
meas tran out_f2 when v(out)=half fall=2
meas tran in_r3 when v(inp)=level rise=3
meas tran out_r3 when v(out)=half rise=3
meas tran in_f3 when v(inp)=level fall=3
meas tran out_f3 when v(out)=half fall=3
meas tran in_r4 when v(inp)=level rise=4
meas tran out_r4 when v(out)=half rise=4
meas tran in_f4 when v(inp)=level fall=4
meas tran out_f4 when v(out)=half fall=4
meas tran out_end find v(out) at=2390n
let full = time[length(time) - 1] gt 2400n*(1 - 1e-6)
let offset_mv = $offset_s
let trim_step_mv = $trim_step_s
let fire1_ns = (out_r1 - in_r1)*1e9
let fire2_ns = (out_r2 - in_r2)*1e9
let fire3_ns = (out_r3 - in_r3)*1e9
let fire4_ns = (out_r4 - in_r4)*1e9
let release1_ns = (out_f1 - in_f1)*1e9
let release2_ns = (out_f2 - in_f2)*1e9
let release3_ns = (out_f3 - in_f3)*1e9
let release4_ns = (out_f4 - in_f4)*1e9
let disc_ok = full and out_end lt half
print offset_mv trim_step_mv disc_ok
print fire1_ns fire2_ns fire3_ns fire4_ns
print release1_ns release2_ns release3_ns release4_ns
.endc
.end
