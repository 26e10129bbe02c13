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
| return device's drain | the amplifier input | F, one PMOS Vsg above IN, joined to IN by the diode xpc | keeps the return device's drain at least 0.1 V over its tail at every corner |
| integrator | the pair itself drives the compensation gate | a second pair (xia/xib) on the same followers, with its own mirror load, drives Ckf (0.5 pF), and is held balanced while OUT is high | the return pair's imbalance during a hit no longer discharges Ckf, so the baseline comes back at once after a large hit |
| mirror ratios | tail 2Ib, so the return is Ib, half the tail | tail Ik is one 1u/5u unit on a 25-unit diode fed with 0.6 uA (about 25 nA); the return is Ik less Mb's standing current | Mb's drain sits at VDD and Ma's at F, so at L = 1 um channel-length modulation gives Mb more than half the tail at balance |
| compensation gate filter | the capacitor on M2's gate alone | Ckf, then 300 kohm of rhigh and 150 fF (3.5 MHz) to M2's gate; M2 is 0.15u/10u in strong inversion | keeps the integrating pair's noise off M2, which is still the largest noise source at the amplifier output |
| threshold trim | not part of the feedback | the baseline is VREF plus the integrating pair's and followers' offset, so the trim DAC has to cover that spread too | the untrimmed spread is 283 e- rms over the CI run's 30 seeds, and the trim reaches more than four sigma of it |

## Figures

| figure | value | run |
|---|---|---|
| return device's drain F over its tail, least over the corners and crossings | 0.19 V (fast devices, 70 C, 1.08 V), against a 0.1 V bar | row krum_window of signoff/headroom.toml, CI run of 3f9b99a; docs/headroom.md |
| every transistor's Vds past its saturation bar, least | 32.6 mV (slow_cold, 0 C, 1.08 V) | row saturation_margin, same run (unchanged in the CI run of 37a84f1) |
| tail current Ik, tt | 25.9 nA | model bench of the CI run of 37a84f1 at tt (return block run's log, tail replica) |
| Mb's standing current Ib_ref, tt | 16.2 nA | same run (replica of Mb at its operating voltages) |
| return current, OUT 150 mV over its balance, against Ik - Ib_ref | 9.22 nA against 9.73 nA (0.95) at tt; 0.94 to 0.96 at the four corners | row dr1_return_current, CI run of 37a84f1 |
| return's linear range a (Ir tanh(V/a)) and lag | 59 to 72 mV and 9 to 19 ns over the corners | albpixelfront/model_parameters.json (make model-parameters on 4201865) |
| leakage compensation's high-pass corner | 29 kHz (slow_cold) to 223 kHz (fast_cold), 96 kHz at tt | model bench's fit of the amplifier's transfer, same file |
| time over threshold at 10000 e-, 0 to 10 nA of leakage | moves by at most 7.2 % (slow_hot) | row tot_leakage, CI run of 37a84f1, the drawn channel |
| baseline 1 us after a 20000 e- hit | at most 31.9 e- (slow_cold) | row baseline_after_hit, same run |
| time over threshold at 10000 e- over 30 mismatch samples | 11.0 % rms | docs/records/totspread.md |
| trim range about mid-scale, least over the corners | 1238 e- (fast_cold) | row dac_range, same run |
| trim step at the discriminator input | 3.5 to 4.5 mV per code | same file |

The return current's spread over mismatch (last rows but two) comes from a
single tail unit and a 2u/1u pair in weak inversion; it moves the time over
threshold of each pixel, not its threshold, and a per-pixel calibration of
time over threshold against charge takes it out.
