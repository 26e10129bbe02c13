# Design notes

Each entry is a failure met while designing the channel, with its cause and
the fix. Figures name the run that made them.

## Circuits

**Bias mirrors ran 20 % high.** The NMOS mirror units (W = 1 um, L = 2 um)
copy a diode at Vds = 0.33 V into drains at 0.7 V, and the kit's output
conductance at this length adds about 20 %: the CSA load carried 9.1 uA and
the Krummenacher reference 16 nA against a 25 nA tail, so the pair sat at
16/8.7 nA. Fix: 14 load units in place of 16, and the reference line from
four tail units in place of five (pair at 11.8/12.9 nA, load 8.0 uA, from an
operating point of the CSA and Krummenacher with the bias block at tt).

**DAC range three times the plan.** The DAC line inherits the same
systematic excess twice (bias line and its mirror), so with eight tail units
into the DAC diode the unit current was about 62 nA: range +/-2030 e- and an
LSB of 270 e- (dac bench, tt), whose quantisation alone costs 78 e- rms of
the 100 e- budget. Fix: five tail units; range +/-1252 e- at tt and
+/-1128 e- at fast_cold, LSB 3.7 mV at tt (CI run of commit 39339b3).

**Booster source out of saturation at slow_cold.** The cascode gate sat at
0.90 V at ss, 1.08 V, 0 C, which left the booster's PMOS source 0.18 V of
Vds against a Vdsat of 0.16 V (headroom bench, first cut). Fix: the cascode
twice as wide (W = 8 um), which lowers its gate, and the booster source and
its bias diode at W = 2 um for a lower Vdsat (docs/headroom.md).

**Operating point lost at slow_cold.** With the real discriminator in place
the plain operating point failed at slow_cold, and ngspice's transient
fallback left the CSA output at the rail and IN at 0.1 V. The benches' check
caught it (baseline 475 mV from its settled value, Mb at 2.9 times Ib_ref),
so no figure was printed. Fix: a `.nodeset` near the baseline on IN, the CSA
output and the integrator nodes, in benches/opcheck.spice; the check still
judges the result.

**DAC sweeps that start from a transient solution.** The first point of many
of the dac bench's sweeps converged only by the transient fallback (23 times
at slow_cold in the first full sign-off run). In one mismatch sample of the
first CI run (sample 29) the fine sweep of code 14 then gave a crossing at
9.69 V, far outside the sweep, and a DNL of 2400 LSB. The sweeps ran upward,
so each began in the fired state, whose operating point nothing had proved.
Fix: every sweep runs downward from the idle state, as the trim search's
already did, and a sweep counts only if OUT is low at its start and high at
its end, the CSA output stays within 1 mV of its baseline at both ends, and
the trip lies inside the sweep. With this no sweep at tt or slow_cold needed
the fallback (`signoff sim ... dac --corner tt,slow_cold`).

**Untrimmed spread above the plan.** The 30-sample run gave 447 e- rms
before trim against the plan's 240 e-, with a mean of about 1340 e- at
mid-scale (CI run of commit 39339b3). The single-device Krummenacher tail and
reference set the baseline through the pair's current ratio, 2 nUT (about
75 mV) per unit of relative error, and a weak-inversion device of 2.5 um2
carries about 7 % of current error. Fix: the integrator got a pair of its own
with a mirror load (below), so no current ratio sets the baseline any more.
With one matched group mismatched at a time (`make spread`, 20 seeds at tt on
commit 6647dc0 plus the hold) the groups add to 196 e- rms, the
discriminator's input pair 149 e- of it; the whole baseline moved 2.3 mV rms
over 16 seeds of an operating point, against about 9 mV before.
**VREF window closes with fast devices hot.** With VREF at 0.6 V the
Krummenacher tail sat 0.218 V under IN at tt and 0.158 V at fast_cold, but
at ff, 70 C only 0.026 V, so Ma conducted from IN during a hit
(docs/headroom.md of commit 2492541). The weak-inversion Vgs of the follower
and of Ma and the Vgs of the input device itself fall together with process
and temperature while VREF is fixed: about 0.21 V of spread against a window
of about 0.16 V. Three remedies:
- Follower sizes (first cut, one sweep): 0.26 to 0.30 V of spread remained.
- A replica of IN in the bias block (the input device at its current
  density plus a 210 kohm rhigh drop) as the Krummenacher reference. The
  window held at the four corners and at ff, 70 C, but the crossings of
  transistors against passives closed it again (ss with bcs resistors left
  the tail device 12 mV short of saturation, ff with wcs resistors left Ma at
  its bar), and the replica's own mismatch moved the baseline by 17 mV rms
  (16 seeds, operating point at tt), 27 mV with a larger replica, which no
  trim can cover. The baseline reference has to be common to all pixels.
- Kept: the return device and the compensation device meet at a node F, and
  a PMOS diode on IN joins F to IN, so F sits one PMOS Vsg above IN and Ma's
  drain is 0.19 V or more above its tail at every corner and crossing run
  (krum_window, headroom bench with temperature and supply at both ends).
  A 2 nA sink on IN keeps the diode conducting without sensor leakage. VREF
  stays a global reference. TOT(10000 e-) at ff, 70 C is 179 ns at 1.32 V
  against 182 ns at tt (`signoff sim ... hit tot ... --corner
  tt,slow_cold,slow_hot,fast_cold` with the tot_fast_hot row, on the
  commit that adds the hold).

**Integrator on the return pair.** With KF integrating the return pair's
own Mb, every charge returned also discharged KF, by Q/Ckf (6.4 mV for
20000 e-), and the baseline ratio rested on a single-device tail and
reference. Fix: a second, small pair on the same followers, with a PMOS
mirror load, drives KF; the return pair's Mb dumps into VDD.

**Baseline low after a large hit.** The second review found the CSA output
6.4 mV (about 290 e-) under its baseline 1 us after a 20000 e- hit at tt. The
two-hit bench (benches/twohit.sp) prints the shift at 0.5, 1 and 2 us and
whether a 1300 e- hit there fires. Attempts:
- Separate integrating pair with a 4 nA tail: 296 to 317 e- at tt, because
  the pair still turns over during the hit and discharges KF by its tail for
  the whole time over threshold.
- Tail of 1 to 2 nA, and the compensation device as two in series for less
  gm: 145 to 182 e- at tt, and start-up at slow_cold still 402 mV from its
  end point after 400 us.
- Integrator tail switched off by OUT: KF still fell 2 to 4 mV, because the
  mirror node and the pair's tail drifted while the tail was off and took
  microseconds to come back at nanoamps.
- Kept: while OUT is high, the integrating pair's Mb gate is switched from
  fb to fa, so the pair stays biased and balanced and KF keeps its charge. A
  timer (2 nA into 24 fF) ends the hold 3 to 10 us after OUT rises, so a DC
  analysis or a threshold under the baseline finds the loop closed as before.
  Shift at 1 us: 2 to 27 e- at the four corners, 39 and 57 e- at ff, 70 C
  (1.32 and 1.08 V).

**A port and a node of one name.** The first hold circuit named its internal
node `hold` beside the port `HOLD`; SPICE names are not case-sensitive, so the
hold inverter drove the discriminator's output and OUT stuck high after the
first hit. Fix: the internal nodes are `held` and `heldb`.

**Operating point at slow_cold with the hold.** With the timer and the hold
gates the plain operating point at slow_cold fell to gmin stepping and
settled with the CSA output at the rail (base_op 1.08 V), which the benches'
check caught. Fix: nodesets on F, the timer node and OUT as well.

## Discriminator and DAC

The figures in this section come from the discriminator's and the DAC's own
block benches at tt, with the input driven by ideal sources. Those benches
were design aids and are not kept in the project; the channel benches now
cover both blocks.

**Plain two-stage comparator too slow.** A mirror load, a PMOS gain stage and
two inverters fired in 15.7 ns and released in 13.4 ns: the mirror output
swings 0.39 to 1.10 V and the input ramp current needs about 13 ns to slew
it. Fix: follower clamps on the decision node, gated by the gain-stage
output, which keep it within about 0.1 V of its trip level.

**Slow release and fired-state current.** With the clamps the gain stage no
longer reaches a rail when fired (0 to 0.6 V), and a restorer with a fixed
pull-down drew 2.15 uA and released slowly. Fix: a restorer NMOS gated by the
gain-stage output with a 0.5 uA limiter; release at tt went from 7 to 4.7 ns.
A stacked restorer that raised its threshold made release 17 ns at slow_cold
and was dropped.

**Dead band on the idle side.** The NMOS clamp holds the decision node about
0.1 V below the gain stage's trip, so fire took about 11 ns. Wider clamps or a
wider gain device made it worse through Miller charge. More pull-down on the
gain stage, an offset-free load and minimum-width DAC switches brought fire
to 8.4 ns (disc alone, tt).

**DAC drain charge on the load nodes.** Units of W = 0.5 um added about
0.5 fF each to the decision node. Fix: W = 0.3 um, L = 10 um units and
0.15 um switches.

**Systematic offset of the mirror load.** The two load devices saw different
Vds at the trip, which gave 2.4 mV of offset; a 0.75 um2 load gate also put
the mirror pole near 3 ns. Fix: load W = 0.4 um, L = 0.7 um, which brings the
two drains level at the trip.

## Benches and tools

**Comparisons in ngspice's control language wrote files.** `let x = a > b`
redirects output to a file named `b`, and `<` reads one, so the first hit
bench computed nothing and left a file `op1.half`. Fix: `gt`, `lt`, `and`.

**Vectors of an earlier analysis were out of reach.** Each analysis opens a
new plot, and a `let` in a later plot does not see the earlier ones, so the
operating-point check read as missing. Fix: plot-qualified names (`op1.half`,
`tran1.op_ok`); the check and the calibration are shared includes that fix
the plot numbers.

**Transients 20 s each.** `tran 0.1n 2.4u` also caps the time step at 0.1 ns,
24,000 points for a run that is idle for 2 us. Fix: the settling check runs
coarse (10 ns steps, 3 us), and each hit is a 300 ns window.

**DAC bench five minutes a corner.** 800 DC points a code at 0.2 mV. Fix: a
2 mV sweep, then 40 uV steps over 5 mV about the coarse trip.

**Trim code picked from DC thresholds read high.** With a slow first
discriminator the transient threshold of a sample was 500 to 700 e- above its
DC estimate, so the picked code missed 1000 e- by that much. Fix: the trim
search corrects every code's DC estimate by the sample's own difference at
mid-scale.

**Injected charge read 1 % low.** At a time step equal to the 1 ns edge the
trapezoid over the injection current misses part of the edge. Fix: the trim
search's gain run takes steps of 1e-4 of its window.

**libngspice.** A fatal deck error cannot be recovered in the same process,
and a failed circuit load keeps the previous circuit, so a following analysis
silently ran the old deck. The trim session marks the library dead on the
exit callback and refuses further calls. The library also prints past its
callbacks to C stdout, which the sign-off tool parses, so stdout goes to the
run's log during every library call, and it reads `.spiceinit` only from the
working folder, so the session loads the kit's OSDI models itself.

**Per-device noise lines.** ngspice prints each device's sources under
NAME_SOURCE and once more under the bare NAME, which repeats one of them;
adding all lines counts that source twice. The noise report skips bare names.
Channel noise and induced gate noise of one device are correlated, so a
device's share, added in power, is an upper bound.

**Noise analysis after a transient.** A `.noise` run placed after the
calibration transient aborted with "too many iterations without convergence",
because its operating point started from the transient's last state. Fix: the
noise bench runs `reset` before `.noise`, so the analysis starts from a fresh
operating point with the nodeset.

**No loop probe inside a subcircuit.** This ngspice has no `loop` analysis,
and a Tian probe needs a series source in the loop, which a bench cannot put
inside a block. Fix: the CSA brings the output plate of Cf (FB) and the
cascode gate (CG, fed from BO) out as ports, which the channel ties together;
the stability bench opens the loops there, and the Krummenacher loop between
the CSA output and the Krummenacher input.
