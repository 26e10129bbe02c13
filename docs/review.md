# Design review findings

The plan was reviewed before any circuit existed (DR1 to DR9), and the first
cut was reviewed again after it met every row at the four locked corners (R1
to R7, and the crossed corners). Each finding is answered below by a test or
a run of this project. Status is as of the runs named in each row.

## Review of the plan

| # | finding | answered by | status |
|---|---|---|---|
| DR1 | Krummenacher pair without drain-source voltage | The return device's drain is F, one PMOS Vsg above IN, joined to IN by a PMOS diode (spice/krum.spice); the headroom bench prints F less the tail (row krum_window of signoff/headroom.toml) at the four corners with temperature and supply at both ends, and `make headroom` writes docs/headroom.md | Met on the schematic, see R1. The model's fitted return current is not built yet (dr1_return_current in signoff/pending) |
| DR2 | CSA output load three times the plan | hit bench at every corner (rows t_fire_typ, t_fire) on the extracted amplifier, Krummenacher, discriminator and DAC with the estimated wire loads between blocks; the calibration prints the gain it divides by (gain_uv_per_e) | Met on the extracted core, see README.md's table |
| DR3 | Bias-chain noise in the CSA load | RC low-pass (rhigh, cap_cmim) on VBP and VBPB inside the CSA; the noise bench's post script prints the ten largest device contributions at every corner | Met: no bias device is among the ten largest at tt. The largest is the Krummenacher's compensation device (24.4 % of the output noise power at tt, CI run of commit b2ccfd0, where the extracted devices carry numbers, xch.xkrum.x2) |
| DR4 | Discriminator release stretches TOT | follower clamps and a gated restorer in spice/disc.spice; hit and tot print fire_delay_ns and release_delay_ns | Met on the extracted core; the model's fire and release terms come with the model |
| DR5 | Benches at an unchecked operating point | benches/opcheck.spice, included by every channel bench: op, a 3 us settling run, baseline within 1 mV, KF drift under 0.1 mV/us, the integrating pair's gates within 20 mV of each other, OUT low; a bench prints no figure otherwise. The pair's balance is read from node voltages, since an extracted netlist renumbers its devices | Met in every bench |
| DR6 | "Did not fire" read from a stale measure | firing from the maximum of OUT over the window in every deck and in albpixelfront.measure.fired; tests/test_measure.py feeds a quiet record after one that fired, and a record that stops short | Met |
| DR7 | Nets between blocks never extracted | estimated wire loads in spice/channel.spice (IN 10 fF, CSA output 5 fF, TA and TB 3 fF); the blocks' own wiring is now extracted | Estimates in place between blocks; the check against the drawn channel comes with the channel's layout (layout_channel in signoff/pending) |
| DR8 | Trim range thin at fast_cold | dac bench at every corner (row dac_range) | Met, see README.md's table |
| DR9 | Trim search too slow as one process per step | one libngspice session per sample (albpixelfront/session.py, albpixelfront/trim.py) | Met, see R5 |

## Review of the first cut

| # | finding | failing case | fix | test or run | status |
|---|---|---|---|---|---|
| R1 | The Krummenacher tail crosses IN at fast devices hot | ff, 70 C: tail 0.026 V under IN, Ma conducts backwards, TOT(10000 e-) 70.5 ns against 150.9 ns at tt (commit 4bc86ee) | Ma and the compensation device meet at F, which a PMOS diode on IN joins to IN, so the tail has to sit under F (0.19 V or more) rather than under IN; VREF stays a global reference, because an in-pixel replica of IN moved the baseline by 17 to 27 mV rms (docs/design-notes.md) | rows krum_window and saturation_margin (signoff/headroom.toml, temperature and supply at both ends at each corner), row tot_fast_hot (tot bench at ff, 70 C, 1.08 and 1.32 V, at least 75 % of tt's 181.6 ns), docs/headroom.md, docs/records/crossings.md | Met. F less tail at least 0.19 V (ff, 70 C, 1.08 V) at the four corners at both ends of temperature and supply, and every device of the headroom bench 32.6 mV or more past its bar; TOT(10000 e-) 198.9 ns at ff, 70 C, 1.32 V and 207.5 ns at 1.08 V against 208.0 ns at tt (CI run of commit bac4479; the same figures in docs/records/corners.md, commit bea93a6). The crossings in X |
| R2 | A hit is lost after a large one | tt, 10 nA: the CSA output 6.4 mV (about 290 e-) low 1 us after a 20000 e- hit, and a 1300 e- hit there does not fire | The integrator has a pair of its own, and while the discriminator fires its Mb gate is switched to the reference side, so KF keeps its charge; the hold comes from OUT through a capacitor, so no DC analysis sees it, and lapses by itself 1 to 6 us into an OUT that stays high | benches/twohit.sp (shift at 0.5, 1 and 2 us, and whether a 1300 e- hit there fires); row baseline_after_hit, at most 100 e- at 1 us at every corner | Met. Shift 1 us after the hit 4.6 to 23.7 e- at the four corners, and the near-threshold hit fires at 1 us at every corner (CI run of commit bac4479); at most 52.7 e- at the eleven crossings (docs/records/crossings.md, commit a61cb88). 0.5 us after the hit the return of the 20000 e- hit is not over yet (96 to 610 e-, and the hit does not fire at slow_cold and slow_hot), which no row judges |
| R3 | The global threshold is off centre | VTHR = baseline + the 1000 e- peak fired the typical circuit at 1225 e- at code 8 | benches/threshold.spice bisects VTHR until 1000 e- (true charge) just fires at code 8 at each deck's own corner, and the trim search does the same in the typical circuit; the first cut's untrimmed mean sat 114 e- over the typical circuit by the draw of its 30 seeds (seeds 31 to 60 give 1109 e-, docs/design-notes.md) | every channel bench prints vthr_found and thr_found_e; docs/records/mismatch.md | Met. The charge scan gives 1003.1 e- at the four corners (CI run of commit bac4479); untrimmed mean 982.5 e- over the 100 samples of `make mc`, 17.5 e- from 1000 e- against half an LSB of 93.6 e- (dac_range 1404 e- at tt), trimmed mean 997.3 e- (docs/records/mismatch.md, commit bea93a6) |
| R4 | The untrimmed spread is 447 e- rms; the trim reaches 2.2 sigma | 30 samples at tt, commit 39339b3 | no current ratio sets the baseline any more (the integrator's own pair and mirror); larger followers | `make spread` (one matched group's mismatch at a time, docs/records/spread.md); the CI run's 30 samples; row dac_range at every corner | Met. Untrimmed spread 264.9 e- rms over the 100 samples of `make mc` (docs/records/mismatch.md, commit bea93a6), under 300 e-, and dac_range at least 1221 e- at the four corners (fast_cold, docs/records/corners.md), 4.6 sigma. The groups, one at a time, add to 4.46 mV (198 e-) rms: the discriminator's input pair 43 %, the Krummenacher integrating pair 33 % since it went to W/L 1 for headroom (see X), the followers 12 % (docs/records/spread.md, commit bea93a6). The 100-sample sigma is a third above the groups' sum; 20 seeds a group leave each group's sigma uncertain by about 16 %, which does not explain the whole gap, and its cause is not found yet |
| R5 | CI too slow | 31 minutes on 8 cores, trim samples 265 to 408 s | trim: hits of 90 ns from the operating point, sources driven by alter, trip points only about the code picked; dac bench: codes set by alter, one sweep about each predicted trip (docs/design-notes.md) | the same seeds at tt with commit 386440e's (or 4bc86ee's) bench and command and with this one's, one after the other, CPU seconds (user and system) | The halving of a trim and a dac sample is met; `.ci/run`'s time sits at the 20-minute mark (below). The trim search: 78.8 and 84.1 s against 18.4 and 21.6 s (seeds 1 and 2, quiet machine, the search as of commit 8b9a67c), 103 to 135 s against 24 to 36 s (seeds 1 to 3, loaded machine, final search). A whole trim sample now also measures its trimmed threshold at the four ends of temperature and supply: 106.1 s against 69.2 s (seed 1, commit 4bc86ee against this one, loaded machine). One dac sample: 28 to 33 s against 7 to 16 s (seeds 1 to 4, quiet machine), 33.6 s against 14.3 s (seed 1, 4bc86ee against this one). `.ci/run` with the drawn core: 17 min 37 s wall and 117 core-minutes on 8 idle cores (CI run of commit 3f9b99a), under 20 minutes, but 20 min 34 s and 137 core-minutes for the same work on commit 1aafee2, so on this machine it sits at the 20-minute mark rather than safely under it; README.md has the breakdown. A trim sample now takes about 2 minutes of one core here (122 s on commit a61cb88, 132 s on commit 4e5eddb, side by side), so the 69.2 s above was not reproduced on this machine |
| R6 | Saturation margins at the slow corners | xkrum.xtail 2 mV, xcsa.xm4 20 mV, xdisc.xm2a 6 mV past the bar | booster source twice as wide; Krummenacher tail units in weak inversion and followers resized; discriminator redrawn for headroom | row saturation_margin (signoff/headroom.toml); docs/headroom.md; docs/records/crossings.md | Met. Least margin 32.6 mV (xcsa.xm4 at ss, 0 C, 1.08 V) over the four corners at both ends of temperature and supply (docs/records/corners.md, commit bea93a6) and over the crossings (docs/records/crossings.md) |
| R7 | No hysteresis | noise on the trailing edge could fire the discriminator twice | none needed if no hit fires twice | `make hysteresis`: 20 hits each of 2000 and 10000 e- at tt with seeded noise at IN sized from .noise, OUT pulses counted per hit (docs/records/hysteresis.md) | Met. `make hysteresis` (docs/records/hysteresis.md, commit bea93a6): 20 hits each of 2000 and 10000 e- at tt with seeded noise of 140 e- rms at IN sized from the noise bench (128 e- rms measured in the quiet stretch): at most one OUT pulse per hit, no hit fired twice and none was missed. A run of the same bench on commit 0955e13's channel with three times the noise made 2 of 3 hits of 2000 e- fire twice, which shows that the count works |
| X | Crossed corners | corners between the locked ones: ss 0 C 1.32 V; ff 70 C 1.08 and 1.32 V; sf and fs at 0, 27 and 70 C; transistors against passives | mended at the cause where a case failed: the integrating pair at W/L 1, 200 Newton iterations a point in the dac bench, a repeated trial in the threshold search | `make crossings` (docs/records/crossings.md); the failures that it found, with their causes, in docs/design-notes.md | Met (docs/records/crossings.md, commit a61cb88): every row of the benches run there is met at all eleven crossings, with the headroom bench at both ends of temperature and supply at each: t_fire at most 19.5 ns, tot_leakage at most 8.3 %, baseline_after_hit at most 52.7 e-, dac_dnl at most 0.17 LSB and dac_range at least 1285 e-, phase margins at least 63 deg, start-up at most 166 us, krum_window at least 0.19 V, saturation_margin at least 32.6 mV. The two cases the first record (commit 5185749) left open were mended: xib at fs, 70 C, 1.08 V is now 52.8 mV past its bar, after the integrating pair went from 8u/2u to 2u/2u; the dac bench at ss, 0 C, 1.32 V converges with 200 Newton iterations a sweep point; and the threshold search at that crossing repeats a trial 2 uV higher where ngspice found no operating point (docs/design-notes.md, Crossings) |
| X2 | A record that drops unmeasured rows | the first crossings record of commit bea93a6 said "Rows missed: 0" while hit, tot and twohit had no figure at any crossing, because signoff sim keeps none of a row's figures when one run fails and the record was built from the figures alone | albpixelfront/records.py reads signoff sim's "not measured" lines and lists each such row with its reason, counted as missed | tests/test_reports.py (test_record_lists_a_row_without_figures_as_missed); the crossings record of commit a61cb88, rerun after the fix | Met: the rerun lists every row at every crossing, none unmeasured |
