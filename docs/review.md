# Design review findings

The plan was reviewed before any circuit existed (DR1 to DR9), and the first
cut was reviewed again after it met every row at the four locked corners (R1
to R7, and the crossed corners). Each finding is answered below by a test or
a run of this project. Status is as of the runs named in each row.

## Review of the plan

| # | finding | answered by | status |
|---|---|---|---|
| DR1 | Krummenacher pair without drain-source voltage | The return device's drain is F, one PMOS Vsg above IN, joined to IN by a PMOS diode (spice/krum.spice); the headroom bench prints F less the tail (row krum_window of signoff/headroom.toml) at the four corners with temperature and supply at both ends, and `make headroom` writes docs/headroom.md; the model bench's Krummenacher block run sets the return current with OUT 150 mV over its balance against Ik - Ib_ref from replicas of the tail and of Mb at their operating voltages (row dr1_return_current) | Met, see R1 and the README's table: the return is 0.94 to 0.96 of Ik - Ib_ref at the four corners (model bench on the drawn channel, see M3) |
| DR2 | CSA output load three times the plan | hit bench at every corner (rows t_fire_typ, t_fire) on the extracted amplifier, Krummenacher, discriminator and DAC with the estimated wire loads between blocks; the calibration prints the gain it divides by (gain_uv_per_e) | Met on the extracted core, see README.md's table |
| DR3 | Bias-chain noise in the CSA load | RC low-pass (rhigh, cap_cmim) on VBP and VBPB inside the CSA; the noise bench's post script prints the ten largest device contributions at every corner | Met: no bias device is among the ten largest at tt. The largest is the Krummenacher's compensation device (24.4 % of the output noise power at tt, CI run of commit b2ccfd0, where the extracted devices carry numbers, xch.xkrum.x2) |
| DR4 | Discriminator release stretches TOT | follower clamps and a gated restorer in spice/disc.spice; hit and tot print fire_delay_ns and release_delay_ns; the model carries fire and release delays against the input slope, fitted from a discriminator block run at each corner (benches/model_disc.sp) | Met: the model's time over threshold at 10000 e- is within 1.2 to 2.6 % of the transistors' on the drawn channel at the four corners (row model_tot, CI run of 37a84f1) |
| DR5 | Benches at an unchecked operating point | benches/opcheck.spice, included by every channel bench: op, a 3 us settling run, baseline within 1 mV, KF drift under 0.1 mV/us, the integrating pair's gates within 20 mV of each other, OUT low; a bench prints no figure otherwise. The pair's balance is read from node voltages, since an extracted netlist renumbers its devices | Met in every bench |
| DR6 | "Did not fire" read from a stale measure | firing from the maximum of OUT over the window in every deck and in albpixelfront.measure.fired; tests/test_measure.py feeds a quiet record after one that fired, and a record that stops short | Met |
| DR7 | Nets between blocks never extracted | the channel is drawn whole (layout/channel.py) and is the models configuration's one cell for the channel benches, extracted flat; the estimates of spice/channel.spice are gone; `make extract` prints each net's wiring (python3 -m albpixelfront.wiring) | Met, see M1: the estimates were low on the CSA output and on TB |
| DR8 | Trim range thin at fast_cold | dac bench at every corner (row dac_range) | Met, see README.md's table |
| DR9 | Trim search too slow as one process per step | one libngspice session per sample (albpixelfront/session.py, albpixelfront/trim.py) | Met, see R5 |

## Review of the first cut

| # | finding | failing case | fix | test or run | status |
|---|---|---|---|---|---|
| R1 | The Krummenacher tail crosses IN at fast devices hot | ff, 70 C: tail 0.026 V under IN, Ma conducts backwards, TOT(10000 e-) 70.5 ns against 150.9 ns at tt (commit 4bc86ee) | Ma and the compensation device meet at F, which a PMOS diode on IN joins to IN, so the tail has to sit under F (0.19 V or more) rather than under IN; VREF stays a global reference, because an in-pixel replica of IN moved the baseline by 17 to 27 mV rms (docs/design-notes.md) | rows krum_window and saturation_margin (signoff/headroom.toml, temperature and supply at both ends at each corner), row tot_fast_hot (tot bench at ff, 70 C, 1.08 and 1.32 V, at least 75 % of tt's 181.6 ns), docs/headroom.md, docs/records/crossings.md | Met. F less tail at least 0.19 V (ff, 70 C, 1.08 V) at the four corners at both ends of temperature and supply, and every device of the headroom bench 32.6 mV or more past its bar; TOT(10000 e-) 198.9 ns at ff, 70 C, 1.32 V and 207.5 ns at 1.08 V against 208.0 ns at tt (CI run of commit bac4479; the same figures in docs/records/corners.md, commit bea93a6). The crossings in X |
| R2 | A hit is lost after a large one | tt, 10 nA: the CSA output 6.4 mV (about 290 e-) low 1 us after a 20000 e- hit, and a 1300 e- hit there does not fire | The integrator has a pair of its own, and while the discriminator fires its Mb gate is switched to the reference side, so KF keeps its charge; the hold comes from OUT through a capacitor, so no DC analysis sees it, and lapses by itself 1 to 6 us into an OUT that stays high | benches/twohit.sp (shift at 0.5, 1 and 2 us, and whether a 1300 e- hit there fires); row baseline_after_hit, at most 100 e- at 1 us at every corner | Met. Shift 1 us after the hit 4.6 to 23.7 e- at the four corners, and the near-threshold hit fires at 1 us at every corner (CI run of commit bac4479); at most 52.7 e- at the eleven crossings (docs/records/crossings.md, commit a61cb88). 0.5 us after the hit the return of the 20000 e- hit is not over yet (96 to 610 e-, and the hit does not fire at slow_cold and slow_hot), which no row judges |
| R3 | The global threshold is off centre | VTHR = baseline + the 1000 e- peak fired the typical circuit at 1225 e- at code 8 | benches/threshold.spice bisects VTHR until 1000 e- (true charge) just fires at code 8 at each deck's own corner, and the trim search does the same in the typical circuit; the first cut's untrimmed mean sat 114 e- over the typical circuit by the draw of its 30 seeds (seeds 31 to 60 give 1109 e-, docs/design-notes.md) | every channel bench prints vthr_found and thr_found_e; docs/records/mismatch.md | Met. The charge scan gives 1003.1 e- at the four corners (CI run of commit bac4479); untrimmed mean 982.5 e- over the 100 samples of `make mc`, 17.5 e- from 1000 e- against half an LSB of 93.6 e- (dac_range 1404 e- at tt), trimmed mean 997.3 e- (docs/records/mismatch.md, commit bea93a6) |
| R4 | The untrimmed spread is 447 e- rms; the trim reaches 2.2 sigma | 30 samples at tt, commit 39339b3 | no current ratio sets the baseline any more (the integrator's own pair and mirror); larger followers | `make spread` (one matched group's mismatch at a time, docs/records/spread.md); the CI run's 30 samples; row dac_range at every corner | Met. Untrimmed spread 264.9 e- rms over the 100 samples of `make mc` (docs/records/mismatch.md, commit bea93a6), under 300 e-, and dac_range at least 1221 e- at the four corners (fast_cold, docs/records/corners.md), 4.6 sigma. The groups, one at a time, add to 4.46 mV (198 e-) rms: the discriminator's input pair 43 %, the Krummenacher integrating pair 33 % since it went to W/L 1 for headroom (see X), the followers 12 % (docs/records/spread.md, commit bea93a6). The 100-sample sigma is a third above the groups' sum; 20 seeds a group leave each group's sigma uncertain by about 16 %, which does not explain the whole gap, and its cause is not found yet |
| R5 | CI too slow | 31 minutes on 8 cores, trim samples 265 to 408 s | trim: hits of 90 ns from the operating point, sources driven by alter, trip points only about the code picked; dac bench: codes set by alter, one sweep about each predicted trip (docs/design-notes.md) | the same seeds at tt with commit 386440e's (or 4bc86ee's) bench and command and with this one's, one after the other, CPU seconds (user and system) | The halving of a trim and a dac sample is met; `.ci/run`'s time sits at the 20-minute mark (below). The trim search: 78.8 and 84.1 s against 18.4 and 21.6 s (seeds 1 and 2, quiet machine, the search as of commit 8b9a67c), 103 to 135 s against 24 to 36 s (seeds 1 to 3, loaded machine, final search). A whole trim sample now also measures its trimmed threshold at the four ends of temperature and supply: 106.1 s against 69.2 s (seed 1, commit 4bc86ee against this one, loaded machine). One dac sample: 28 to 33 s against 7 to 16 s (seeds 1 to 4, quiet machine), 33.6 s against 14.3 s (seed 1, 4bc86ee against this one). `.ci/run` with the drawn core: 17 min 37 s wall and 117 core-minutes on 8 idle cores (CI run of commit 3f9b99a), under 20 minutes, but 20 min 34 s and 137 core-minutes for the same work on commit 1aafee2, so on this machine it sits at the 20-minute mark rather than safely under it; README.md has the breakdown. A trim sample now takes about 2 minutes of one core here (122 s on commit a61cb88, 132 s on commit 4e5eddb, side by side), so the 69.2 s above was not reproduced on this machine. On the drawn channel (commit 37a84f1) `.ci/run` takes 26.0 min and 185 core-minutes, over the 20-minute aim: the channel's configuration is bound by its 11,000 core-seconds (30 trim samples of 190 s, 34 dac runs of 65 s, the model bench's 500 s), and the flat extraction made each trim sample about a third slower; KLU instead of the default solver gave no gain (two trim and dac samples, 471 s against 481 s of CPU). Open, in signoff/pending (ci_time); the runs of commits 0f5333e and 38614d0 took 24.2 and 22.9 min, 171 and 164 core-minutes |
| R6 | Saturation margins at the slow corners | xkrum.xtail 2 mV, xcsa.xm4 20 mV, xdisc.xm2a 6 mV past the bar | booster source twice as wide; Krummenacher tail units in weak inversion and followers resized; discriminator redrawn for headroom | row saturation_margin (signoff/headroom.toml); docs/headroom.md; docs/records/crossings.md | Met. Least margin 32.6 mV (xcsa.xm4 at ss, 0 C, 1.08 V) over the four corners at both ends of temperature and supply (docs/records/corners.md, commit bea93a6) and over the crossings (docs/records/crossings.md) |
| R7 | No hysteresis | noise on the trailing edge could fire the discriminator twice | none needed if no hit fires twice | `make hysteresis`: 20 hits each of 2000 and 10000 e- at tt with seeded noise at IN sized from .noise, OUT pulses counted per hit (docs/records/hysteresis.md) | Met. `make hysteresis` (docs/records/hysteresis.md, commit bea93a6): 20 hits each of 2000 and 10000 e- at tt with seeded noise of 140 e- rms at IN sized from the noise bench (128 e- rms measured in the quiet stretch): at most one OUT pulse per hit, no hit fired twice and none was missed. A run of the same bench on commit 0955e13's channel with three times the noise made 2 of 3 hits of 2000 e- fire twice, which shows that the count works |
| X | Crossed corners | corners between the locked ones: ss 0 C 1.32 V; ff 70 C 1.08 and 1.32 V; sf and fs at 0, 27 and 70 C; transistors against passives | mended at the cause where a case failed: the integrating pair at W/L 1, 200 Newton iterations a point in the dac bench, a repeated trial in the threshold search | `make crossings` (docs/records/crossings.md); the failures that it found, with their causes, in docs/design-notes.md | Met (docs/records/crossings.md, commit a61cb88): every row of the benches run there is met at all eleven crossings, with the headroom bench at both ends of temperature and supply at each: t_fire at most 19.5 ns, tot_leakage at most 8.3 %, baseline_after_hit at most 52.7 e-, dac_dnl at most 0.17 LSB and dac_range at least 1285 e-, start-up at most 166 us, krum_window at least 0.19 V, saturation_margin at least 32.6 mV. The two cases the first record (commit 5185749) left open were mended: xib at fs, 70 C, 1.08 V is now 52.8 mV past its bar, after the integrating pair went from 8u/2u to 2u/2u; the dac bench at ss, 0 C, 1.32 V converges with 200 Newton iterations a sweep point; and the threshold search at that crossing repeats a trial 2 uV higher where ngspice found no operating point (docs/design-notes.md, Crossings) |
| X2 | A record that drops unmeasured rows | the first crossings record of commit bea93a6 said "Rows missed: 0" while hit, tot and twohit had no figure at any crossing, because signoff sim keeps none of a row's figures when one run fails and the record was built from the figures alone | albpixelfront/records.py reads signoff sim's "not measured" lines and lists each such row with its reason, counted as missed | tests/test_reports.py (test_record_lists_a_row_without_figures_as_missed); the crossings record of commit a61cb88, rerun after the fix | Met: the rerun lists every row at every crossing, none unmeasured |

## Review of the repaired channel

The channel of the corners issue was read again before the model and the
drawn channel were built on it: its netlists, the corner, crossing and
mismatch records, and the extracted waveforms of the model bench's 10000 e-
hit at each corner (benches/model_hit.sp writes the amplifier output and OUT).

| # | finding | failing case | fix | test or run | status |
|---|---|---|---|---|---|
| M1 | The wire loads between blocks were estimates, low on two nets | the first drawn channel (54.97 x 39.95 um) put 25.5 fF on the CSA output against the 5 fF estimate (10.3 fF of it between blocks) and 9.8 fF on TB against 3 fF; the gain at the discriminator input fell from 22.0 to 19.7 uV/e- (hit bench at tt on that channel, tree of commit 22fa986) | the drawn channel is simulated in every channel bench; the compact floorplan brought the CSA output to 21.9 fF, TB to 7.0 fF; the stability and discriminator-delay benches carry the between-block part (IN 2.8, CSA output 6.7, TA 1.35, TB 1.8 fF) | CI's `signoff run` on the extracted channel; `make extract` | Met: every binding row on the extracted channel at the four corners (README's table, CI run of 37a84f1); t_fire 16.5 ns at tt. Beyond the corners, on the compact channel (commit a7734e0): hit and startup at ff, 70 C and at ss, 0 C, each at 1.08 and 1.32 V, t_fire 16.2 to 16.8 ns and start-up 27 to 186 us; the bias block's DAC line at ff, 70 C, 171 and 197 nA |
| M2 | The model's gain read off a small pulse | an instant tanh return made the 1000 e- pulse lose 25 % in its rise, so the fitted gain (29.4 uV/e-) overshot the 10000 e- peak by 23 %, and a too-fast fall cancelled it in time over threshold (3.2 % at tt) | the return's lag (9 to 19 ns), fitted from the Krummenacher block run, in the model | row model_tot at every corner; the datasheet's TOT against charge | Met: 1.2 to 2.6 % (CI run of 37a84f1); from 2000 to 20000 e- at tt the model is within 3 % of the transistors (docs/datasheet.md, `make datasheet` on 1fc5e19) |
| M3 | The return current is Ik - Ib_ref, not Ik/2 | at balance Mb carried 16.1 nA and Ma 9.8 nA of a 25.9 nA tail at tt (a probe of the return block run on the extracted blocks, commit 6365197): Mb's drain at VDD against Ma's at F, with channel-length modulation at L = 1 um | kept: 208 ns at 10000 e- suits the counter, and the row holds the return to Ik - Ib_ref | row dr1_return_current (0.85 to 1.15) | Met: 0.94 to 0.96 |
| M4 | The baseline undershoots after a large hit | tt: the amplifier output 9.4 mV (about 470 e-) under its baseline 70 ns after OUT falls on a 10000 e- hit, 11.3 mV at fast_cold, on the first drawn channel (model bench, commit 28f8c03); within 0.3 mV by 800 ns | none in this issue: a hit under about 1500 e- within some 300 ns of a large hit's end fires late or not at all, which sets the counter's dead time; the specification states no count rate | the model bench prints undershoot_e at each corner; row baseline_after_hit holds 1 us after a 20000 e- hit | Open, reported: 251 to 348 e- on the compact channel (slow_cold to fast_cold, CI run of 37a84f1) |
| M5 | Analog power at fast_cold | 20.4 uW on the extracted channel at fast_cold (power bench at the four corners on the first drawn channel, tree of commit 22fa986) | none: the specification's power row is at typical, 1.2 V and 27 C, where it is 17.2 uW | the power bench at the four corners (`signoff sim ... power`) | Reported |
| M6 | Time over threshold moves from pixel to pixel | 11.0 % rms at 10000 e- over 30 seeds at tt, from one tail unit and a weak-inversion return pair | none: a per-pixel calibration of time over threshold takes it out | `make totspread` (docs/records/totspread.md) | Withdrawn (R15) |
| M7 | The channel does not fit half a pixel | 55.00 x 34.61 um against 55 x 27.5 um | three attempts (docs/design-notes.md, "Channel area") | signoff/pending, channel_area | Out of reach: the blocks drawn apart take 1822 um2 of 1512.5 |
| M8 | The model's leakage shift | the model moves time over threshold by 2.4 % between 0 and 10 nA at slow_hot, the transistors by 6.3 % | none yet: the model carries leakage through the return and the baseline only | README's table, row tot_leakage | Open, reported |


## Review of the drawn channel

The drawn channel of commit 8a99921 was read again before the double column
tiles it: its margins where the first cut's repairs went in, CI's cost, and
the channel's wiring. The figures below come from `signoff run
signoff/albpixelfront.toml` on the tree of commit 6f63501 (the final
circuit; the same circuit as the CI run named in README.md) unless a row
names another run; "edited" runs changed devices or capacitors of an
extracted netlist by hand to try a remedy before drawing it
(docs/design-notes.md, "Return after a hit and TOT against leakage").

| # | finding | failing case | fix | test or run | status |
|---|---|---|---|---|---|
| R8 | TOT against leakage moved with the extraction | 2.7 / 6.5 / 7.2 / 0.2 % (tt, slow_cold, slow_hot, fast_cold) on the extracted channel of 8a99921: F's 5.5 fF of wiring to nets other than IN and a 6 um diode carried only the keep-alive's 2 to 13 nA with no leakage, so F swung 42 mV during a hit at slow_hot; then the baseline's own shift with leakage (1.1 to 2.0 mV), from the integrator's gain of 22 to 37 | F drawn short (0.74 fF of wiring), the keep-alive sink at 0.5/10 um (9 to 13 nA at every corner), xm2 at 0.3/10 um (30 mV of KF for 10 nA), the follower dummies off fb; a cascode on the integrating pair was tried and has no headroom at 1.08 V, 70 C | rows tot_leakage_margin (at most 3 %, the four corners) and tot_leakage_margin_fast_hot (ff, 70 C, 1.08 and 1.32 V); the model bench's row model_leak_shift | Met: 1.50 / 2.62 / 2.90 / 0.86 %, and 0.91 and 0.48 % at ff, 70 C. The model's shift is 1.00 to 1.47 points off the transistors' (row model_leak_shift, pending with its cause not traced) |
| R9 | Noise rose with the keep-alive sink and the wiring | ENC 122 e- (first cut, schematic), 127.6 (schematic), 138.7 e- (extracted, tt) | attempts, each with its figure at tt on the extracted channel: (1) the channel's wiring written out by hand, IN's between-block wiring 2.82 to 1.63 fF and csaout's 6.69 to 4.86 fF: 138.7 to 137.8 e- (commit ac6331e), and 2 fF more on IN costs only 0.76 e-; (2) the R8 and R10 repairs need the keep-alive at 9 to 13 nA and xm2 at twice its W/L: 151.8 e- (edited on the old netlist: 152.8, and 143.6 with the old 0.15 um sink, 145.0 with the old xm2); (3) xm2's noise is its channel noise in strong inversion, 24 % of the output noise power at tt before and 33 % now (the noise bench's post script, xch.x178 of the extracted channel), which a lower W/L would cut only at the price of R8's baseline shift and of xm2's headroom at ss, 0 C (docs/design-notes.md) | the noise bench's ten largest devices (post script); row enc_typ_stretch | Stretch missed: 151.8 e- at tt; enc met at every corner, 142.5 to 165.6 e- (slow_hot) against 180 |
| R10 | Undershoot after a large hit | 90 ns after OUT falls on 10000 e- the output was 294 e- under its baseline at tt with 10 nA, 860 e- at slow_hot with none (probe of 8a99921) | F short and fast (R8), Mb half of Ma on a 0.8-unit tail so the pair's linear return slows to about 40 ns, the dummies' gates off fb; removing fb's wiring, the hold node's 0.34 fF into kg and the channel's OUT-to-VBNK 0.84 fF from the extracted netlist each took a further 20 to 45 % off (edited), which the drawing within its outline did not reach | benches/twohit.sp: the largest excursion under the run's own baseline within 1 us after OUT falls on 10000 e-, at 0 and 10 nA, and a 1300 e- hit 50 ns after OUT falls; rows undershoot_after_hit and refire_after_hit | Missed after three recorded attempts, in signoff/pending with the best figures: 329 and 375 e- at tt (10 and 0 nA; 295 and 605 before), 201 and 230 at slow_cold, 219 and 273 at slow_hot, 495 and 536 at fast_cold; the 1300 e- hit fires at the slow corners and not at tt and fast_cold. On the schematic it is 111 to 392 e- (`make schematic`, commit 5543743), so the return loop itself rings and the next attempt belongs in the circuit (the pair's transconductance against the follower and amplifier lags), not only in the drawing |
| R11 | A general router wired the channel | layout/routing.py, an A* grid router | layout/channel.py writes out each net's path from the blocks' pin labels and stops on a touch or a missed pin; the router is gone | `signoff run signoff/channel.toml` (DRC, LVS); `make extract` prints each net's wiring before and after | Met: DRC clean, LVS match, 55.00 x 34.61 um, the IN shield kept; IN 6.69 to 5.50 fF and csaout 21.91 to 20.08 fF in all (commit ac6331e, docs/design-notes.md "Channel wiring"). The area row's third attempt was an analysis and not drawn, as signoff/pending now says |
| R12 | CI too costly for two cores | 81 min and 160 core-minutes on two cores (8a99921) | transients at the print step their figures need, with a TMAX only where edges matter; the threshold search by alter without a reset a trial; trim's typical VTHR once a run and its firing runs ended at the fire; dac sweeps without gmin stepping (docs/records/ci-speed.md) | every figure of the old and new benches side by side on the same seeds on 8a99921's circuit (docs/records/ci-speed.md, albpixelfront/ci_speed.py); `.ci/run` on a clean clone under two cores and on all cores, README.md | Met: see README.md for the two-core time of the final tree; the channel's benches took 6413 core-seconds before and 2746 after on the old circuit, every figure within 1 % or its own resolution |
| R13 | Records on older circuits | the mismatch, crossings, spread and hysteresis records named commits before the drawn channel; 283 e- rms untrimmed over the CI run's 30 seeds of 8a99921 against 265 e- over 100 samples of an older circuit | rerun on the final circuit | `make mc`, `make crossings`, `make spread`, `make hysteresis` | `make mc` (docs/records/mismatch.md, commit 49c817c): untrimmed 260.9 e- rms and trimmed 54.9 e- rms over 100 samples, no sample at the end of the trim's reach, worst DNL 0.264 LSB. The CI run's 30 seeds of the same circuit give 259.9 e- rms, so here 30 seeds and 100 agree within 0.4 %; a sigma from 30 samples is uncertain by about 13 %, and the old 283 against 265 e- (7 % apart, on two different circuits) sits inside that; the candidates named before (the bias block's two-finger devices sharing a draw) were not separated. `make crossings` (docs/records/crossings.md, commit 3cb2b77, the circuit of e71a872): every row met at ten of the eleven crossings, including the undershoot and refire rows' own figures there; at ss, 0 C, 1.32 V the hit, tot and two-hit benches gave no figure, since their calibration run started with the amplifier output at the supply (a second operating point that the opening check, at its own VTHR, did not meet), so 8 rows are unmeasured there and the crossing is in signoff/pending. `make spread` did not write its record: one of its 20 samples (sample 10, `signoff sim records/spread.toml spread --schematic --samples 20` on commit e71a872) found OUT crossing VDD/2 three times within 40 uV of its DC sweep, which the trip measurement refuses, so signoff kept no value of any group; the one-crossing rule was not relaxed, and the record of commit bea93a6 stays, naming that commit. `make hysteresis` (docs/records/hysteresis.md, commit a6e3879, the circuit of e71a872): with 151 e- rms of seeded noise at IN, no hit of 2000 or 10000 e- fired twice and none was missed. |
| R14 | Stability bench excited through the injection source | krum_stability 102.3 deg at tt | benches/stab.sp sets vinj_ac 0 | stab, corners and crossings, 0 and 10 nA, commit 9317690 | Met: least krum, 53.9 deg (ff, 70 C, 1.32 V, no leakage) |
| R15 | Time-over-threshold spread from an older circuit | M6's 11.0 % rms is of commit 4201865, before Mb was half of Ma | withdrawn from docs/krummenacher.md | none | Not measured on this circuit |
| R16 | Wide-metal spacing that the drc check missed | csa and channel: M5.e and M5.f, the filter plates 0.22 um apart (commit 51e36d6) | plates 0.6 um apart; filter capacitors 11.12 x 8.805 um | make spacing in CI; planted fault in signoff/csa.toml; noise and stab at ff 70 C both supplies and slow_cold, 0 and 10 nA, against 51e36d6 | Met: no pair in any drawn cell, the fault caught, every small configuration SIGNOFF PASS (CI run of commit 466a568); ENC within 0.24 e- and margins within 0.16 deg off the corners |
