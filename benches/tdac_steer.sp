* Trim DAC: current steered into TA against TB at each code
.param vdd=1.2

* feed the supply through its wiring
vsupply supply 0 dc {vdd}
rsupply supply vdd 10

* sink the bias line's current
* The bias block sinks 130 to 180 nA out of VBPD in the channel, about four units.
iline vbpd 0 dc 160n

* hold the load nodes near their channel level
* The discriminator's load holds TA and TB about 0.4 to 0.5 V under the
* supply in the channel. Here each is held through 1 kohm.
vta ta_hold 0 dc {vdd-0.45}
rta ta_hold ta 1k
vtb tb_hold 0 dc {vdd-0.40}
rtb tb_hold tb 1k

* count the code from 0 to 15, 2 us a code
vt0 t0_source 0 pulse(0 {vdd} 2u 1n 1n {2u-1n} 4u)
vt1 t1_source 0 pulse(0 {vdd} 4u 1n 1n {4u-1n} 8u)
vt2 t2_source 0 pulse(0 {vdd} 8u 1n 1n {8u-1n} 16u)
vt3 t3_source 0 pulse(0 {vdd} 16u 1n 1n {16u-1n} 32u)
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k

xdac t3 t2 t1 t0 ta tb vdd 0 vbpd tdac
.options reltol=1e-4 method=gear

.control
save i(vta) i(vtb) v(vbpd)
tran 5n 32u

* average each code's last quarter
let into_ta = vector(16)
let into_tb = vector(16)
let code = 0
while code lt 16
  let t_from = (code + 0.75)*2e-6
  let t_to = (code + 1)*2e-6 - 10e-9
  meas tran ia avg i(vta) from=$&t_from to=$&t_to
  meas tran ib avg i(vtb) from=$&t_from to=$&t_to
  let into_ta[code] = ia
  let into_tb[code] = ib
  let code = code + 1
end

* take the linearity of TA less TB
let steered = into_ta - into_tb
let span = steered[15] - steered[0]
let lsb = span/15
let steps = steered[1,15] - steered[0,14]
let dnl = steps/lsb - 1
print steered dnl
let dnl_max_lsb = vecmax(abs(dnl))
let unit_na = lsb/2*1e9
let full_scale_na = (into_ta[15] + into_tb[15])*1e9
let monotonic = vecmin(steps/lsb) gt 0
print unit_na full_scale_na monotonic dnl_max_lsb
.endc
.end
