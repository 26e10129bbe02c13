# CI speed: the channel's sign-off within two cores

Issue 13, part 1 (R12): `.ci/run` took 81 min on two cores; it must take at
most 50 (aim 40, for the transients that later work adds) with no row, sample
count, corner, bench or fault eased, and every figure within 1 % of the old
one or within its own resolution.

Hand-made: this text and the table of changes. Generated: the tables of
core-seconds, figures and trim samples, by albpixelfront/ci_speed.py of the
commit that adds this record (`python3 -m albpixelfront.ci_speed OLD NEW
--csv FILE --markdown FILE`), from the run folders named below; the table of
rows from the rows that the `signoff sim` commands printed. Every figure of
every run of the sign-off's benches, old and new, is in
docs/records/ci-speed.csv.

## The runs

All on the circuit of commit 8a99921 (no file in spice/ or layout/ changed),
with build/gds from `make layout` (the old tree took a copy of the same GDS),
on the 8-core machine of this session, where other sessions' jobs used 2 to 6
of its cores (load 5 to 7 during the old run, 5 to 12 during the new ones).

| Run | Commit | Command | Wall |
|---|---|---|---|
| before | 6f1dc38 (a worktree of main) | `signoff sim signoff/albpixelfront.toml hit noise tot dac power stab startup twohit trim model -j 3 --out build/old` | 21:51 to 22:27, 36 min on 3 cores |
| after, all but dac | 2551ca9 | `taskset -c 2,3 signoff sim signoff/albpixelfront.toml hit noise tot dac power stab startup twohit trim model -j 2 --out build/new2` | 23:07 to 23:30 on 2 cores |
| after, dac | 15987e5 | `taskset -c 2,3 signoff sim signoff/albpixelfront.toml dac -j 2 --out build/new3_dac` | 00:11 to 00:23 on 2 cores, beside the old crossings run |
| CI on two cores | 15987e5 | `taskset -c 0,1 make signoff` (every configuration, the channel's with its fault) | 00:24 to 00:56, 1920 s |
| paired, crossings | 6f1dc38 and 2551ca9 | `signoff sim records/crossings.toml hit tot twohit stab startup dac --samples 0 --corner` (its 11 corners) `-j 2`, old and new at once | 23:38 to 00:27 (the new one done at 00:02) |
| paired, dac model noise power | 6f1dc38 and 15987e5 | `taskset -c 4` (old) and `taskset -c 5` (new) `signoff sim signoff/albpixelfront.toml dac model noise power -j 1`, at once, both moved to cores 2 to 7 at 00:50 | 00:35 to 01:05 |

Between 2551ca9 and 15987e5 only benches/dac.sp changed, back to its old
sweeps (see below), so the "after" figures and times are those of build/new2
with the dac's from build/new3_dac (build/after links them).

## Two cores

`taskset -c 0,1 make signoff` on commit 15987e5 took 1920 s (32.0 min):
every small configuration SIGNOFF PASS, the channel's SIGNOFF OPEN on its
pending rows alone (the double column's, not built yet), as on main; its
channel figures equal the "after" ones, figure for figure. Other sessions'
jobs kept the machine's load at 8 to 11 during it, on its two cores too: stab,
whose deck did not change, took 56 core-s there against 44 in the old run.
The same command on commit 2551ca9 (the dac without gmin stepping), under a
load of 5 to 12, took 1515 s (25.3 min), with stab at 32 core-s.

`make test` adds the unit tests beside `make layout` (192 tests in 12 s on two
cores; the layout 31 s), and `.ci/run` its virtual environment: about 1.5 min
in all. Under the old run's load the new `.ci/run` comes to about 27 min on
two cores of this machine (32 min over the 1.27 by which stab was slower,
plus 1.5), where the old one would take about 58 (the old benches' 6413
core-s and about 400 more of the small configurations and the fault, over
two, plus 1.5). The issue's 81 min are 1.4 times that: on its machine the new
`.ci/run` takes about 38 min, and the six transients a corner that later work
adds (about 300 core-s, 2.5 min on two cores here) bring it to about 41.
Under the 50-minute bar; at the 40-minute aim rather than under it.

Core-seconds are read from the run folders: each run's last log write less
the write of its first `*.log.cmd`, which signoff writes as the tool starts;
each run is one core. They move with the machine's load: stab, whose deck did
not change, took from 0.7 to 1.3 times its old time in the new runs; power,
startup and noise, which share only the shorter settling check and
calibration, from 0.7 to 2.4 times. So a bench's ratio from runs apart in time is
good to about a third; the paired runs, old and new at the same time, are
fairer (stab 1.02 there).

## The changes

| Where | Change | Reason, and what it moved |
|---|---|---|
| benches/threshold.spice | each trial `tran 1n 90n` (was 0.2n) | with no TMAX the print step was the largest step: 464 points a trial, where the truncation error asks about 160 of a firing run and a quiet one takes about 100; VTHR found moved by at most 1.1 of its bisection steps (0.007 %) |
| benches/threshold.spice | each trial drives VTHR and the injection by `alter`, with no `reset` | a reset re-reads the extracted channel, about 0.35 s, a third of a trial; the sources' waveforms are read once at unit charge and VTHR and scaled, the parameters still set as before |
| benches/calibrate.spice | `tran 0.5n 210n` (was 0.2n) | 1064 points to 434; the injected charge moved by 0.01 % (at 1 ns by 1 %, so not 1 ns) |
| benches/opcheck.spice | `tran 100n 3u` (was 10n) | levels and means of a circuit at rest: 328 points to 86; base_settled moved by 2e-7 of itself |
| benches/hit.sp | `tran 0.5n 300n` (was 0.1n) | 3000 points a hit to about 640; t_fire moved by at most 0.18 % |
| benches/tot.sp | `tran 0.5n 600n` (was 0.2n) | 3000 points a run to about 1200; time over threshold moved by at most 0.03 % |
| benches/twohit.sp | `tran 2n` in the three runs whose figure is whether OUT fires (was 1n); the run of the baseline shifts keeps 1n | 5600 points, most on a flat baseline; OUT's peaks moved by at most 0.06 %. 2 ns moved the shifts by 1.4 e-, so that run keeps its step |
| benches/model_disc.sp | `tran 0.5n 2400n` (was 0.2n) | 12000 points to 5060; delays moved by at most 0.5 % (1 ns moved one by 1.08 %, so not 1 ns) |
| benches/model_hit.sp | `tran 0.5n 800n` (was 0.2n) | 4000 points to about 1600; time over threshold moved by 0.009 % |
| albpixelfront/trim.py | HIT_STEP 1 ns (was 0.3), GAIN_STEP 0.5 ns (was 0.1) | as the threshold search; 2 ns moved the typical threshold by one check step (6 e-) for no gain, so not 2 ns |
| albpixelfront/trim.py | the typical circuit's VTHR searched once a run, not once a sample (typical-KEY.json beside the samples' folders, under a lock) | 18 transients a sample gave the same VTHR and threshold in all 30 old samples; KEY hashes all that the search reads but the header's seed and title |
| albpixelfront/trim.py, session.py | a hit whose OUT passes VDD/2 ends there (`stop when v(out) gt VDD/2`, deleted by its own number) | whether the hit fires is then known, and ngspice's run up to that point is the whole run's, so the decision is the same; the rest of a firing run (OUT's edges, the CSA's return) is not needed. 36 of sample 1's 75 transients ended early. Not in threshold.spice: `delete all` would drop the deck's saves, and a breakpoint's number there depends on them |
| Makefile | `pytest -n` the cores of the CPU affinity (was `-n auto`) | xdist's auto counts the physical cores where psutil is installed, which taskset does not change; `signoff run` with no `-j` already takes `os.sched_getaffinity` (its cli.py), so under `taskset -c 0,1` each configuration runs two tools at a time |

Tried and left:
- The dac's sweeps without gmin stepping (`option gminsteps=0`, commit 2551ca9):
  past each trip the idle state ends and ngspice's fallback spends most of
  the bench in gmin stepping that fails before source stepping finds the
  fired state; without it the sign-off's dac runs took 937 core-s against
  1255, with trips moved by at most one 40 uV step. But at the crossings
  ss_0c_1v32 and sf_0c_1v20 source stepping failed at the sweeps' first
  points, ngspice's transient operating point took up to twice as long, and at
  ss_0c_1v32 it settled code 0 in the fired state, so that run gave no DNL;
  with gminsteps=0 for the predicted sweeps alone the same two runs had
  taken over 200 s each when they were stopped. The dac keeps its sweeps as they were (15987e5).
- The dac's sweeps as a 400 uV sweep, then a 40 uV one over 0.8 mV about its
  crossing on the old grid: the same trips to 8 digits, but slower, since the
  time is in the points at the trip and each sweep's first point, not in the
  number of points. Iteration limits itl2 = 400 and 1000: faster or slower
  by sample, and trips moved by a step.
- startup's TMAX at 200 ns: the run stopped with "timestep too small" at
  fast_cold, so startup keeps its 100 ns.
- KLU: no gain and it breaks .noise (the issue).

## Figures judged by their resolution

The sign-off's benches: 1901 equal, 903 within 1 %, 33 within resolution. All else is within 1 % of the old
figure or equal. tot.leak_shift_pct at fast_cold is a difference of 0.4 ns
between two times over threshold of 181 ns, 0.23 %: the old bench itself gave
0.2301, 0.2250 and 0.2221 % at print steps of 0.2, 0.1 and 0.5 ns, so its
step alone moves it by 0.008 points; the new figure is 0.2226.
twohit.shift_500n_e at slow_cold moved by 2.7 e- (1.1 %): a level of the CSA
output 500 ns after a 20000 e- hit against the baseline, each good to the
solver's reltol (61 uV), together 6 e-. thr_out is OUT's peak in the charge
check's last trial, which fires or not as the check ends a step (6.25 e-)
either way: thr_found_e moved by that step at three corners, and thr_out with
it. base_drift_mv, kf_drift_mv_per_us and err_end are differences of levels
near 0.6 V of a few 1e-5 mV, under the solver's reltol (0.06 mV). The dac's
trips are those of the old runs; its range_e moves with the calibration's
gain (0.03 %).

## The rows

The sign-off's rows from the before and after runs (worst value over corners
and samples).

| Row | Unit | Before | After | Change | Status after |
|---|---|---|---|---|---|
| channel_works | 1/0 | 1 | 1 | +0.000 % | met |
| enc | e- rms | 146.4983 | 146.4208 | -0.053 % | met |
| thr_dispersion_trimmed | e- rms | 61.29316 | 61.14612 | -0.240 % | met |
| thr_dispersion_untrimmed | e- rms | 282.5885 | 282.5648 | -0.008 % | measured |
| t_fire_typ | ns | 16.502 | 16.475 | -0.164 % | met |
| t_fire | ns | 18.8743 | 18.8577 | -0.088 % | met |
| dac_dnl | LSB | 0.1356132 | 0.1356132 | +0.000 % | met |
| dac_dnl_mismatch | LSB | 0.2297912 | 0.2297912 | +0.000 % | met |
| dac_range | e- | 1238.152 | 1237.739 | -0.033 % | met |
| tot_leakage | % | 7.23296 | 7.224275 | -0.120 % | met |
| power | uW | 17.22487 | 17.22487 | +0.000 % | met |
| model_tot | % | 2.63734 | 2.62651 | -0.411 % | met |
| csa_stability | deg | 64.2544 | 64.2544 | +0.000 % | met |
| boost_stability | deg | 77.6972 | 77.6972 | +0.000 % | met |
| krum_stability | deg | 93.20781 | 93.20781 | +0.000 % | met |
| startup | us | 185.5674 | 185.5674 | +0.000 % | met |
| enc_typ_stretch | e- rms | 138.6758 | 138.6056 | -0.051 % | missed |
| tot_linearity_stretch | % | 0.282874 | 0.284202 | +0.469 % | met |
| tot_fast_hot | ns | 194.85 | 194.8571 | +0.004 % | met |
| dr1_return_current | 1 | 0.937077 | 0.937077 | +0.000 % | met |
| baseline_after_hit | e- | 31.86868 | 31.87425 | +0.017 % | met |
| thr_trimmed_0c_1v08 | e- rms | 63.45888 | 63.4559 | -0.005 % | met |
| thr_trimmed_0c_1v32 | e- rms | 63.64688 | 63.61764 | -0.046 % | met |
| thr_trimmed_70c_1v08 | e- rms | 61.73384 | 61.73381 | -0.000 % | met |
| thr_trimmed_70c_1v32 | e- rms | 67.50738 | 67.50933 | +0.003 % | met |

## Core-seconds of each bench, before and after

The before and after runs above, `signoff sim`, each run on a core of its
own; the dac's after-run beside the paired crossings runs (load 8 to 11).

| Bench | Runs | Before (core-s) | After (core-s) | Before / after |
|---|---|---|---|---|
| trim | 30 | 3953 | 1151 | 3.43 |
| dac | 34 | 1255 | 1395 | 0.90 |
| tot | 6 | 307 | 136 | 2.25 |
| model | 4 | 278 | 224 | 1.24 |
| twohit | 4 | 263 | 111 | 2.37 |
| hit | 4 | 235 | 69 | 3.42 |
| startup | 4 | 46 | 51 | 0.90 |
| stab | 4 | 44 | 41 | 1.08 |
| noise | 4 | 30 | 21 | 1.41 |
| power | 1 | 2 | 3 | 0.64 |
| all | 95 | 6413 | 3204 | 2.00 |

## Core-seconds in the paired runs

Old and new at once, so under the same load. The crossings (11 corners, the
channel's configuration's hit, tot with its two supply and temperature points,
twohit, stab and startup; the dac left out, since these runs had the dac
without gmin stepping): 802 equal, 1126 within 1 %, 30 within resolution, every row as before.

| Bench | Runs | Before (core-s) | After (core-s) | Before / after |
|---|---|---|---|---|
| tot | 33 | 2447 | 951 | 2.57 |
| twohit | 11 | 1207 | 588 | 2.05 |
| hit | 11 | 732 | 342 | 2.14 |
| startup | 11 | 226 | 149 | 1.51 |
| stab | 11 | 92 | 91 | 1.02 |
| all | 77 | 4704 | 2121 | 2.22 |

The dac, model, noise and power of the sign-off, old and new one run at a
time each (on cores 4 and 5 until 00:50, then on cores 2 to 7, shared with
other sessions' jobs under a load of about 10, so each run took about twice
its time in the runs above): 1580 equal, 338 within 1 %, 9 within resolution.

| Bench | Runs | Before (core-s) | After (core-s) | Before / after |
|---|---|---|---|---|
| dac | 34 | 2922 | 2805 | 1.04 |
| model | 4 | 616 | 372 | 1.66 |
| noise | 4 | 56 | 48 | 1.18 |
| power | 1 | 21 | 20 | 1.06 |
| all | 43 | 3614 | 3244 | 1.11 |

## Core-seconds of the CI run's channel benches

`taskset -c 0,1 make signoff` above: the channel's configuration with the
small ones beside it on the same two cores, so its first runs shared their
cores with the small configurations' tools. Its figures: 1901 equal, 903 within 1 %, 33 within resolution.

| Bench | Runs | Before (core-s) | After (core-s) | Before / after |
|---|---|---|---|---|
| trim | 30 | 3953 | 1326 | 2.98 |
| dac | 34 | 1255 | 1460 | 0.86 |
| tot | 6 | 307 | 172 | 1.79 |
| model | 4 | 278 | 244 | 1.14 |
| twohit | 4 | 263 | 130 | 2.02 |
| hit | 4 | 235 | 194 | 1.21 |
| startup | 4 | 46 | 78 | 0.59 |
| stab | 4 | 44 | 56 | 0.79 |
| noise | 4 | 30 | 74 | 0.41 |
| power | 1 | 2 | 3 | 0.74 |
| all | 95 | 6413 | 3737 | 1.72 |

## Figures

| Bench | Figure | Runs | Largest change | Largest change over its resolution | Resolution | Verdicts |
|---|---|---|---|---|---|---|
| dac | base_settled | 34 | 1.66e-05 % | - | 1 % of the old figure | 31 equal, 3 within 1 % |
| dac | kf_a | 34 | 0 % | - | 1 % of the old figure | 34 equal |
| dac | kf_b | 34 | 1.45e-05 % | - | 1 % of the old figure | 30 equal, 4 within 1 % |
| dac | out_idle | 34 | 0.0229 % | 0.00 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 34 within 1 % |
| dac | base_drift_mv | 34 | 178 % | 0.00 | two levels near 0.6 V, each at the solver's reltol | 31 equal, 3 within resolution |
| dac | kf_drift_mv_per_us | 34 | 100 % | 0.00 | two levels near 0.6 V, each at the solver's reltol | 30 equal, 4 within resolution |
| dac | op_ok | 34 | 0 % | - | 1 % of the old figure | 34 equal |
| dac | base | 34 | 1.65e-05 % | - | 1 % of the old figure | 32 equal, 2 within 1 % |
| dac | qinj | 34 | 0.0102 % | - | 1 % of the old figure | 34 within 1 % |
| dac | peak | 34 | 0.000881 % | - | 1 % of the old figure | 34 within 1 % |
| dac | out_cal | 34 | 0.802 % | 0.02 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 34 within 1 % |
| dac | electrons | 34 | 0.0102 % | - | 1 % of the old figure | 34 within 1 % |
| dac | gain_uv_per_e | 34 | 0.0334 % | - | 1 % of the old figure | 34 within 1 % |
| dac | cal_ok | 34 | 0 % | - | 1 % of the old figure | 34 equal |
| dac | trip_coarse | 34 | 0 % | - | 1 % of the old figure | 34 equal |
| dac | trip | 34 | 0 % | 0.00 | DC sweep step, 40 uV | 34 equal |
| dac | lsb_mv | 34 | 0 % | 0.00 | two end trips a 40 uV step either way, over 15 | 34 equal |
| dac | range_mv | 34 | 0 % | 0.00 | two end trips a 40 uV step either way, halved | 34 equal |
| dac | monotonic | 34 | 0 % | - | 1 % of the old figure | 34 equal |
| dac | dnl_max_lsb | 34 | 0 % | 0.00 | two trips a 40 uV step either way, over the LSB | 34 equal |
| dac | range_e | 34 | 0.0334 % | 0.26 | two end trips a 40 uV step either way, halved, over the gain | 34 within 1 % |
| dac | trips[k] | 544 | 0 % | 0.00 | DC sweep step, 40 uV, on a grid placed by the end trips | 544 equal |
| dac | dnl[k] | 510 | 0 % | 0.00 | two trips a 40 uV step either way, over the LSB | 510 equal |
| hit | base_settled | 4 | 1.65e-05 % | - | 1 % of the old figure | 3 equal, 1 within 1 % |
| hit | kf_a | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| hit | kf_b | 4 | 1.16e-05 % | - | 1 % of the old figure | 3 equal, 1 within 1 % |
| hit | out_idle | 4 | 0.0166 % | 0.00 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 4 within 1 % |
| hit | base_drift_mv | 4 | 29.6 % | 0.00 | two levels near 0.6 V, each at the solver's reltol | 3 equal, 1 within resolution |
| hit | kf_drift_mv_per_us | 4 | - | 0.00 | two levels near 0.6 V, each at the solver's reltol | 3 equal, 1 within resolution |
| hit | op_ok | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| hit | base | 4 | 1.65e-05 % | - | 1 % of the old figure | 3 equal, 1 within 1 % |
| hit | qinj | 4 | 0.0102 % | - | 1 % of the old figure | 4 within 1 % |
| hit | peak | 4 | 0.000881 % | - | 1 % of the old figure | 4 within 1 % |
| hit | out_cal | 4 | 0.686 % | 0.02 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 4 within 1 % |
| hit | electrons | 4 | 0.0102 % | - | 1 % of the old figure | 4 within 1 % |
| hit | gain_uv_per_e | 4 | 0.0334 % | - | 1 % of the old figure | 4 within 1 % |
| hit | cal_ok | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| hit | thr_out | 4 | 5.57e+07 % | 0.00 | the search's last trial, which fires as thr_found_e lands a step either side; else OUT staying low, at the solver's tolerance (reltol abs(v) + vntol) | 1 within 1 %, 3 within resolution |
| hit | vthr_found | 4 | 0.00678 % | 1.09 | VTHR bisection step, the 1000 e- step / 512 | 4 within 1 % |
| hit | thr_found_e | 4 | 0.627 % | 1.00 | charge bisection step, 100 e- / 16 | 1 equal, 3 within 1 % |
| hit | out_max_2000 | 4 | 0.123 % | - | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 4 within 1 % |
| hit | t_out_rise | 4 | 0.0231 % | - | 1 % of the old figure | 4 within 1 % |
| hit | t_csa_rise | 4 | 0.0101 % | - | 1 % of the old figure | 4 within 1 % |
| hit | t_csa_fall | 4 | 0.069 % | - | 1 % of the old figure | 4 within 1 % |
| hit | t_out_fall | 4 | 0.0708 % | - | 1 % of the old figure | 4 within 1 % |
| hit | fire_delay_ns | 4 | 0.253 % | - | 1 % of the old figure | 4 within 1 % |
| hit | release_delay_ns | 4 | 0.0959 % | - | 1 % of the old figure | 4 within 1 % |
| hit | out_max_500 | 4 | 0.668 % | 0.01 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 4 within 1 % |
| hit | works | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| hit | t_fire_ns | 4 | 0.183 % | - | 1 % of the old figure | 4 within 1 % |
| model | tot_model_ns | 4 | 0.00445 % | - | 1 % of the old figure | 4 within 1 % |
| model | tot_transistor_ns | 4 | 0.00873 % | - | 1 % of the old figure | 4 within 1 % |
| model | tot_error_pct | 4 | 0.419 % | - | 1 % of the old figure | 4 within 1 % |
| model | tot_nonlinearity_pct | 4 | 0.525 % | - | 1 % of the old figure | 4 within 1 % |
| model | leak_shift_pct | 4 | 0.0575 % | - | 1 % of the old figure | 4 within 1 % |
| model | t_fire_ns | 4 | 0.216 % | - | 1 % of the old figure | 4 within 1 % |
| model | gain_uv_per_e | 4 | 0.0271 % | - | 1 % of the old figure | 4 within 1 % |
| model | rise_ns | 4 | 0.116 % | - | 1 % of the old figure | 4 within 1 % |
| model | return_na | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| model | return_fit_na | 4 | 0.0306 % | - | 1 % of the old figure | 4 within 1 % |
| model | return_ideal_na | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| model | return_ratio | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| model | return_fit_ratio | 4 | 0.0306 % | - | 1 % of the old figure | 4 within 1 % |
| model | linear_range_mv | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| model | return_lag_ns | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| model | offset_mv | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| model | threshold_e | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| model | enc_model_e | 4 | 0.015 % | - | 1 % of the old figure | 4 within 1 % |
| model | enc_transistor_e | 4 | 0.032 % | - | 1 % of the old figure | 4 within 1 % |
| model | undershoot_e | 4 | 0.0682 % | - | 1 % of the old figure | 4 within 1 % |
| model | fire_delay_ns | 4 | 0.469 % | - | 1 % of the old figure | 4 within 1 % |
| model | release_delay_ns | 4 | 0.0599 % | - | 1 % of the old figure | 4 within 1 % |
| noise | base_settled | 4 | 1.65e-05 % | - | 1 % of the old figure | 3 equal, 1 within 1 % |
| noise | kf_a | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| noise | kf_b | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| noise | out_idle | 4 | 0.00843 % | 0.00 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 4 within 1 % |
| noise | base_drift_mv | 4 | 42 % | 0.00 | two levels near 0.6 V, each at the solver's reltol | 3 equal, 1 within resolution |
| noise | kf_drift_mv_per_us | 4 | - | 0.00 | two levels near 0.6 V, each at the solver's reltol | 4 equal |
| noise | op_ok | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| noise | base | 4 | 1.65e-05 % | - | 1 % of the old figure | 3 equal, 1 within 1 % |
| noise | qinj | 4 | 0.0532 % | - | 1 % of the old figure | 4 within 1 % |
| noise | peak | 4 | 0.000304 % | - | 1 % of the old figure | 1 equal, 3 within 1 % |
| noise | out_cal | 4 | 0.611 % | 0.01 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 4 within 1 % |
| noise | electrons | 4 | 0.0531 % | - | 1 % of the old figure | 4 within 1 % |
| noise | gain_uv_per_e | 4 | 0.0587 % | - | 1 % of the old figure | 4 within 1 % |
| noise | cal_ok | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| noise | enc_e | 4 | 0.0587 % | - | 1 % of the old figure | 4 within 1 % |
| power | base_settled | 1 | 1.65e-05 % | - | 1 % of the old figure | 1 within 1 % |
| power | kf_a | 1 | 0 % | - | 1 % of the old figure | 1 equal |
| power | kf_b | 1 | 0 % | - | 1 % of the old figure | 1 equal |
| power | out_idle | 1 | 9.17e-05 % | 0.00 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 1 within 1 % |
| power | base_drift_mv | 1 | 29.6 % | 0.00 | two levels near 0.6 V, each at the solver's reltol | 1 within resolution |
| power | kf_drift_mv_per_us | 1 | - | 0.00 | two levels near 0.6 V, each at the solver's reltol | 1 equal |
| power | op_ok | 1 | 0 % | - | 1 % of the old figure | 1 equal |
| power | supply_a | 1 | 0 % | - | 1 % of the old figure | 1 equal |
| power | vsup | 1 | 0 % | - | 1 % of the old figure | 1 equal |
| power | supply_ua | 1 | 0 % | - | 1 % of the old figure | 1 equal |
| power | analog_uw | 1 | 0 % | - | 1 % of the old figure | 1 equal |
| stab | base_op | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| stab | pair_mv | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| stab | op_ok | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| stab | csa_f0 | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| stab | csa_ph | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| stab | csa_f0_mhz | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| stab | csa_pm_deg | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| stab | boost_f0 | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| stab | boost_ph | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| stab | boost_f0_mhz | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| stab | boost_pm_deg | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| stab | krum_f0 | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| stab | krum_ph | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| stab | krum_f0_khz | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| stab | krum_pm_deg | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| startup | base_settled | 4 | 1.65e-05 % | - | 1 % of the old figure | 3 equal, 1 within 1 % |
| startup | kf_a | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| startup | kf_b | 4 | 1.16e-05 % | - | 1 % of the old figure | 3 equal, 1 within 1 % |
| startup | out_idle | 4 | 0.0166 % | 0.00 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 4 within 1 % |
| startup | base_drift_mv | 4 | 29.6 % | 0.00 | two levels near 0.6 V, each at the solver's reltol | 3 equal, 1 within resolution |
| startup | kf_drift_mv_per_us | 4 | - | 0.00 | two levels near 0.6 V, each at the solver's reltol | 3 equal, 1 within resolution |
| startup | op_ok | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| startup | err_end | 4 | 183 % | 0.00 | two levels near 0.6 V, each at the solver's reltol | 3 equal, 1 within resolution |
| startup | err_peak | 4 | 1.21e-05 % | - | 1 % of the old figure | 3 equal, 1 within 1 % |
| startup | t_settle | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| startup | settle_us | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| tot | base_settled | 6 | 1.65e-05 % | - | 1 % of the old figure | 5 equal, 1 within 1 % |
| tot | kf_a | 6 | 0 % | - | 1 % of the old figure | 6 equal |
| tot | kf_b | 6 | 1.16e-05 % | - | 1 % of the old figure | 5 equal, 1 within 1 % |
| tot | out_idle | 6 | 0.0166 % | 0.00 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 2 equal, 4 within 1 % |
| tot | base_drift_mv | 6 | 29.6 % | 0.00 | two levels near 0.6 V, each at the solver's reltol | 5 equal, 1 within resolution |
| tot | kf_drift_mv_per_us | 6 | - | 0.00 | two levels near 0.6 V, each at the solver's reltol | 5 equal, 1 within resolution |
| tot | op_ok | 6 | 0 % | - | 1 % of the old figure | 6 equal |
| tot | base | 6 | 1.65e-05 % | - | 1 % of the old figure | 5 equal, 1 within 1 % |
| tot | qinj | 6 | 0.0102 % | - | 1 % of the old figure | 6 within 1 % |
| tot | peak | 6 | 0.000881 % | - | 1 % of the old figure | 6 within 1 % |
| tot | out_cal | 6 | 0.686 % | 0.02 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 6 within 1 % |
| tot | electrons | 6 | 0.0102 % | - | 1 % of the old figure | 6 within 1 % |
| tot | gain_uv_per_e | 6 | 0.0334 % | - | 1 % of the old figure | 6 within 1 % |
| tot | cal_ok | 6 | 0 % | - | 1 % of the old figure | 6 equal |
| tot | thr_out | 6 | 5.57e+07 % | 0.01 | the search's last trial, which fires as thr_found_e lands a step either side; else OUT staying low, at the solver's tolerance (reltol abs(v) + vntol) | 3 within 1 %, 3 within resolution |
| tot | vthr_found | 6 | 0.00678 % | 1.09 | VTHR bisection step, the 1000 e- step / 512 | 6 within 1 % |
| tot | thr_found_e | 6 | 0.627 % | 1.00 | charge bisection step, 100 e- / 16 | 3 equal, 3 within 1 % |
| tot | out_max_leak | 6 | 0.184 % | - | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 6 within 1 % |
| tot | out_end_leak | 6 | 0.114 % | 0.00 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 6 within 1 % |
| tot | t_rise_leak | 6 | 0.0448 % | - | 1 % of the old figure | 6 within 1 % |
| tot | t_fall_leak | 6 | 0.0173 % | - | 1 % of the old figure | 6 within 1 % |
| tot | t_csa_rise | 6 | 0.00197 % | - | 1 % of the old figure | 6 within 1 % |
| tot | t_csa_fall | 6 | 0.0161 % | - | 1 % of the old figure | 6 within 1 % |
| tot | tot_leak_ns | 6 | 0.0255 % | - | 1 % of the old figure | 6 within 1 % |
| tot | fire_delay_ns | 6 | 0.592 % | - | 1 % of the old figure | 6 within 1 % |
| tot | release_delay_ns | 6 | 0.143 % | - | 1 % of the old figure | 6 within 1 % |
| tot | out_max_dark | 6 | 0.184 % | - | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 6 within 1 % |
| tot | out_end_dark | 6 | 0.0502 % | 0.00 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 6 within 1 % |
| tot | t_rise_dark | 6 | 0.0205 % | - | 1 % of the old figure | 6 within 1 % |
| tot | t_fall_dark | 6 | 0.0153 % | - | 1 % of the old figure | 6 within 1 % |
| tot | tot_dark_ns | 6 | 0.0221 % | - | 1 % of the old figure | 6 within 1 % |
| tot | leak_shift_pct | 6 | 3.27 % | 1.35 | the old bench's own spread over its print step, 0.008 points at fast_cold | 5 within 1 %, 1 within resolution |
| trim | thr_untrimmed_e | 30 | 0.0108 % | 0.01 | bisection step, 300 e- / 64 | 2 equal, 28 within 1 % |
| trim | thr_trimmed_e | 30 | 0.29 % | 1.00 | bisection step, 200 e- / 64 | 30 within 1 % |
| trim | code | 30 | 0 % | - | 1 % of the old figure | 30 equal |
| trim | gain_uv_per_e | 30 | 0.0106 % | - | 1 % of the old figure | 30 within 1 % |
| trim | dynamic_offset_e | 30 | 2.85 % | 0.98 | the trimmed threshold's bisection step, 200 e- / 64 | 28 within 1 %, 2 within resolution |
| trim | trim_lsb_e | 30 | 0.262 % | - | 1 % of the old figure | 30 within 1 % |
| trim | baseline_v | 30 | 0 % | - | 1 % of the old figure | 30 equal |
| trim | vthr_v | 30 | 0.000161 % | 0.02 | VTHR bisection step, the 1000 e- step / 512 | 30 within 1 % |
| trim | thr_0c_1v08_e | 30 | 0.0138 % | 0.04 | bisection step, 800 e- / 256 | 4 equal, 26 within 1 % |
| trim | thr_0c_1v32_e | 30 | 0.326 % | 1.01 | bisection step, 800 e- / 256 | 4 equal, 26 within 1 % |
| trim | thr_70c_1v08_e | 30 | 0.016 % | 0.04 | bisection step, 800 e- / 256 | 30 within 1 % |
| trim | thr_70c_1v32_e | 30 | 0.0151 % | 0.04 | bisection step, 800 e- / 256 | 5 equal, 25 within 1 % |
| trim | thr_typical_e | 30 | 0 % | 0.00 | bisection step, 100 e- / 16 | 30 equal |
| twohit | base_settled | 4 | 1.65e-05 % | - | 1 % of the old figure | 3 equal, 1 within 1 % |
| twohit | kf_a | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| twohit | kf_b | 4 | 1.16e-05 % | - | 1 % of the old figure | 3 equal, 1 within 1 % |
| twohit | out_idle | 4 | 0.0166 % | 0.00 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 4 within 1 % |
| twohit | base_drift_mv | 4 | 29.6 % | 0.00 | two levels near 0.6 V, each at the solver's reltol | 3 equal, 1 within resolution |
| twohit | kf_drift_mv_per_us | 4 | - | 0.00 | two levels near 0.6 V, each at the solver's reltol | 3 equal, 1 within resolution |
| twohit | op_ok | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| twohit | base | 4 | 1.65e-05 % | - | 1 % of the old figure | 3 equal, 1 within 1 % |
| twohit | qinj | 4 | 0.0102 % | - | 1 % of the old figure | 4 within 1 % |
| twohit | peak | 4 | 0.000881 % | - | 1 % of the old figure | 4 within 1 % |
| twohit | out_cal | 4 | 0.686 % | 0.02 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 4 within 1 % |
| twohit | electrons | 4 | 0.0102 % | - | 1 % of the old figure | 4 within 1 % |
| twohit | gain_uv_per_e | 4 | 0.0334 % | - | 1 % of the old figure | 4 within 1 % |
| twohit | cal_ok | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| twohit | thr_out | 4 | 5.57e+07 % | 0.00 | the search's last trial, which fires as thr_found_e lands a step either side; else OUT staying low, at the solver's tolerance (reltol abs(v) + vntol) | 1 within 1 %, 3 within resolution |
| twohit | vthr_found | 4 | 0.00678 % | 1.09 | VTHR bisection step, the 1000 e- step / 512 | 4 within 1 % |
| twohit | thr_found_e | 4 | 0.627 % | 1.00 | charge bisection step, 100 e- / 16 | 1 equal, 3 within 1 % |
| twohit | v_500n | 4 | 0.00859 % | - | 1 % of the old figure | 4 within 1 % |
| twohit | v_1u | 4 | 4.92e-05 % | - | 1 % of the old figure | 4 within 1 % |
| twohit | v_2u | 4 | 4.95e-05 % | - | 1 % of the old figure | 2 equal, 2 within 1 % |
| twohit | out_max_500n | 4 | 2.19 % | 0.18 | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 2 within 1 %, 2 within resolution |
| twohit | out_max_1u | 4 | 0.25 % | - | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 4 within 1 % |
| twohit | out_max_2u | 4 | 0.223 % | - | OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + vntol); where it fires, 1 % | 4 within 1 % |
| twohit | shift_500n_e | 4 | 1.14 % | 0.43 | baseline less a level, both near 0.6 V at the solver's reltol, over the gain | 3 within 1 %, 1 within resolution |
| twohit | shift_1u_e | 4 | 0.444 % | 0.00 | baseline less a level, both near 0.6 V at the solver's reltol, over the gain | 4 within 1 % |
| twohit | shift_2u_e | 4 | 0.269 % | 0.00 | baseline less a level, both near 0.6 V at the solver's reltol, over the gain | 4 within 1 % |
| twohit | fires_500n | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| twohit | fires_1u | 4 | 0 % | - | 1 % of the old figure | 4 equal |
| twohit | fires_2u | 4 | 0 % | - | 1 % of the old figure | 4 equal |

## The trim samples, old / new where they differ

| Sample | thr_untrimmed_e | thr_trimmed_e | code | gain_uv_per_e | dynamic_offset_e | trim_lsb_e | baseline_v | vthr_v | thr_0c_1v08_e | thr_0c_1v32_e | thr_70c_1v08_e | thr_70c_1v32_e | thr_typical_e |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1268.25 / 1268.23 | 1080.16 / 1077.03 | 7 | 20.8293 / 20.8307 | 107.49 / 104.426 | 211.241 / 211.227 | 0.606477 | 0.621841 / 0.621842 | 1100.47 | 1137.97 | 978.596 / 978.591 | 1037.97 | 1003.12 |
| 2 | 1046.35 / 1046.33 | 1047.91 / 1047.89 | 8 | 20.7482 / 20.75 | 115.302 / 115.364 | 216.198 / 216.179 | 0.604836 | 0.621841 / 0.621842 | 1055.73 / 1055.71 | 1118.23 / 1118.21 | 933.85 / 933.832 | 1024.48 / 1024.46 | 1003.12 |
| 3 | 1444.9 / 1444.87 | 1055.86 / 1055.85 | 6 | 20.9202 / 20.9217 | 107.49 / 107.551 | 195.983 / 195.969 | 0.601924 | 0.621841 / 0.621842 | 1091.79 | 1098.04 | 973.044 / 973.039 | 1004.29 | 1003.12 |
| 4 | 782.384 / 782.387 | 941.438 / 941.428 | 9 | 20.7503 / 20.7521 | 69.9896 / 70.0514 | 166.607 / 166.593 | 0.606333 | 0.621841 / 0.621842 | 924.251 / 924.241 | 983.626 / 983.616 | 871.126 / 871.116 | 949.251 / 949.241 | 1003.12 |
| 5 | 1143.7 / 1143.66 | 958.834 / 958.819 | 7 | 20.7345 / 20.7363 | 90.3021 / 90.3639 | 171.557 / 171.541 | 0.601385 | 0.621841 / 0.621842 | 985.397 / 985.381 | 1007.27 / 1007.26 | 872.897 / 872.881 | 916.647 / 916.631 | 1003.12 |
| 6 | 893.187 / 893.192 | 1055.82 / 1055.81 | 9 | 20.6215 / 20.6229 | 82.4896 / 82.5514 | 166.262 / 166.25 | 0.609044 | 0.621841 / 0.621842 | 1048 | 1101.13 / 1101.12 | 976.128 / 976.122 | 1054.25 | 1003.12 |
| 7 | 811.714 / 811.716 | 999.389 / 999.377 | 9 | 20.8679 / 20.8696 | 85.6146 / 85.6764 | 199.897 / 199.881 | 0.609541 | 0.621841 / 0.621842 | 991.577 / 991.564 | 1047.83 / 1047.81 | 913.452 / 913.439 | 994.702 / 994.689 | 1003.12 |
| 8 | 585.36 / 585.373 | 1060.04 / 1060.01 | 10 | 20.9066 / 20.9087 | 104.365 / 104.426 | 248.725 / 248.7 | 0.608472 | 0.621841 / 0.621842 | 1045.98 / 1045.95 | 1127.23 / 1127.2 | 964.73 / 964.697 | 1067.85 / 1067.82 | 1003.12 |
| 9 | 1167.86 / 1167.81 | 988.83 / 988.796 | 7 | 20.8231 / 20.8253 | 96.5521 / 96.6139 | 177.687 / 177.668 | 0.603434 | 0.621841 / 0.621842 | 1006.02 / 1005.98 | 1027.89 / 1027.86 | 915.392 / 915.359 | 959.142 / 959.109 | 1003.12 |
| 10 | 1377.57 / 1377.53 | 972.945 / 972.935 | 6 | 21.0063 / 21.0081 | 104.365 / 104.426 | 206.06 / 206.043 | 0.605019 | 0.621841 / 0.621842 | 1008.88 / 1008.87 | 1021.38 / 1021.37 | 883.883 / 883.872 | 921.383 / 921.372 | 1003.12 |
| 11 | 1110.83 / 1110.8 | 1112.39 / 1112.36 | 8 | 20.9068 / 20.9088 | 124.677 / 124.739 | 251.456 / 251.432 | 0.601876 | 0.621841 / 0.621842 | 1126.46 / 1126.42 | 1176.46 / 1176.42 | 1013.96 / 1013.92 | 1082.71 / 1082.67 | 1003.12 |
| 12 | 1341.88 / 1341.82 | 962.708 / 962.684 | 6 | 21.211 / 21.2131 | 99.6771 / 99.7389 | 199.358 / 199.338 | 0.599163 | 0.621841 / 0.621842 | 995.521 / 995.497 | 1026.77 / 1026.75 | 854.896 / 854.872 | 908.021 / 907.997 | 1003.12 |
| 13 | 379.614 / 379.655 | 1060.52 / 1060.51 | 11 | 20.9433 / 20.9447 | 96.5521 / 96.6139 | 230.555 / 230.539 | 0.610465 | 0.621841 / 0.621842 | 1021.45 | 1127.7 | 965.204 / 965.201 | 1090.2 | 1003.12 |
| 14 | 1118.54 / 1118.53 | 896.839 / 896.845 | 7 | 20.8567 / 20.8582 | 88.7396 / 88.8014 | 193.155 / 193.141 | 0.606735 | 0.621841 / 0.621842 | 920.277 / 920.282 | 945.277 / 945.282 | 807.777 / 807.782 | 854.652 / 854.657 | 1003.12 |
| 15 | 1508.03 / 1507.98 | 967.524 / 967.514 | 5 | 21.0491 / 21.0509 | 113.74 / 113.801 | 203.605 / 203.588 | 0.599139 | 0.621841 / 0.621842 | 1009.71 / 1009.7 | 1022.21 / 1022.2 | 862.837 / 862.826 | 897.212 / 897.201 | 1003.12 |
| 16 | 1040.74 / 1040.73 | 1039.18 / 1039.17 | 8 | 20.992 / 20.9936 | 84.0521 / 84.1139 | 169.452 / 169.44 | 0.601319 | 0.621841 / 0.621842 | 1046.99 / 1046.98 | 1078.24 / 1078.23 | 965.738 / 965.73 | 1025.11 | 1003.12 |
| 17 | 1048.66 / 1048.7 | 1050.23 / 1050.26 | 8 | 20.8193 / 20.8199 | 87.1771 / 87.2389 | 153.704 / 153.699 | 0.603901 | 0.621841 / 0.621842 | 1061.16 / 1061.2 | 1086.16 / 1086.2 | 976.79 / 976.821 | 1023.66 / 1023.7 | 1003.12 |
| 18 | 702.905 / 702.926 | 902.643 / 902.651 | 9 | 20.8168 / 20.8182 | 88.7396 / 88.8014 | 209.309 / 209.295 | 0.606734 | 0.621841 / 0.621842 | 894.83 / 894.838 | 954.205 / 954.213 | 816.705 / 816.713 | 901.08 / 901.088 | 1003.12 |
| 19 | 983.536 / 983.518 | 985.098 / 985.081 | 8 | 20.8816 / 20.8834 | 87.1771 / 87.2389 | 180.61 / 180.594 | 0.608256 | 0.621841 / 0.621842 | 989.786 / 989.768 | 1024.16 / 1024.14 | 914.786 / 914.768 | 967.911 / 967.893 | 1003.12 |
| 20 | 700.596 | 906.649 / 906.63 | 9 | 20.7323 / 20.7344 | 93.4271 / 93.4889 | 212.229 / 212.208 | 0.606507 | 0.621841 / 0.621842 | 892.587 / 892.568 | 964.462 / 961.318 | 817.587 / 817.568 | 911.337 / 911.318 | 1003.12 |
| 21 | 1416.88 / 1416.81 | 965.24 / 965.102 | 6 | 20.9033 / 20.9054 | 119.99 / 116.926 | 250.815 / 251.473 | 0.603217 | 0.621841 / 0.621842 | 998.052 / 997.914 | 1019.93 / 1019.79 | 863.677 / 863.539 | 913.677 / 913.539 | 1003.12 |
| 22 | 580.898 / 580.925 | 937.616 / 937.62 | 10 | 20.9092 / 20.9106 | 82.4896 / 82.5514 | 180.372 / 180.36 | 0.611576 | 0.621841 / 0.621842 | 907.929 / 907.933 | 979.804 / 979.808 | 873.554 / 873.558 | 967.304 / 967.308 | 1003.12 |
| 23 | 972.726 / 972.698 | 971.163 / 971.136 | 8 | 20.9082 / 20.9104 | 88.7396 / 88.8014 | 168.082 / 168.064 | 0.607186 | 0.621841 / 0.621842 | 969.601 / 969.573 | 1003.98 / 1003.95 | 903.976 / 903.948 | 960.226 / 960.198 | 1003.12 |
| 24 | 913.968 / 913.962 | 912.406 / 912.4 | 8 | 20.9385 / 20.9402 | 98.1146 / 98.1764 | 229.926 / 229.907 | 0.607079 | 0.621841 / 0.621842 | 917.093 / 917.087 | 979.593 / 979.587 | 810.843 / 810.837 | 895.218 / 895.212 | 1003.12 |
| 25 | 578.12 / 578.137 | 1040.09 / 1040.06 | 10 | 21.015 / 21.0169 | 112.177 / 112.239 | 237.925 / 237.904 | 0.605087 | 0.621841 / 0.621842 | 1022.9 / 1022.88 | 1107.27 / 1107.25 | 941.648 / 941.625 | 1044.77 / 1044.75 | 1003.12 |
| 26 | 836.529 / 836.537 | 993.009 / 993.007 | 9 | 20.9789 / 20.9803 | 77.8021 / 77.8639 | 166.835 / 166.823 | 0.607475 | 0.621841 / 0.621842 | 982.072 / 982.069 | 1025.82 | 935.197 / 935.194 | 997.697 / 997.694 | 1003.12 |
| 27 | 1013.65 / 1013.62 | 1012.09 / 1012.06 | 8 | 20.8481 / 20.8501 | 88.7396 / 88.8014 | 171.307 / 171.291 | 0.608632 | 0.621841 / 0.621842 | 1019.9 / 1019.87 | 1057.4 / 1057.37 | 932.398 / 932.37 | 994.898 / 994.87 | 1003.12 |
| 28 | 1095.01 / 1094.98 | 910.343 / 910.329 | 7 | 20.8449 / 20.8468 | 93.4271 / 93.4889 | 185.04 / 185.023 | 0.606362 | 0.621841 / 0.621842 | 927.531 / 927.516 | 968.156 / 968.141 | 808.781 / 808.766 | 871.281 / 871.266 | 1003.12 |
| 29 | 1097.29 / 1097.25 | 1097.29 / 1097.25 | 8 | 20.902 / 20.9041 | 94.9896 / 95.0514 | 185.218 / 185.199 | 0.602766 | 0.621841 / 0.621842 | 1101.97 / 1101.93 | 1148.85 / 1145.68 | 1008.22 / 1008.18 | 1076.97 / 1076.93 | 1003.12 |
| 30 | 803.172 | 1006.3 / 1006.28 | 9 | 20.9716 / 20.9734 | 91.8646 / 91.9264 | 211.851 / 211.833 | 0.610512 | 0.621841 / 0.621842 | 1001.61 / 1001.6 | 1051.61 / 1051.6 | 932.862 / 932.845 | 1004.74 / 1004.72 | 1003.12 |
