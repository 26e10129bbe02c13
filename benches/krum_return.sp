* Krummenacher feedback: return current into IN with OUT 50 mV over its balance
.param vdd=1.2

* feed the supply through its wiring
vsupply supply 0 dc {vdd}
rsupply supply vdd 10

* make VBNK as the bias block does: 25 tail units on 0.6 uA
ibnk vdd vbnk dc 0.6u
xbnk vbnk vbnk 0 0 sg13_lv_nmos w=1u l=5u m=25

* hold VREF and IN near their channel levels
* IN is the CSA's virtual ground, about 0.42 to 0.49 V over the corners.
vref_s vref_src 0 dc 0.6
rvref vref_src vref 10k
vin in_src 0 dc 0.45
rin in_src in 100

* drive OUT as the CSA output: its balance, then a 50 mV step at 1 us
* HOLD rises with the step, as the discriminator fires on a hit.
vbal out_bal 0 dc 0.6
vstep out_src out_bal dc 0 pulse(0 50m 1u 1n 1n 10u 20u)
rout out_src out 1k
vhold hold_src 0 dc 0 pulse(0 {vdd} 1u 1n 1n 10u 20u)
rhold hold_src hold 1k

xk in out vref vdd 0 vbnk hold krum
.options reltol=1e-4 method=gear

.control
* find the balance: OUT where no net current flows into IN
let lo = 0.5
let hi = 0.7
let n = 0
while n lt 36
  let mid = (lo + hi)/2
  alter vbal dc = $&mid
  op
  if i(vin) gt 0
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let out_bal = (lo + hi)/2
alter vbal dc = $&out_bal
op
let i_bal = i(vin)
let kf_bal = v(xk.kf)
set out_bal_s = "$&out_bal"
set i_bal_s = "$&i_bal"
set kf_bal_s = "$&kf_bal"

* step OUT by 50 mV with HOLD high; the hold keeps KF
save i(vin) v(xk.kf) v(xk.held) v(vdd)
tran 5n 3u
meas tran i_before avg i(vin) from=0.5u to=0.95u
meas tran i_after avg i(vin) from=1.2u to=1.6u
meas tran kf_a find v(xk.kf) at=1.2u
meas tran kf_b find v(xk.kf) at=1.6u
meas tran held_min min v(xk.held) from=1.1u to=1.6u
let return_na = (i_after - i_before)*1e9
let kf_drift_mv = abs(kf_b - kf_a)*1e3
let out_bal = $out_bal_s
let i_bal = $i_bal_s
let kf_bal = $kf_bal_s
let offset_mv = (out_bal - 0.6)*1e3
let ok = abs(i_bal) lt 0.1e-9 and held_min gt 0.9*v(vdd)[0] and kf_drift_mv lt 5
print out_bal i_bal kf_bal i_before i_after kf_drift_mv held_min ok
if ok
  print return_na offset_mv
end
.endc
.end
