* CSA alone: closed-loop charge gain
.param vdd=1.2

* feed the supply through its wiring
vsupply supply 0 dc {vdd}
rsupply supply vdd 10

* make VBP and VBPB as the bias block does: PMOS diodes on their currents
* 14 load units carry 8 uA, so one unit's diode takes 8/14 uA; the booster
* unit takes 0.6 uA.
xdp vbp vbp vdd vdd sg13_lv_pmos w=1u l=2u
idp vbp 0 dc 0.571u
xdb vbpb vbpb vdd vdd sg13_lv_pmos w=2u l=2u
idb vbpb 0 dc 0.6u

* hold IN through 1 Gohm from a bias found below; the sensor on IN
vbias in_src 0 dc 0.42
rbias in_src in 1g
csens in 0 80f

* inject 1000 e- at 100 ns through 10 fF with a 1 ns edge
.param qv={1000*1.602177e-19/10f}
vinj inj_src 0 dc {qv} pwl(0 {qv} 100n {qv} 101n 0)
rinj inj_src inj 50
cinj inj in 10f

* load OUT as in the channel: wire, discriminator and follower gates
cload out 0 15f

xa in out vdd 0 vbp vbpb out bo bo csa
.options reltol=1e-4 method=gear

.control
* find the input bias that puts OUT at its 0.6 V channel baseline
let lo = 0.3
let hi = 0.6
let n = 0
while n lt 40
  let mid = (lo + hi)/2
  alter vbias dc = $&mid
  op
  if v(out) gt 0.6
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
let vin_bias = (lo + hi)/2
set vin_s = "$&vin_bias"
alter vbias dc = $vin_s
op
let out_op = v(out)
set out_s = "$&out_op"

* hit and its output step
tran 0.1n 400n
meas tran out_before avg v(out) from=80n to=99n
meas tran out_after avg v(out) from=290n to=310n
let level10 = out_before + 0.1*(out_after - out_before)
let level90 = out_before + 0.9*(out_after - out_before)
meas tran t10 when v(out)=$&level10 rise=1 from=100n
meas tran t90 when v(out)=$&level90 rise=1 from=100n
let vin_bias = $vin_s
let out_op = $out_s
let gain_uv_e = (out_after - out_before)/1000*1e6
let rise_ns = (t90 - t10)*1e9
let ok = abs(out_op - 0.6) lt 1e-3
print vin_bias out_op out_before out_after rise_ns ok
if ok
  print gain_uv_e
end
.endc
.end
