* Injection calibration
* A nominal 1000 e- hit: its true charge from the injection current scales
* every later hit, and its peak gives the gain. tran2 holds the results.
.control
* discriminator held quiet
* A discriminator that fires kicks the CSA output up by several mV, which
* would read as gain, so VTHR sits 0.1 V over the baseline for this hit.
let vthr_deck = @vthr_src[dc]
let vthr_cal = op1.base_op + 0.1
let tinj_deck = @vinj[pwl]
let tinj_deck = tinj_deck[2]
set vthr_deck_s = "$&vthr_deck"
set vthr_cal_s = "$&vthr_cal"
set tinj_deck_s = "$&tinj_deck"
alterparam vthr = $vthr_cal_s
alterparam qv = 0.0333
alterparam tinj = 10n
reset
save v(xch.csaout) v(out) i(vinj)
* 0.5 ns: with no TMAX the 0.2 ns print step held the run to 1050 points;
* at 0.5 ns the charge integrated from i(vinj) moves by 0.01 %, at 1 ns by 1 %
* (docs/records/ci-speed.md)
tran 0.5n 210n

* charge until IN has settled back
meas tran base avg v(xch.csaout) from=0 to=9n
meas tran qinj integ i(vinj) from=9n to=210n
meas tran peak max v(xch.csaout) from=10n to=210n
meas tran out_cal max v(out) from=10n to=210n
let cal_end = time[length(time) - 1]
let cal_ok = out_cal lt op1.half and cal_end gt 210n*(1 - 1e-6)
let electrons = abs(qinj)/1.602177e-19
let qv1000 = 0.0333*1000/electrons
let step1000 = (peak - base)*1000/electrons
let gain_uv_per_e = step1000/1000*1e6
let vthr_1000 = base + step1000
print electrons gain_uv_per_e cal_ok

* the deck's own VTHR and injection time for what follows
alterparam vthr = $vthr_deck_s
alterparam tinj = $tinj_deck_s
.endc
