# The Krummenacher feedback at 1.2 V

The amplifier's feedback capacitor is discharged, and the sensor's leakage
is sourced, by the leakage-compensating feedback of F. Krummenacher ("Pixel
detectors with local intelligence: an IC designer point of view", NIM A305,
1991), as described in "The Front-End Electronics", chapter 3 of *Pixel
Detectors: From Fundamentals to Applications*, section 3.3.2.5. A
differential pair compares the amplifier's output with a reference. Its tail
carries 2Ib, so at balance each side carries Ib, and a compensation device M2
with a large capacitor on its gate supplies the leakage plus Ib. A hit turns
the pair over: one side's Ib is switched off, the input node is discharged by
exactly Ib whatever the leakage, and the capacitor holds M2's current. The
pulse width then grows linearly with charge (section 3.3.2.3, T = Q/Ib).

That circuit was drawn in 0.25 um CMOS at 2.5 V. This page says what changed
on the way to the kit's 1.2 V sg13_lv devices, why, and which run shows the
result. The circuit is spice/krum.spice; its block diagram is in the README.

## What changed

| topic | 0.25 um origin | here | why |
|---|---|---|---|
| pair inputs | the amplifier output and a reference, straight onto the pair's gates | both through matched NMOS source followers (xfa on VREF, xfb on the output), each on five tail units | at 1.2 V the amplifier's input sits at 0.34 to 0.49 V; a pair whose gates sit at the 0.6 V baseline leaves its tail less than a Vds above the input, and the return device conducts backwards into IN (design review DR1) |
| return device's drain | the amplifier input | F, one PMOS Vsg above IN, joined to IN by the diode xpc (6u/1u), kept on by a 9 to 13 nA sink from IN (0.5u/10u) and drawn with 0.74 fF of wiring | keeps the return device's drain at least 0.1 V over its tail at every corner; F's capacitance delays the return and hands it back after a hit, so F is drawn short and the diode kept on whatever the leakage (R8) |
| integrator | the pair itself drives the compensation gate | a second pair (xia/xib) on the same followers, with its own mirror load, drives Ckf (0.5 pF), and is held balanced while OUT is high | the return pair's imbalance during a hit no longer discharges Ckf, so the baseline comes back at once after a large hit |
| mirror ratios | tail 2Ib, so the return is Ib, half the tail | tail Ik is 0.8 of a 1u/5u unit on a 25-unit diode fed with 0.6 uA (about 21 nA at tt); Mb is half of Ma, so Ma carries about 55 % of Ik at rest and the return, Ik less Mb's standing current, is about 12 nA | the offset pair widens the linear range, so the return inside it slows to about 40 ns against the follower, tail and amplifier lags and rings less after a hit (docs/review.md, R10) |
| compensation gate filter | the capacitor on M2's gate alone | Ckf, then 300 kohm of rhigh and 150 fF (3.5 MHz) to M2's gate; M2 is 0.3u/10u in strong inversion | keeps the integrating pair's noise off M2, which is still the largest noise source at the amplifier output (33 % of the output noise power at tt); at 0.3 um KF moves about 30 mV for 10 nA of leakage, so the integrator's finite gain shifts the baseline less (R8) |
| threshold trim | not part of the feedback | the baseline is VREF plus the integrating pair's and followers' offset, so the trim DAC has to cover that spread too | the untrimmed spread is 260 e- rms over the 30 seeds of the sign-off run on the tree of commit 6f63501, and the trim reaches more than four sigma of it |

## Figures

| figure | value | run |
|---|---|---|
| return device's drain F over its tail, least over the corners | 0.201 V (fast devices, 70 C, 1.08 V), against a 0.1 V bar | row krum_window of signoff/headroom.toml, `signoff run signoff/headroom.toml` on the tree of commit 32c3239 |
| every transistor's Vds past its saturation bar, least | 32.5 mV (xcsa.xm4, slow_cold, 0 C, 1.08 V) | row saturation_margin, same run |
| tail current Ik, tt | 20.6 nA | model bench of `signoff run signoff/albpixelfront.toml` on the tree of commit 6f63501, at tt (return block run's log, tail replica) |
| Mb's standing current Ib_ref, tt | 9.07 nA | same run (replica of Mb at its operating voltages) |
| return current, OUT 150 mV over its balance, against Ik - Ib_ref | 11.65 nA against 11.57 nA (1.007) at tt; 0.99 to 1.04 at the four corners | row dr1_return_current, same run |
| return's linear range a, pair ratio k and lag | 85 to 117 mV, 1.24 to 1.44 and 6 to 10 ns over the corners | albpixelfront/model_parameters.json, from the same run's model bench |
| leakage compensation's high-pass corner | 27 kHz (slow_hot) to 183 kHz (fast_cold), 71 kHz at tt | model bench's fit of the amplifier's transfer, same file |
| time over threshold at 10000 e-, 0 to 10 nA of leakage | moves by at most 2.90 % (slow_hot), and by 0.91 % at fast devices, 70 C | rows tot_leakage and tot_leakage_margin, sign-off run on the tree of commit 6f63501, the drawn channel |
| baseline 1 us after a 20000 e- hit | at most 55.3 e- (slow_cold) | row baseline_after_hit, same run |
| undershoot within 1 us after a 10000 e- hit, 10 and 0 nA | 201 to 536 e- (fast_cold worst), against 100 e- | row undershoot_after_hit, same run; pending (docs/review.md, R10) |
| time over threshold at 10000 e- over mismatch samples | not measured on this circuit | none: docs/records/totspread.md is of the circuit of commit 4201865 |
| trim range about mid-scale, least over the corners | 1245 e- (fast_cold) | row dac_range, sign-off run on the tree of commit 6f63501 |
| trim step at the discriminator input | 3.5 to 4.5 mV per code | albpixelfront/model_parameters.json |

The return current, Ik less Mb's standing current, comes from a single
tail device and a pair in weak inversion, so it spreads from pixel to pixel;
that spread in time over threshold is not measured on this circuit. It moves
the time over threshold of each pixel, not its threshold, and a per-pixel
calibration of time over threshold against charge takes it out.
