# Design notes: benches and trim search

Failures met while reworking the global threshold, the trim search and the
DAC bench, with cause and fix. Figures name the run that made them.

**Typical threshold 23 % over its setting.** With VTHR at the baseline plus
the CSA step of a 1000 e- hit, the circuit without mismatch at code 8 fired
at 1225 e- at tt (trim session, charge bisection at VTHR 0.6136 V). At code 8
the DC trip lies 2.55 mV under the baseline (116 e-: half an LSB of the DAC
and the discriminator's own offset), and a hit needs 111 e- more than its DC
level because the CSA peak is brief.
Fix: benches/threshold.spice bisects VTHR until a hit of exactly 1000 e-
(true charge) just fires, then bisects the charge at that VTHR as a check,
at each deck's own corner; the trim search does the same in the typical
circuit. At tt VTHR is 0.60874 V and the check gives 996.9 e- (6 e-
resolution), in the hit bench and in the trim search alike.

**Gain read high when the discriminator fired.** A discriminator that fires
kicks the CSA output up by 2 to 4 mV. The trim search measured each
sample's gain with a 1000 e- hit at the working VTHR, so every sample whose
threshold was under 1000 e- read 24 to 26 uV/e in place of 22 uV/e (seeds 1,
2, 3 and 5 of the first cut). Its code thresholds were then squeezed by the
same factor, and seed 1 was trimmed to 1190 e- (code 12 picked from an
estimate of 1057 e-). The calibration of the decks had the same fault where
the 1000 e- peak passed the fixed VTHR of 0.62 V: at slow_hot the gain read
20.93 in place of 19.88 uV/e and the ENC 133.8 in place of 140.8 e- rms, at
slow_cold 21.36 in place of 20.95 uV/e (noise bench, commit 386440e against
this one). Fix: both gain runs hold VTHR 0.1 V over the baseline and fail if
OUT rises.

**Injected charge read 0.3 % low in the calibration.** The integral of the
injection current stopped 20 ns after the edge, while IN was still 0.3 mV
under its rest level, so 3 e- of the 1000 e- had not yet passed the
injection capacitor (1054.7 e- against 1057.9 e- at tt). Fix: the integral
runs to 200 ns after the edge, where IN is back within 0.03 mV.

**Untrimmed mean of the first cut over the typical circuit.** The 30-sample
run of commit 39339b3 gave a mean of 1339 e- before trim, 114 e- over the
typical circuit's 1225 e-. The same netlist with seeds 31 to 60 gives
1109 e-, and seeds 1 to 60 together 1224 e- (60 samples, standard error
62 e-). Commit 386440e, which only moved the four DAC diode units from the
bias block into the DAC and so hands the draws of each seed to other
devices, gives 1193 e- for seeds 1 to 30. With a spread of 447 e- the
standard error of a 30-sample mean is 82 e-, so the shift was 1.4 standard
errors of one draw, not a property of the circuit or of the search. Runs:
charge bisection, DC trip point and operating point of each sample with the
first cut's trim search settings (0.3 ns steps, VTHR 0.61355 V), seeds 1 to
60 on each netlist.

**Operating point by gmin stepping in every run.** From the old nodeset the
plain operating point gave up after 100 iterations for most VTHR values near
the trip (1500 iterations by gmin stepping), so each 90 ns hit of the trim
search cost 1.0 s, of which 0.7 s was its operating point, and each DAC
sweep began the same way. Fix: the nodeset also starts the discriminator in
its idle state (OUT low), which makes the same operating points converge in
about 25 iterations. The checks that judge the result are unchanged.

**Trim search three times too slow.** A sample took 99 to 104 s at tt (commit
386440e, seed 1 and 2, one core): 25 transients of 300 ns with a fine-step
gain run of 12 s, 43 resets of the deck at 0.2 s each, and 32 sweeps for the
trip points of all 16 codes. Fix: hits at 10 ns in a 90 ns window, the gain
run at 0.1 ns steps (the charge integral is the same to 0.02 %), sources
driven by alter with a reset only when the code changes, searches bracketed
about their estimates, and trip points only for code 8, code 15 and the
codes about the one picked.

**DAC bench three times too slow.** 32 sweeps, each starting with an
operating point by gmin stepping, and a reset of the deck for each code
(33 s at tt). Fix: the nodeset above, the code set by alter on the pin
sources, and one 40 uV sweep about the predicted trip for codes 1 to 14,
with the two sweeps of the old bench where the trip is not inside it.

**Code picked with the excess of mid-scale.** A hit needs more charge over
its DC estimate the higher its threshold: 47 e- at 205 e- (seed 1) against
97 e- at 1000 e- (typical circuit). The trim search corrected every code's
DC estimate with the excess found at mid-scale, so a sample with a low
untrimmed threshold was trimmed high: with the trim search of commit 8b9a67c
the trimmed mean was 1026 e- (29 samples at tt, 45 e- rms). Fix: the excess
found at the picked code rechecks its neighbours, and a neighbour predicted
nearer the target is bisected too (mean 1012 e-, 47 e- rms, 30 samples).

**Sample that fires at rest.** With VTHR from the charge scan, 4.8 mV lower
than before at tt, seed 12 has OUT high at rest at code 8, and the trim
search stopped there. Fix: such a sample's untrimmed threshold is its DC
estimate, a negative number (-62 e- for seed 12, said in the log), and the
trim goes on to the code that brings it up, with the typical circuit's excess
in place of its own.

**Operating point by gmin stepping in some samples.** For 7 of 30 samples
the operating point of every transient needed gmin stepping from the bench's
nodesets, 0.8 s a hit against 0.45 s. Fix: where the operating point at a
code needs stepping, the trim search loads the deck again with a nodeset on
every node at that solution (the same seed gives the same draws, which the
CSA output is checked to show); seed 3 went from 35 to 29 s.

**Hard points where OUT flips in a DC sweep.** The first sweep point past the
trip cannot start from the point before it, and ngspice's fallback, an
operating point by dynamic gmin stepping, takes 1000 to 8000 iterations
there, in about a third of the sweeps at random. Plain gmin stepping in ten
steps (gminsteps=10) halved that at tt but ran into the transient fallback
at nearly every point at slow_cold, and disabling gmin stepping ended in the
transient fallback with the CSA output off its baseline at one point at
slow_cold. Both were dropped; the DAC bench now checks the baseline at every
point of a sweep, not only at its ends.

## ngspice

**Plot names in conditions.** `{$plot}.vector` is expanded in `let` but not
in the condition of `if`, which then reads a vector named `{tran3}.x`. Fix:
copy it with `let` first.

**Six digits through `$&`.** A vector substituted with `$&` prints six
significant digits, 1 uV of VTHR, which the threshold search accepts.

**Source changes without a reset.** `alter vinj dc = X` and
`alter @vinj[pwl] = [ ... ]` change a source without re-reading the deck.
The DC value must change with the waveform, since the operating point of a
transient takes the DC value and the first time point the waveform's.
