* Global threshold from a charge scan
* VTHR is bisected until a hit of 1000 e- (true charge, from the calibration)
* just fires at the deck's trim code, between half and one and a half times
* its DC step over the baseline. The charge threshold at the VTHR found is
* then bisected as a check. Each run fires if the maximum of OUT over its
* window passes VDD/2, taken afresh from that run's own plot; a run that
* stops short or starts off the operating point ends the search, except that
* a trial whose operating point ngspice cannot find is run once more 2 uV
* higher: at ss, 0 C, 1.32 V ngspice found no operating point at exactly
* VTHR = 0.621914 V and converged 1 uV to either side (design-notes). The const
* plot holds vthr_found (V), thr_found_e (e-) and thr_ok; the deck's VTHR
* is left at vthr_found and its injection time at the one that
* calibrate.spice kept in tinj_deck_s.
* Each trial drives VTHR and the injection by alter, with no reset: a reset
* re-reads the extracted channel (about 0.35 s, a third of a trial), and the
* sources' waveforms are those of the deck's parameters, read once at unit
* charge and VTHR and scaled. The parameters are still set as before, so the
* deck that follows finds them as it did.
.control
* search state
setplot const
let thr_ok = tran1.op_ok and tran2.cal_ok
let thr_v_fire = tran2.base + 0.5*tran2.step1000
let thr_v_quiet = tran2.base + 1.5*tran2.step1000
let thr_e_fire = 1050
let thr_e_quiet = 950
let thr_level = op1.half
let thr_base = op1.base_op
let vthr_found = 0
let thr_found_e = 0

* hits at 10 ns: each run starts at its operating point
alterparam tinj = 10n

* the two sources' waveforms at unit charge and VTHR, for alter to scale
alterparam qv = 1
alterparam vthr = 1
reset
setplot const
let thr_inj_dc = @vinj[dc]
let thr_inj_wave = @vinj[pwl]
let thr_vthr_wave = @vthr_src[pwl]
let thr_inj_odd = vector(length(thr_inj_wave)) - 2*floor(vector(length(thr_inj_wave))/2)
let thr_vthr_odd = vector(length(thr_vthr_wave)) - 2*floor(vector(length(thr_vthr_wave))/2)
if abs(thr_inj_dc - 1) gt 1e-12
  echo "error: threshold search: a second hit (qv2) is set, so the injection does not scale with qv"
  let thr_ok = 0
end

* 2 bracket checks and 9 steps on VTHR, then 2 and 4 on the charge
let thr_trial = 0
let thr_nudge = 0
while thr_trial lt 17
  let thr_v = (thr_v_fire + thr_v_quiet)/2
  let thr_e = 1000
  if thr_trial eq 0
    let thr_v = thr_v_quiet
  end
  if thr_trial eq 1
    let thr_v = thr_v_fire
  end
  if thr_trial gt 10
    let thr_v = vthr_found
    let thr_e = (thr_e_fire + thr_e_quiet)/2
  end
  if thr_trial eq 11
    let thr_e = thr_e_fire
  end
  if thr_trial eq 12
    let thr_e = thr_e_quiet
  end
  let thr_qv = thr_e/1000*tran2.qv1000
  let thr_v = thr_v + thr_nudge
  set thr_v_s = "$&thr_v"
  set thr_qv_s = "$&thr_qv"
  alterparam vthr = $thr_v_s
  alterparam qv = $thr_qv_s
  * the waveforms from the same printed values as the DC ones, so that both agree
  let thr_wave = thr_vthr_wave*(1 - thr_vthr_odd) + thr_vthr_wave*thr_vthr_odd*$thr_v_s
  alter vthr_src dc = $thr_v_s
  alter @vthr_src[pwl] = thr_wave
  let thr_wave = thr_inj_wave*(1 - thr_inj_odd) + thr_inj_wave*thr_inj_odd*$thr_qv_s
  alter vinj dc = $thr_qv_s
  alter @vinj[pwl] = thr_wave
  * 1 ns: with no TMAX the 0.2 ns print step held each run to 450 points;
  * the firing runs are still set by the truncation error (about 160 points)
  * and the quiet ones take about 100, and VTHR found moves by less than its
  * bisection step (docs/records/ci-speed.md)
  tran 1n 90n
  meas tran thr_out max v(out) from=10n to=90n
  let thr_end = time[length(time) - 1]
  let thr_start = abs(v(xch.csaout)[0] - thr_base) lt 0.001 and v(out)[0] lt thr_level
  set thr_run = $curplot

  * outcome of this run alone
  setplot const
  let thr_fired = {$thr_run}.thr_out gt thr_level
  let thr_stop = {$thr_run}.thr_end
  if thr_stop lt 90n*(1 - 1e-6)
    echo "error: threshold search: a transient stopped at $&thr_stop s of 90 ns"
    let thr_ok = 0
  end
  let thr_begin = {$thr_run}.thr_start
  destroy $thr_run
  if thr_begin eq 0 and thr_nudge eq 0 and thr_ok
    echo "note: threshold search: no operating point at VTHR = $thr_v_s V; the trial runs again 2 uV higher"
    let thr_nudge = 2e-6
    continue
  end
  let thr_nudge = 0
  if thr_begin eq 0
    echo "error: threshold search: a transient starts off the operating point"
    let thr_ok = 0
  end
  if thr_ok eq 0
    break
  end

  * bracket checks, then halving
  if thr_trial eq 0 and thr_fired
    echo "error: threshold search: 1000 e- fires with VTHR at 1.5 times its DC step"
    let thr_ok = 0
    break
  end
  if thr_trial eq 1 and thr_fired eq 0
    echo "error: threshold search: 1000 e- stays quiet with VTHR at half its DC step"
    let thr_ok = 0
    break
  end
  if thr_trial gt 1 and thr_trial lt 11
    if thr_fired
      let thr_v_fire = thr_v
    else
      let thr_v_quiet = thr_v
    end
  end
  if thr_trial eq 10
    let vthr_found = (thr_v_fire + thr_v_quiet)/2
  end
  if thr_trial eq 11 and thr_fired eq 0
    echo "error: threshold check: 1050 e- stays quiet at the VTHR found"
    let thr_ok = 0
    break
  end
  if thr_trial eq 12 and thr_fired
    echo "error: threshold check: 950 e- fires at the VTHR found"
    let thr_ok = 0
    break
  end
  if thr_trial gt 12
    if thr_fired
      let thr_e_fire = thr_e
    else
      let thr_e_quiet = thr_e
    end
  end
  let thr_trial = thr_trial + 1
end

* VTHR for the rest of the deck
let thr_found_e = (thr_e_fire + thr_e_quiet)/2
set vthr_found_s = "$&vthr_found"
alterparam tinj = $tinj_deck_s
alterparam vthr = $vthr_found_s
if thr_ok
  print vthr_found thr_found_e
end
.endc
