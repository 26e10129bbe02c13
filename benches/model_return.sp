* Model fit: Krummenacher return current against the CSA output
.include ../spice/bias.spice
.include ../spice/krum.spice
.param vdd=1.2 vin=0.45 ileak=10n
.options reltol=1e-4 method=gear

* supply and the bias block on its bench reference
vdd vdd 0 dc {vdd}
iref vdd iref dc 0.5u
xbias iref vdd 0 vbp vbpb vbnk vbnd vbpd bias

* hold VREF, and IN at its level in the channel with the sensor's leakage
vref_s vref_src 0 dc 0.6
rvref vref_src vref 10k
vin in_src 0 dc {vin}
rin in_src in 100
ileak in 0 {ileak}

* drive OUT as the CSA output: its balance, then a step of 15 mV, later
* 150 mV, at 1 us
* HOLD rises with the step, as the discriminator fires on a hit.
vbal out_bal 0 dc 0.6
vstep out_src out_bal dc 0 pulse(0 15m 1u 1n 1n 10u 20u)
rout out_src out 1k
vhold hold_src 0 dc 0 pulse(0 {vdd} 1u 1n 1n 10u 20u)
rhold hold_src hold 1k

xk in out vref vdd 0 vbnk hold krum

* replicas of the tail (Ik) and of Mb (Ib_ref) at the pair's own voltages
xrep rep vbnk 0 0 sg13_lv_nmos w=0.8u l=5u
vrep rep 0 dc 0.3
xrepb vdd repbg repbs 0 sg13_lv_nmos w=1u l=1u
vrepbg repbg 0 dc 0.38
vrepbs repbs 0 dc 0.25

.control
* IN's level and the leakage, as the model run sets them
set vin_s = 0.42
set ileak_s = 10n
alterparam vin = $vin_s
alterparam ileak = $ileak_s
reset

* balance: OUT where the feedback supplies exactly the leakage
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
set out_bal_s = "$&out_bal"
alter vbal dc = $out_bal_s
op
let i_bal = i(vin)
let vtail = v(xk.tail)
let vfb = v(xk.fb)
set i_bal_s = "$&i_bal"
set vtail_s = "$&vtail"
set vfb_s = "$&vfb"
alter vrep dc = $vtail_s
alter vrepbs dc = $vtail_s
alter vrepbg dc = $vfb_s
op
let ik = -i(vrep)
let ib_ref = i(vrepbs)
set ik_s = "$&ik"
set ib_ref_s = "$&ib_ref"

* small step, inside the pair's linear range
save i(vin) v(xk.kf) v(xk.held) v(vdd)
tran 5n 2u
meas tran small_before avg i(vin) from=0.5u to=0.95u
meas tran small_after avg i(vin) from=1.3u to=1.7u
meas tran small_held min v(xk.held) from=1.1u to=1.7u
let return_small_na = (small_after - small_before)*1e9
set return_small_s = "$&return_small_na"
set small_held_s = "$&small_held"

* large step, the pair turned over
alter @vstep[pulse] = [ 0 150m 1u 1n 1n 10u 20u ]
tran 1n 2u
meas tran large_before avg i(vin) from=0.5u to=0.95u
meas tran large_after avg i(vin) from=1.3u to=1.7u
meas tran large_held min v(xk.held) from=1.1u to=1.7u
* lag of the return: the charge it falls short by over 400 ns, over its step
meas tran large_charge integ i(vin) from=1.0005u to=1.4005u
let lag_ns = (large_after*400n - large_charge)/(large_after - large_before)*1e9
meas tran kf_a find v(xk.kf) at=1.3u
meas tran kf_b find v(xk.kf) at=1.7u
let return_large_na = (large_after - large_before)*1e9
let return_small_na = $return_small_s
let small_held = $small_held_s
let kf_drift_mv = abs(kf_b - kf_a)*1e3
let out_bal = $out_bal_s
let i_bal = $i_bal_s
let ik_na = $ik_s*1e9
let ib_ref_na = $ib_ref_s*1e9
let held = small_held gt 0.9*v(vdd)[0] and large_held gt 0.9*v(vdd)[0]
let return_ok = abs(i_bal) lt 0.1e-9 and held and kf_drift_mv lt 5
print out_bal i_bal ik_na ib_ref_na return_small_na return_large_na lag_ns kf_drift_mv return_ok
.endc
.end
