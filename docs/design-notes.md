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
With one matched group mismatched at a time (`make spread`, 20 seeds at tt,
docs/records/spread.md of commit f2b0d19) the groups add to 169 e- rms, the
discriminator's input pair 128 e- of it; the CI run of commit b2ccfd0 gives
185.5 e- rms over 30 samples before trim. Since the integrating pair went to
W/L 1 for headroom (Crossings, below) the groups add to 198 e- rms
(docs/records/spread.md, commit bea93a6), 100 samples give 264.9 e- rms
(docs/records/mismatch.md) and the CI run of commit 3f9b99a 234.1 e- rms.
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
  A sink of a few nA on IN keeps the diode conducting without sensor leakage. VREF
  stays a global reference. TOT(10000 e-) at ff, 70 C is 200.9 ns at 1.32 V
  and 210.1 ns at 1.08 V against 210.3 ns at tt (CI run of commit b2ccfd0).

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
- Hold by a timer: while OUT is high, the integrating pair's Mb gate is
  switched from fb to fa, so the pair stays biased and balanced and KF keeps
  its charge, and a current-starved timer with a NAND of OUT ended the hold
  a few microseconds into an OUT that stays high. Shift at 1 us 2 to 27 e-,
  but the dac bench lost codes 13 to 15 at tt and read 0.30 LSB of DNL: a DC
  sweep through the trip meets OUT at mid-level, where the timer's reset
  still holds its node high and the NAND already holds, so the integrator is
  open in DC and the operating point is lost. A long device from fb to Mb's
  gate that kept the loop weakly closed while held did not cure it.
- Kept: the same switch, with the hold coupled from OUT through a 24 fF
  capacitor onto a node that a small sink pulls to ground. Every hit starts
  a hold, a falling OUT ends it, and it lapses by itself 1 to 6 us into an
  OUT that stays high; a DC analysis sees no hold at all, and the dac bench
  reads 0.057 LSB at tt again. Shift 1 us after the hit 1.0 to 19.4 e- at
  the four corners, and the 1300 e- hit fires at 1 us everywhere (CI run of
  commit b2ccfd0).

**Stretch ENC missed at tt.** With the Krummenacher repairs the ENC at tt
rose from 122 e- (first cut) to 145.5 e- on the extracted core (CI run of
commit b2ccfd0), against the stretch row's 130 e- (binding row 180 e-: met). The compensation device xm2
now carries the return pair's rest current as well as the leakage, 17 to
27 nA, and is the largest source at the CSA output (24.5 % of the output
noise power at tt), ahead of the leakage's own shot noise (15.7 %); the small
sink that keeps the diode into IN conducting adds 7.8 % (noise bench's post
script at tt, CI run of commit b2ccfd0). Not fixed: two compensation devices in series would halve xm2's
share but, tried before the diode into IN was added, left the integrating
pair 7 mV short of saturation at ss, 70 C, 1.08 V; the sink could run at
1 nA. The stretch row gates nothing. With the integrating pair at W/L 1 the
ENC at tt is 141.0 e- (CI run of commit 3f9b99a).

**A port and a node of one name.** The first hold circuit named its internal
node `hold` beside the port `HOLD`; SPICE names are not case-sensitive, so the
hold inverter drove the discriminator's output and OUT stuck high after the
first hit. Fix: the internal nodes are `held` and `heldb`.

**Operating point at slow_cold with the hold.** With the timer and the hold
gates the plain operating point at slow_cold fell to gmin stepping and
settled with the CSA output at the rail (base_op 1.08 V), which the benches'
check caught. Fix: nodesets on F, the timer node and OUT as well.

## Discriminator, second cut

Failures met while bringing the discriminator's devices to 30 mV past their
saturation bar and drawing it, each with its cause and fix. Block figures come
from a design-aid bench of the discriminator alone (VBND from a unit diode on
0.62 uA, DAC at mid-scale from 39 nA units, 22 mV overdrive through 10 kohm),
which is not kept; channel figures name their `signoff sim` run.

**INN-side pair out of saturation.** At slow_hot M2A sat 6 mV past its bar
(docs/headroom.md). TB idles about 0.1 V under TA, where the idle clamp holds
it, and TA sat 0.5 V under VDD on a strong-inversion load, while the pair in
moderate inversion needed Vdsat + 50 mV (0.18 V) instead of 4 UT. At a 0.7 V
input it was 80 mV short at slow_hot and fs, 70 C. Fix: the pair in weak
inversion (W/L 3.1), the gain device wider so that it trips with TB above TA,
and the idle clamp at L 0.3 so that the idle TB sits closer to that trip. M2A
now keeps 133 mV at fs, 70 C, 1.08 V in the channel.

**Tail out of saturation at a low input.** A copy of the VBND diode runs in
moderate inversion and needs 0.17 to 0.20 V. At ss, 0 C a 0.45 V input left
the tail 0.11 V. Fix: the tail in weak inversion (4 UT bar), mirrored from an
eighth of a VBND unit: eight units in series, a PMOS turn-around and a
one-finger diode, 0.15 uA more supply current.

**Trim reach lost to a deep weak-inversion pair.** With W/L 5 and a 1.9 uA tail
the pair's gm/I rose and the reach at fast_cold fell from 24.3 to 16.8 mV.
Fix: W/L 3.1 and a 1.55 uA tail (ratio 18 on the diode); dac bench range at
fast_cold 1116 e- against 1128 e- before.

**Weak-inversion tail moves with its Vds.** DIBL at L 1 adds 20 to 40 % to
the tail between 0.15 and 0.45 V, so the tail runs 1.25 uA at slow_cold and
1.65 uA at fast_cold. Accepted. L 2 gains little and costs twice the area.

**Large gain device slowed release.** A gain device of W 1.2, L 0.3 matched to
a W/L 4 load put 3 fF of gate and Miller charge on TB. Fix: minimum length,
W 0.8.

**DAC headroom and load mismatch.** A W/L 4 load (0.25 um2) left VDD - TA at
0.22 V at ff, 70 C, where the DAC units need 0.28 V, and raised the load's
share of the offset. Fix: load W 0.75, L 0.75 (0.56 um2); the pair grew to
3.1 um2 a side so that the offset stays at 4.2 mV sigma (120 samples, block
bench, 4.2 mV before). The slower mirror costs about 1 ns of fire delay (hit
bench t_fire at tt 11.1 ns against 10.1 ns). VDD - TA at ff, 70 C is 0.31 V
with 40 mV of idle overdrive, but only 0.21 to 0.24 V in this tree's channel,
whose baseline sits 65 mV under VTHR there and starves the diode.

**Release slower than before (open).** The hit bench's release delay is 7.0,
13.9, 9.1 and 5.4 ns at tt, slow_cold, slow_hot and fast_cold against 4.8,
11.4, 8.9 and 3.3 ns before. The tail is smaller at the slow corners and TB
carries about 20 % more capacitance. A larger tail costs the INN-side pair's
headroom at fs, 70 C and the trim reach.

**Y on a long trunk.** In the first layout the gain-stage pull-down sat two
rows from the gain device, and Y ran on a 6.5 um Metal3 trunk: 2.8 fF of
wiring on a 3 fF node, and 3 ns on the extracted fire delay. Fix: the
pull-down beside the clamps, Y on a short Metal1 bar (1.35 fF).

**TA and TB shorted to the tail in the layout.** The script compared rounded
strip positions with unrounded ones, so the drain strips got the tail's vias.
LVS caught it. Fix: round both sides.

## Trim DAC layout

### Circuit

**Units out of saturation in the headroom bench's idle state.** With VTHR at
the fixture's 0.62 V, about 70 mV (2800 e-) above the baseline at ff, 70 C,
the unit margin is 50 mV at code 8 (the figure in docs/headroom.md) but
falls to -150 mV at code 15 (ff, 1.32 V, 70 C) and -119 mV (ff, 1.08 V,
70 C). The pair then gives M1 less current than the DAC steers into TA, so
TA rises until the units starve (TA 1.22 V at 1.32 V). No unit size can
serve that state. In the states that set the threshold the margins hold:
at least 89 mV at the trip point of every code and at least 78 mV idle at
a 1000 e- threshold (VTHR 25 mV over the baseline), at every locked corner
and crossing run. No change was made.

**Headroom for TA up to 1.05 V.** With W = 0.3 um the units keep 30 mV past
their bar only while VDD - TA is at least 0.275 V at ff or sf, 70 C
(0.255 V at tt, 0.235 V at ss, 0 C), from a sweep of one unit against its
drain at the bias line's current. At 1.32 V that is TA up to 1.045 V, less
the on-switch drop (up to 5 mV at the trip), so about 21 mV is left at
TA = 1.05 V. Units of W = 0.4 and 0.5 um (L = 10 um) reach TA = VDD - 0.265
and VDD - 0.255 V, with sigma(I)/I of 1.7 and 1.55 % against 1.94 % (200
units of the kit's mismatch model at tt) and t_fire 10.25 and 10.41 ns
against 10.08 ns at tt (hit bench). They were not kept: the gain is 10 to
20 mV at a level that the present discriminator does not reach (TA at most
0.995 V at ff, 1.32 V, 70 C), and the planted fault
tests/faults/dac_msb_seven_units.patch carries the unit width in its context
lines, so it would no longer apply. The discriminator must keep
VDD - TA and VDD - TB at 0.28 V or more at ff and sf, 70 C.

**MSB switch in saturation at ss, 1.08 V, 0 C.** The switch that steers
eight units to TB carries 256 nA with Vgs - Vth of only 22 mV, so it drops
133 mV at the trip and 187 mV idle, more than its Vdsat of 0.116 V: it works
as a cascode, not in triode. The units behind it keep at least 219 mV of
margin there, because TA and TB sit low at that corner, so the current is
unchanged. No change was made; a wider switch would halve the drop at the
cost of drain charge on TB.

**dac bench without a figure at slow_cold.** With the two end dummies in
the schematic (they carry no current), the first point of the coarse sweep
of code 12, 80 mV above the baseline, converged only through ngspice's
transient fallback, and the bench rightly refused the sweep, so dac_dnl and
dac_range had no figure at slow_cold (`signoff sim
signoff/albpixelfront.toml dac --corner slow_cold --samples 0`). Units of
W = 0.4 um (code 12) and 0.5 um (three sweeps) failed the same way, and so
did the extracted layout in the channel (code 13), while the schematic
without dummies converged. At that start TA rides up until the units
starve, as in the first entry. In scratch copies of benches/dac.sp a coarse
window of +/-45 mV, or a coarse sweep starting 20 mV above the previous
code's trip, brought every sweep of the schematic through (dnl_max_lsb
0.0465, range_e 1129 e-), but the second still lost codes 9, 10 and 12 of
the extracted layout, some in the fine sweeps 2.5 mV from the trip. The
operating point after each `reset` near the trip is fragile at slow_cold
whatever the window. The bench is not part of this block and was not
changed.

### Layout

**Track coupling slowed firing.** In the first drawing the group tracks sat
0.45 um apart and ran the whole width of the array. The extracted nodes
behind the switches came to 8.6 fF (n3), 7.5, 7.0 and 4.6 fF (n0), with TA
at 4.7 and TB at 4.1 fF, mostly coupling between neighbouring tracks and
drops. These nodes reach TA or TB through the on-switches, so with the
extracted DAC in the channel (a scratch copy of the models configuration
with the tdac layout key) t_fire at tt rose from 10.08 ns on the schematic
to 14.67 ns (hit bench). Fix: tracks and buses 1 um apart, each track only
as long as its group, no track for the single LSB unit, the MSB track
nearest the array so that the drops beside it are short, and drops 0.16 um
wide. The nodes are now 3.6, 3.3, 2.7 and 1.6 fF, TA 2.9 and TB 2.1 fF, and
t_fire is 12.58 ns at tt and 12.45 ns at slow_hot (10.08 and 10.83 ns on the
schematic). The 3 fF wire estimate on TA and TB in spice/channel.spice does
not cover this wiring inside the DAC.

**Metal1 area of the inverter supply vias.** The pads under the vias from
the inverter sources to the Metal2 supply were 0.061 um2 against 0.09 um2
(M1.d). Fix: the pads run 0.2 um further up.

**Metal2 end cover at the VBPD vias.** The VBPD track ended 0.035 um past
the vias at the gate contacts (M2.c1, 0.05 um). Fix: the track runs 0.3 um
past them.

**Buried-layer notch at the well tap.** The nBuLay that ntap1 draws around
itself and the one that the well generates 1 um inside its edge left a gap
under 1.5 um at both ends of the tap (NBL.b). Fix: the tap starts 1.25 um in
from the well's edges, and the well ends at the tap's own well edge, so the
tap's buried layer sits on the generated one.

## Krummenacher layout

### Schematic

**Halves would break the channel benches.** Splitting xia, xib, xfa and xfb
into named halves in spice/krum.spice breaks benches/opcheck.spice, which
reads `@n.xch.xkrum.xib...[ids]`, and the device list of benches/headroom.sp.
Fix: the four devices stay whole in the schematic; the layout draws each as
two halves in parallel, which LVS merges. Only the dummies were added (four
follower dummies tied whole to fa or fb, two integrator dummies on ia with
their gates on itail).

**Extracted devices lose their names.** With the drawn block in the channel
(a scratch copy of signoff/albpixelfront.toml with a krum layout key) every
channel bench stops in benches/opcheck.spice: `no such device
n.xch.xkrum.xib`. The extracted netlist numbers its devices (xib is X25 and
X33, xlb is X31). Not fixed here: opcheck is not part of this block. With
those two probes renamed in a scratch copy, the channel works on the
extracted block (below).

### Layout

**Area set by the capacitors.** Ckf, Ckg and Ct are 440 um2 of MIM. With
0.6 um of Metal5 around each, 1.72 um between top plates (TopMetal1 1.64 um
apart) and the towers that bring kf and kg down beside the supply plate, no
arrangement under 27.5 um high holds them in less than about 550 um2; 18 x
18 um and 10 x 10 um squares would need 30.9 um of height. Fix: Ckf drawn
20.45 x 15.845 um and Ckg 14.73 x 6.79 um, the same areas (324.0 and 100.0
um2; the perimeter term moves C by under 0.2 %). The block is 22.8 x 25.55
um = 582.7 um2, against the 440 um2 aimed at; the devices alone fit in about
22 x 21 um.

**Bent resistor length.** The kit's rhigh cell with five bends reports its
stripe length (16.1 um) and b = 5, which the model turns into 100.0 um of
effective length; the schematic's straight l = 100u would have disagreed
with the extraction. Fix: the schematic gives the cell's l = 16.1u, b = 5.

**Resistor implant against the mirror's.** The rhigh heads came 0.09 um from
the pSD of xpc and the mirror load (pSD.b, 0.31 um). Fix: the PMOS rows sit
0.25 um higher.

**Implant gap between xm2 and the timer PMOS.** 0.30 um of pSD gap (pSD.b).
Fix: one pSD rectangle over the timer PMOS, 0.35 um from xm2.

**Gate pads beside stripes.** A 0.3 um pad under a 0.15 um device sat 0.125
um from its own stripes (M1.b). Fix: pads 0.33 um below the active, and no
stripe routed through the pad row.

**Well tap over xpc's gate pads.** The tap, placed 1.25 um in from the well
edge as in the DAC, crossed xpc's gate contacts. Fix: the tap starts right
of xpc.

**TopMetal1 tabs.** The tab down to the tmr tower was 1.26 um wide and the kg
tab ran past the edge of Ckg's top plate (TM1.a). Fix: tabs 1.64 um wide,
the kg tower inside the plate's height.

**Ct's plate open.** LVS found Ct's ground plate on its own net. Fix: a via
stack from the plate down to the top ground rail.

**OUT loaded by its bus.** The first extraction gave OUT 15.2 fF of wiring,
8.7 fF of it to the VREF bus running beside it over the whole width, and
t_fire at tt rose from 15.16 ns (krum schematic) to 16.83 ns with the
extracted block in the channel. Fix: each gate bus ends at its last gate,
0.2 um wide, the VREF and OUT joins 1 um apart and the pins on the joins:
OUT 8.4 fF, t_fire 16.22 ns at tt and 13.07 ns at slow_cold (hit bench, the
scratch configuration above).

### Found outside this block

- benches/headroom.sp probes `xtdac.xu1` by name, so once the DAC was drawn
  it gave no figure. Fix: the headroom bench and its rows moved to
  signoff/headroom.toml, which lists no layout.
- saturation_margin missed on xdisc.xm2a (0.0286 V at tt, 70 C, 1.08 V and
  -0.0049 V at slow_cold, 70 C, 1.08 V). Fix: the redrawn discriminator
  (above).

### Capacitor-coupled hold (redrawn)

**The hold lapses early at fast_cold.** After the hold section was redrawn
to match the schematic (Ch from HOLD to hold_ac, the sink xti on hold_ac,
the inverter xip/xin), `signoff run signoff/krum.toml` has DRC clean, LVS
matching and return_current met at tt (5.96 nA) and slow_cold (5.84 nA),
but fast_cold prints no figure: held falls at 2.08 us, 1.08 us after HOLD
rises, so the bench's held_min check (1.5 to 2.5 us) fails. The schematic
fails the same way (`signoff sim signoff/krum.toml krum_return --corner
fast_cold --samples 0 --schematic`: held falls at 2.16 us). Cause: xti, 0.15
um wide, sinks 12.8 nA at fast_cold (6 nA or so at tt), not the 2 nA that the
schematic's comment gives, because a 0.15 um device does not scale from the
1 um tail unit. The drawing also lowers the coupled step on hold_ac (peak
1.03 V against 1.14 V at tt) by its wiring and gate load. Fix: the hold need
only outlast a hit (under 0.5 us for 20000 e-), so the circuit stays; the
schematic's comments now give the sink's real current and a lapse of 1 to
6 us, and the block bench measures the return current 0.2 to 0.6 us after
the step, inside the shortest hold (signoff run signoff/krum.toml: SIGNOFF
PASS).

### Damped return and short F (redrawn)

**F loaded by its wiring.** The drawing before the sizes of 0a3fca0 ran F
as about 16 um of Metal4 from the return pair, low in the block, up to xm2 and
xpc, under the Ckf plate and 0.6 um beside the VBNK riser: 5.3 fF of wiring
to nets other than IN, 2.0 fF of it to VBNK, 1.6 to VDD and 0.5 to kg
(`signoff run signoff/krum.toml --only drc,lvs,pex` on the tree of 6f1dc38).
Fix: xm2 keeps its row with its drain at the left end, xpc (two 0.5 um
fingers) stands just left of it and the return pair right above xpc in a
notch of the well, xma's two 1 um fingers sharing one F diffusion. F is
4 um of Metal1 with no wire along it: 0.47 fF to nets other than IN and
0.26 fF to IN (`signoff run signoff/krum.toml` on fd1b459; 0.49 fF in the
channel's extraction, `signoff run signoff/channel.toml --only
drc,lvs,pex` on the same tree). xtail moved from the tail bank to beside
the pair: the tail node carries 1.06 fF (1.33 fF before). fb carries
10.91 fF (10.63 fF before): its riser to the pair's new place, against
follower tracks that now end at the stripes they join.

**Return current short at slow_cold.** On fd1b459 `signoff run
signoff/krum.toml` gives return_current 5.43 nA at tt, 6.57 nA at fast_cold
and 4.77 nA at slow_cold, under the 5 nA bar; DRC, LVS and extraction pass.
Cause: the new sizes leave the schematic 0.15 nA of margin (5.15 nA at
slow_cold, `signoff sim signoff/krum.toml krum_return --schematic`), and
the drawing loses 0.38 nA in two ways. xma is drawn as two 1 um fingers,
whose narrow-width shift the schematic's single 2 um finger misses: the
schematic with ng=2 on xma gives 4.96 nA, the extracted netlist with xma
as one 2 um finger 4.94 nA. HOLD's edge reaches kg and kf through the Ckg
and Ch plates (kg to hold_ac 0.34 fF, as in the earlier drawing) and lowers
xm2's current: 4.93 nA with those capacitors taken out. (The last three
figures: ngspice on scratch copies of the slow_cold run folders of the two
commands above, one line edited.) Not fixed: it needs a device change,
which the layout may not make. On the same extraction xtail at w = 0.75 um
gives 5.17 nA at slow_cold, and at w = 0.8 um 5.59, 6.14 and 7.17 nA at
slow_cold, tt and fast_cold (scratch copies as above, xtail's line
edited).

### Layout after 6de1e87 (xtail 0.8 um, xm2 0.3 um, dummy gates on VSS)

**LVS after the schematic change.** 6de1e87 left the drawing of fd1b459
behind: LVS failed on xtail's and xm2's widths and on the follower dummies'
gates, still tied to their sources. Fix (5b1d4da): the kit cells at the new
widths; the left dummies' gate pads on a Metal1 line up the empty tail
column to the bottom VSS rail, the right ones on Metal2 east to the Metal4
VSS strap at the right edge. On the way, on drafts of that commit
(`signoff run signoff/krum.toml --only drc,lvs,pex`): row 2's right pad went
up to Metal4 at the strap, where its Metal3 landing merged with xsf's fb
feed and shorted fb to VSS (LVS: fb unmatched); it now goes up 0.7 um
further left, 0.09 um under the pad row, between the two switch feeds
(which also cleared an M2.b space). xtail's taller gate came within 0.18 um
of xti's (Gat.b): xti moved up 0.1 um and the NMOS inverters with it (their
pads then hit xti's gate, Gat.b again).

**Figures on 5b1d4da** (`signoff run signoff/krum.toml -j 3`: SIGNOFF
PASS). return_current 6.14 nA at tt, 5.59 at slow_cold, 7.16 at fast_cold.
F 0.47 fF of wiring to nets other than IN. fb 8.27 fF of wiring, OUT
excluded (9.97 fF on fd1b459): fa 2.76, VSS 2.41, VDD 1.59, VBNK 0.47; its
dummies' gate pads and ties are off it. Magic gives fb's follower
diffusion as as = 2.47 pm2, ps = 31.7 um on one dummy: the four 1.5 um
stripes that the dummies at the row ends need.

**Not reached.** fb's 5 fF: the rest lies in the fa and fb tracks over the
rows, the five tail risers and the 12.8 um riser to the return pair, and
needs the follower rows and the pair nearer each other. The hold nodes'
couplings are as on fd1b459: hold_ac to kg 0.34 fF and to kf 0.16 fF
through Ckg's and Ch's top plates, 1.72 um apart, and Ch's tower; TopMetal1
needs 1.64 um width and space, so no grounded strip fits between the
plates, and the outline leaves at most 2.9 um between them. held (0.20 fF)
and heldb (0.15 fF) reach ia where their Metal2 runs to the inverters cross
the mirror's gate, held reaches itail (0.12 fF) beside the xit riser.

### xpc at 6 um again (after e601734)

**No room for the 6 um diode.** e601734 put xpc back at w=6u l=1u; drawn in
the place of the 1 um one (two fingers at the F column under the pair), the
fingers grew the cell to 26.17 um, shorted IN to VBNK and broke NWell rules.
Fix: xpc (two 3 um fingers, F in the middle) stands in the slot left of the
mirror load, from the resistor's heads (its pSD 0.31 um from their EXTBlock,
EXTB.c) to 0.62 um under the pair, and 0.21 um left of the load's active;
its F stripe joins the pair's over the run to xm2. The pair and its pads rise
0.53 um and xpb 0.49 um; the tail strap, xmb's supply via and the fa track
follow.

**VBNK under OUT's band.** xpb's VBNK pad, still above its gate, raised the
riser's top into the channel's OUT band on Metal3 (`make layout`: "OUT on m3
touches a block shape"). Fix: xpb's pad below its gate's right end on the
riser, and the riser's Metal4 end kept at (10.5, 24.22) where the channel's
VBNK wire lands. With the top tap 0.05 um higher the channel grew 0.05 um
(it clears the cell's top shapes); xpc 0.02 um lower and the pair's pads
0.02 um nearer its stripes kept the tap at 24.75 um.

**Top tap near xpb's gate.** `signoff run signoff/krum.toml --only drc,lvs`:
pSD.j, the top tap's pSD 0.3 um from xpb's raised gate. Fix: the tap starts
at 11.6 um, right of xpb; the Metal1 rail still reaches xpb's source.

**fb over its bar.** The first extraction gave fb 8.28 fF of wiring (OUT
excluded), above 8.27 fF: the fa track over the pair's pads ran 0.25 um from
fb's pad track. Fix: the fa track 0.2 um higher.

**Figures** (the commit that adds this note, on e601734; `make layout`,
`signoff run signoff/krum.toml -j 3` and `signoff run signoff/channel.toml
-j 3`: both SIGNOFF PASS). Cell 22.80 x 25.55 um, pins unchanged. F 0.74 fF of
wiring to nets other than IN (0.47 fF with the 1 um diode): VDD 0.21, tail
0.19, fa 0.15, VSS 0.10. fb 8.14 fF, OUT excluded (8.27 on e601734's
drawing): fa 2.63, VSS 2.44, VDD 1.58, VBNK 0.48. return_current 6.11 nA at
tt, 5.57 at slow_cold, 7.12 at fast_cold.

## Amplifier layout

### Schematic

**Two 10 x 10 um capacitors and Cf do not stack in 25 um.** With 0.6 um of
Metal5 around each plate and 1.64 um between top plates, two 10 um squares
and Cf need 26.2 um of height, and each top plate at its own potential
needs a tower beside the supply plate. Fix: xcp and xcb drawn 11.12 x
8.805 um (97.9 um2; "Filter plates' spacing" below) with VDD as their top
plate, one TopMetal1 sheet over both and one tower; each filtered bias net
is the bottom plate of its capacitor and reaches it by a Via4 in the
plate's margin. The schematic lists VDD first (the top plate) and the drawn sizes.

**Bent resistor length.** The resistors are rhigh cells of eight 11.9 um
stripes (b = 7); the schematic gives l = 11.9u, b = 7, which the model
turns into 99.94 um, as in docs/notes-krum.md.

**xm4 as two fingers.** xm4 sits in one PMOS row with a finger of xm5, at
that row's 2 um finger width. The schematic gives ng = 2 (w = 4u as
before). xm5 is drawn as three 4 um fingers and one 2 um finger (14 um),
which LVS merges; its schematic line is unchanged.

### Layout

**Drawing grid.** Cf's position came from the capacitor length
100/11.12 um, 1 nm off the 5 nm grid, and every device placed from it was
off grid (signoff run, drc: Offgrid on nine layers). Fix: the capacitor
length and the IN level are rounded to 5 nm.

**TopMetal1 notches.** The supply tower's tab stood 0.93 um out of the
supply sheet's edge, and the IN tab stopped 5 nm short of Cf's own top
metal, which the PCell draws only 1.26 um wide (TM1.a, 1.64 um). Fix: the
supply tab is flush with the sheet's left edge; the IN tab covers Cf's
whole top metal at 1.64 um of height.

**Metal2 area at CG.** The CG via's pad was 0.09 um2 (M2.d, 0.144 um2).
Fix: the pad runs 0.25 um further up.

**Filter plates' spacing.** The two filter capacitors' Metal5 bottom
plates, each over 10 um wide, faced each other along 12.32 um only 0.22 um
apart, where M5.e asks for 0.24 um and M5.f for 0.6 um. The kit's deck that
signoff's drc check runs reported neither: it takes the separation between
Metal5 and its own wide part with KLayout's shielding on, and the pair of
two wide plates gave nothing (the same separation without shielding gives
both). Fix: the plates 0.6 um apart and each capacitor 0.19 um shorter,
11.12 x 8.805 um (97.9 um2; 148.5 fF against 151.6 fF in an ngspice AC run
of cap_cmim at cap_typ; with 300 kohm the corner goes from 3.5 to 3.6 MHz),
so that the block keeps its 24.16 um. A block 0.38 um taller instead lifted the
csaout strip over it onto the discriminator's Metal3, where channel.py
stopped. `make spacing` (layout/spacing.py) takes the four wide-metal rules
without shielding on every drawn cell; it catches the planted fault
tests/faults/csa_filter_plates_close.patch (signoff/csa.toml). Off the
locked corners, noise and stab at ff, 70 C, 1.08 and 1.32 V and at
slow_cold, each at 0 and 10 nA, moved ENC by at most 0.24 e- and the phase
margins by at most 0.16 deg against commit 51e36d6 (`signoff sim
signoff/albpixelfront.toml noise stab` on commits 3bed120 and 51e36d6):
ENC at most 163.3 e- (ff, 70 C, 1.08 V, 10 nA), Krummenacher margin at
least 53.9 deg (ff, 70 C, 1.32 V, no leakage), as before.

**Gain lost to the capacitor's edge.** The extraction gives 0.27 fF from
IN to FB beside the MIM device itself, about 5 % of Cf; moving the IN tab
off the bottom plate's margin changed it by under 1 %, so it comes from
Cf's own edges. The charge gain falls from 27.44 to 25.92 uV/e- at tt
(24.89 to 23.62 at slow_cold, 30.47 to 28.62 at fast_cold; `signoff sim
signoff/csa.toml csa_gain --corner tt,slow_cold,fast_cold --schematic`
against `signoff run signoff/csa.toml`). Not fixed: the rest of IN's wiring
is 1.4 fF, against the sensor's 80 fF.

## Benches and trim search, second cut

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

### ngspice

**Plot names in conditions.** `{$plot}.vector` is expanded in `let` but not
in the condition of `if`, which then reads a vector named `{tran3}.x`. Fix:
copy it with `let` first.

**Six digits through `$&`.** A vector substituted with `$&` prints six
significant digits, 1 uV of VTHR, which the threshold search accepts.

**Source changes without a reset.** `alter vinj dc = X` and
`alter @vinj[pwl] = [ ... ]` change a source without re-reading the deck.
The DC value must change with the waveform, since the operating point of a
transient takes the DC value and the first time point the waveform's.

## Records

**Spread record with no mismatch on the drawn blocks.** The first `make
spread` on the drawn core gave one trip point for every discriminator
group: the channel's configuration simulates the extracted netlists, whose
devices carry numbers, so no instance matched a group and the spread script
switched the kit's mismatch off everywhere. Fix: the spread record runs with
`--schematic`. Its gain run also stopped on a trim bench that now proves its
operating point first; the spread script does so too.

## Crossings

**Integrating pair out of saturation at fs, 70 C, 1.08 V.** The crossings
record (commit 5185749) found xib 9 mV short of its bar (4 UT, 118 mV) with
10 nA of leakage. KF is one Vsg of the compensation device under VDD, and the
slow PMOS needs 0.54 V there, so KF sat at 0.536 V; the 8u/2u pair carried
its 4 nA tail at a Vgs of 2 mV, so the tail sat at the followers' level,
0.427 V, and xib had only 109 mV. A longer or wider compensation device costs
noise, and lower follower outputs take the margin from the Krummenacher tail
at ss, 0 C. Fix: xia and xib at W/L 1 (2u/2u). Their larger Vgs lowers the
tail, more when hot than when cold, as weak inversion does: xib 53 mV past its
bar at fs, 70 C, 1.08 V, and the integrator tail still 93 mV or more past its
own at 0 C (`signoff sim records/crossings-headroom.toml headroom` at
slow_cold, fs, sf and fast_cold with temperature and supply at both ends, on
commit b658b81, whose circuit is bea93a6's). Trial runs of the same bench on
commit 4e5eddb's circuit with only the pair changed: 4u/4u, 4u/3u and 3u/2u
gave 29 to 37 mV, too close to the 30 mV bar, and a doubled tail current
gained 3 mV at 8u/2u. The price is matching: 4 um2 instead of 16, about twice the pair's
share of the threshold spread before trim (docs/records/spread.md).

**DAC bench without an operating point at ss, 0 C, 1.32 V.** At code 13 one
40 uV step of the VTHR sweep near the trip needed more than ngspice's default
50 Newton iterations (itl2); the fallback of gmin stepping and source
stepping failed, and ngspice's transient operating point then ran for over
17 minutes. The same sweep alone converged, so the failure depends on the
state the earlier analyses leave. Fix: itl2 = 200 in the dac bench; the whole
bench then ran in 2.5 minutes at that corner (a run of the dac bench there on
bea93a6's circuit; DNL 0.17 LSB and range 1569 e- in docs/records/crossings.md,
commit a61cb88).

**Threshold search without an operating point at ss, 0 C, 1.32 V.** The
crossings record of commit bea93a6 got no figure from hit, tot and twohit at
that crossing: one trial of the threshold search, VTHR = 0.621914 V, found no
operating point (direct Newton, gmin and source stepping all failed; with
some options added the printed solution was NaN), and
ngspice's transient operating point left the channel latched with OUT high,
which the search rightly refused. The same operating point converged at once
1 uV to either side, so it is a numerical knife edge, not a second state of
the circuit. Fix: benches/threshold.spice runs such a trial once more 2 uV
higher (about 0.1 e-); a trial that fails twice still ends the search.

**A record that dropped unmeasured rows.** signoff sim keeps no figure of a
row when any of its runs gives none, and the record script built its table
from the figures alone, so that crossings record said "Rows missed: 0" with
hit, tot and twohit missing at all eleven crossings. Fix: the record reads
signoff sim's "not measured" lines and lists each such row with its reason,
counted as missed (tests/test_reports.py).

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

## Model and the drawn channel

**The model's gain from a small pulse overshot large ones.** The first fit
took the return as an instant Ir tanh(V/a) and read the gain from the 1000 e-
calibration pulse; to explain that pulse's peak it put 25 % of the charge
back during the rise and came out at 29.4 uV/e-. At 10000 e- the model then
peaked at 260 mV against the transistors' 212 mV and fell at 1.69 against
1.14 mV/ns; the two errors cancelled in time over threshold (3.2 % at tt,
commit 6365197's model bench on the extracted blocks). The return current of
the Krummenacher block run rises with a lag of about 14 ns after a step of
OUT (the followers and the pair's tail node at tens of nA). Fix: the model
carries that lag, fitted from the same block run as the charge the return
falls short by over 400 ns. The gain came to 24.6 uV/e-, the 10000 e- peak to
237 mV, and the error to 0.4 to 1.0 % over the four corners (model bench on
the drawn channel, commit 28f8c03). The transistors' peak per electron still
falls from 22 uV/e- at 1000 e- to 20 uV/e- at 10000 e-, which the model does
not carry.

**The noise fit put no parallel noise in.** A least-squares fit of the input
current noise to 1, w^2 and w^2/f, weighted by the inverse of each point,
came out with zero parallel density: the columns differ by twenty decades and
the solver dropped the constant one as numerically null. Fix: columns scaled
to unit norm before the solve, the fit band held above ten times the
compensation's high-pass corner and under 300 MHz, and a non-negative fit by
trying each subset of the terms. The fit then recovers the transistors'
integrated output noise within 1 % through their own transimpedance, and the
model's ENC is 7 to 9 % under the transistors' through its own response
(model bench on the drawn channel, commit 28f8c03).

**Mb carries more than half the tail.** At balance the return pair's Mb
carried 16.1 nA and Ma 9.8 nA of a 25.9 nA tail at tt (a probe of the
return block run on the extracted blocks, commit 6365197), though their gates
differ by 4 mV: Mb's drain sits at VDD and Ma's at F, about 0.5 V lower, and
at L = 1 um the channel-length modulation of that difference outweighs the
offset. The return is therefore Ik - Ib_ref, 9.7 nA, not Ik/2. It is kept:
the time over threshold it gives (208 ns at 10000 e-, model bench at tt on
the drawn channel, commit 28f8c03) sits well inside the
counter's range, and the model bench holds the return to Ik - Ib_ref at
every corner (row dr1_return_current).

**A nodeset on a missing node with an expression is a syntax error.** The
drawn channel's flat extraction names its inner nets xkrum_kf where the
schematic has xkrum.kf, and opcheck.spice starts both. ngspice ignores a
missing node's nodeset with a warning, except when its value is an
expression such as {vdd-0.1}: then the whole line is a syntax error and the
deck does not run. Fix: those starts are plain numbers.

## Channel area

The channel's budget is half a 55 um pixel, 55 um x 27.5 um (1512.5 um2).
Three attempts, each DRC-clean and LVS-matched (`signoff run
signoff/channel.toml`):

1. The five blocks as drawn, placed side by side and wired by the grid
   router of layout/routing.py: 54.97 um x 39.95 um (2196 um2). The bias
   block alone was 32.72 x 13.39 um, its 30 long units drawn sparse.
2. The bias block packed flat (six rows of five units on merged gate
   sheets, 38.78 x 9.22 um), the DAC's static tracks tightened (17.85 x
   19.84 um), the DAC turned under the discriminator and the bias laid over
   the Krummenacher cell's devices at the edge of its capacitor band:
   55.00 um x 34.61 um (1903.5 um2).
3. A five-row bias bank, 7.9 um tall, to take the last rows off the height:
   it needs 44 um of width where 38.8 um is free beside the discriminator,
   so it was not drawn.

The blocks drawn apart now take 1822 um2, 310 um2 over the budget before any
wiring, and their active, poly and resistor shapes with a 0.3 um halo cover
1472 um2, 97 % of it. The Krummenacher cell's devices fill the 22.8 x 25.1 um
under its own capacitors, so its plates cannot move over other blocks
without redrawing the cell, and the amplifier's plates already cover its two
300 kohm resistors. The channel's height is set by the Krummenacher cell
(25.09 um) plus the bias block on one side, and by the DAC plus the
discriminator on the other. The outline stays in signoff/pending as out of
reach, with 55.00 um x 34.61 um as its best figure.

The compact floorplan also brought the wiring between blocks down (python3
-m albpixelfront.wiring after `signoff extract signoff/channel.toml`, total
wiring capacitance of each net, the blocks' own included): IN 5.1 to 6.7 fF
(the rise is its new grounded shield: Metal3 beside it, Metal2 under and
Metal4 over, which also cuts its coupling to the amplifier output from 0.86
to 0.37 fF), csaout 25.5 to 21.9 fF, ta 10.3 to 9.0 fF and tb 9.8 to 7.0 fF.

Layout failures met on the way, each fixed: the bias block's second
substrate rail reached VSS only through the substrate (LVS; joined in
Metal1); pins placed at block-local coordinates (text offsets moved as
vectors; points transformed instead); a VDD wire across the hold node's pad
(LVS short; the router's rasteriser left grid rows open where a polygon's
slabs meet; half-open rasterising); via2 cuts 0.3 um apart (V2.b; cuts
refreshed per path); 0.3 um Metal3 wires on long parallel runs (M3.e; 0.24 um
spacing); notches between two pieces of one net (M2.b; gaps under 0.26 um
closed); the bias tap implant 0.04 um from gates (pSD.j; row raised); two
wells 0.5 um apart (NW.b; the DAC turned so that its tap row faces the
discriminator); TopMetal1 of two blocks 1.39 um apart (TM1.b; 0.8 um gap); a
full-width VSS wire into a pad-sized via clearance (M2.b; wide wires narrow
to pad width into their vias); a one-step Metal3 run under its area rule
(M3.d; drawn pad-wide); the IN shield's Metal4 touching the Ckg tower pad
(LVS short of kg to VSS; sheet shortened) and its vias off the 5 nm grid.

**Benches that named the drawn channel's nets flat broke the schematic.**
To reach the flat extraction's inner nets, opcheck.spice first named them
xch.xkrum_kf; the schematic record of commit de4c5d2 then gave no figure for
13 rows, since on the schematic the net is xch.xkrum.kf. signoff renames a
deck's xdut.x1.n to xdut.x1_n by itself wherever the cell is extracted. Fix:
the benches keep the schematic's names, and the two commands that build
their own decks (trim and model bench) rename them alike when their netlist
holds the channel flat (trim.flat_nodes, tests/test_trim.py).

**The first model fault gave no figure.** Tying the Krummenacher tail line
to VBND at the top level, judged by tot_fast_hot, left the tot bench with
no figure: the return was so strong that a 1000 e- hit never fired and the
threshold search stopped (`signoff sim ... tot` at fast_cold, 70 C, 1.32 V
on a patched copy of commit 22fa986). A row that cannot be measured is an
error, not a caught fault. Fix: the same slip is judged by the power row,
which it misses by a measured 21.4 uW at tt.

## Channel wiring

layout/channel.py writes out each of the channel's thirteen nets as the
block scripts do; the grid router of layout/routing.py is gone (issue 13).
Every path starts and ends on a labelled pin's shape, found from the label,
and the script stops when an end is off its pin's shape or a wire touches
another net or a foreign block shape. A Krummenacher cell with its IN diode
narrowed from 6 to 4 um (scratch copy) was wired and passed DRC and LVS
unchanged.

Wiring capacitance (`signoff extract signoff/channel.toml`, then `python3
-m albpixelfront.wiring`; the router's at commit 6f1dc38, the explicit
wiring at commit ac6331e), total and, in brackets, over the blocks'
own (each block extracted alone): IN 6.69 to 5.50 fF (2.82 to 1.63),
csaout 21.91 to 20.08 fF (6.69 to 4.86), ta 8.99 to 8.59 fF (1.35 to
0.95), tb 7.02 to 6.29 fF (1.83 to 1.10). At tt on the extracted channel
(`signoff sim signoff/albpixelfront.toml hit noise --corner tt -j 2`, same
two commits) ENC went from 138.7 to 137.8 e- and t_fire from 16.50 to
16.19 ns. 2 fF added to IN raised ENC by 0.76 e- and t_fire by 0.09 ns;
2 fF on csaout raised ENC by 0.04 e- and t_fire by 0.15 ns (the same run on
a scratch copy of commit 6f1dc38 whose extracted netlist had one capacitor
added). IN's whole wiring is now 1.6 fF, so the 130 e- stretch is out of
the wiring's reach.

**KLayout took the channel's stop as success.** `raise SystemExit("text")`
in a `klayout -zz -r` script ends it with status 0 and prints nothing
(KLayout 0.30.8), so the old script's check for a missing block GDS would
have let `make layout` go on. Fix: the script prints its message to stderr
and raises SystemExit(1), which KLayout returns as the exit status.

## Return after a hit and TOT against leakage

The probes below ran the tot bench's deck of `signoff sim
signoff/albpixelfront.toml tot` (extracted channel of commit 6f1dc38) with
its threshold search and then a 10000 e- hit at 10 nA and at 0 nA, 1.6 us
long, in ngspice by hand; "edited" means that devices or extracted
capacitors of that netlist were changed to try a remedy before drawing it.
Undershoot is the largest excursion under the run's own baseline after OUT
falls, in electrons.

**F's wiring carried the return into its own capacitance.** F had 5.9 fF of
wiring, 5.5 fF of it to nets other than IN (VDD 1.66 fF under Ckf's plate,
VBNK's riser 2.0 fF beside it), on top of a 6 um diode's junction. With no
leakage the diode ran at the keep-alive's 2.3 to 12.7 nA (0.15 um sink, over
the corners), so F sat 40 to 50 mV lower, rose 25 to 42 mV during a hit
with a time constant near 100 ns, and handed the charge back after the hit
as an undershoot. Unedited: TOT shift 2.7 % at tt and 7.2 % at slow_hot,
undershoot 295 e- (10 nA) and 605 e- (0 nA) at tt, 283 and 862 e- at
slow_hot. F's wiring removed (edited): 0.95 % at tt, undershoot 167 and
243 e-; the diode at two 0.5 um fingers as well: 148 and 208 e-. Fix: F is
drawn short and the keep-alive sink goes to 0.5/10 um (9 to 13 nA at every
corner); the diode went to 1 um first and back to 6 um, with F still
short, for xm2's headroom (below).

**The return loop rang.** With F's lag gone and the integrator frozen
(edited: 50 pF on KF) the output still undershot 184 e- at tt: the pair's
linear return (Cf over its transconductance, about 29 ns) against the
follower, tail and amplifier lags (together 15 to 20 ns). Fix: Mb half of
Ma on a 0.8-unit tail (0.7 first, which left the cell's own return row at
4.8 nA at slow_cold against its 5 nA), so Ma takes about 55 % of a 21 nA
tail at rest; the return stays near 12 nA and the linear return slows to
about 40 ns. Mb at
0.5 um damped more (fast_cold 77 and 92 e-) but slowed the return near the
threshold, so a baseline shift moved TOT more (slow_hot 4 %); 1 um is the
compromise.

**The follower output fb was slow.** Removing fb's 10.6 fF of wiring
(edited, fast_cold) took the undershoot from 124 and 154 to 90 and 104 e-;
the follower dummies had their gates on fb, and moving them to VSS gave 99
and 117 e-; both 83 and 92 e-. Fix: the dummies' gates on VSS, fb drawn
short.

**The hold's edges reached M2's gate.** hold_ac, which swings about 1 V with
HOLD, coupled 0.34 fF into kg and 0.16 fF into KF. On Ckg's 150 fF that is
a 2.3 mV step on M2's gate at each edge, about 0.6 nA for the RC's 45 ns:
less return at the start of a hit and more after it. Without those
capacitors (edited) the undershoot fell from 97 and 106 to 62 and 71 e- at
tt and from 179 and 194 to 126 and 152 e- at fast_cold. Fix: hold_ac, held
and heldb drawn away from kg, KF, F, fa, fb, gb, ia and the integrator's
tail, behind grounded metal.

**The baseline moved with leakage.** The integrating pair's NMOS devices
conduct 1.77 nS each at 2 nA (gm 65 nS), so the integrator's gain is only
about 37 at tt and 22 at slow_hot. KF must move 38 to 44 mV for M2 to take
10 nA more, so the baseline moved 1.1 mV (tt) to 2.0 mV (slow_hot), 50 to
100 e-; with VTHR held, that alone moves TOT by 1 to 2 %. Tried: an NMOS
cascode on the pair, gate on VREF (edited: baseline shift 0.04 to 0.27 mV
at every corner), but at 1.08 V and 70 C KF sits at 0.49 V and the pair's
tail at 0.28 V, so no gate bias leaves both devices 4 UT plus the 30 mV
margin of the headroom row (cascode 24 to 91 mV over the bar at slow_hot,
pair 103 mV at ff, 70 C, 1.08 V, even with the pair at W/L 1/32); the
pair at L = 10 um gave 1.44 against 2.05 mV at slow_hot. Kept: M2 at
0.3/10 um, whose lower Vov needs 30 mV of KF for 10 nA (baseline shift
1.4 mV at slow_hot), at the cost of M2's noise.

**The model read the offset pair as a balanced one.** With Mb half of Ma
the pair rests off its centre, so its return saturates sooner above the
balance than tanh(V/a) and tends to -1/k below it. The model kept tanh and
took the 150 mV step's return, 94 % of the full one for a 95 mV linear
range, as the full return: model_tot came out 5.6 to 13.4 % (slow_hot) on
the drawn channel (`signoff run signoff/albpixelfront.toml` on commit
2323c9b), where the row allows 10 %. Fix: the model's return is
1 - (k + 1)/(k + exp(V (k + 1)/a)), which is tanh(V/a) for k = 1, with k
from the replicas of the tail and of Mb at their operating voltages, and a
and the full return solved from both steps of the block run
(albpixelfront/model.py, return_shape and width_from_steps, with their
tests): 0.5 to 4.4 % at the four corners (`signoff sim
signoff/albpixelfront.toml model` at each corner on the tree of commit
3d6f08f).

**The start-up run stopped at fast_cold.** With the new Krummenacher cell
the 400 us start-up transient stopped at 21.6 us with "timestep too small"
on IREF at fast_cold (same run as above). Fix: TMAX 50 ns instead of 100 ns;
the run then settles in 24.2 us there (`signoff sim ... startup --corner
fast_cold` on commit 2323c9b's tree with the change).

**The diode at 1 um left xm2 without headroom.** A 1 um diode set F one
larger Vsg over IN, and at ss, 0 C, 1.08 V F sat at 0.888 V, leaving xm2
(0.3/10 um, strong inversion) 7.5 mV short of its saturation bar
(`signoff run signoff/headroom.toml` on commit 3d6f08f's tree). Tried on the
schematic: the diode at 2 um (8.9 mV of margin), 2 um with xm2 at 0.4 um
(18.3 mV), 4/2 um with xm2 at 0.4 um (21.6 mV), xm2 at 0.45 and 0.6 um alone
(5.4 and 13.0 mV), the keep-alive sink at 0.15 and 0.3 um (13.5 and 4.4 mV),
all short of 30 mV. Fix: the diode back at 6 um, two 3 um fingers with F in
the middle, drawn short (commit 32c3239): the least margin is 32.5 mV again,
set by xcsa.xm4 as before, and F's wiring is 0.74 fF instead of 0.47 fF.

**The channel's OUT met the Krummenacher cell's new VBNK riser.** The
redrawn cell's VBNK riser ends in its top band, under the channel's OUT band
on Metal3, and the channel script stopped on the touch. A first fix ran OUT
0.4 um lower, which left a Metal3 spacing error and put 1.16 fF between OUT
and VBNK (undershoot 359 and 387 e- at tt against 188 and 209 e- with that
capacitor removed from the netlist). Fix: OUT keeps its band, and VBNK
comes in on Metal2 under it and joins the riser's own via stack; the
cell's supply landing moved 0.4 um west, clear of the cell's new via stack
(V1.b).

## Noise after the margins' repairs

The stretch row (130 e- at tt, extracted) stays missed, after three
attempts, each run at tt on the extracted channel:

1. The channel's wiring written out by hand (commit ac6331e): IN's wiring
   between blocks went from 2.82 to 1.63 fF and csaout's from 6.69 to
   4.86 fF, and ENC from 138.7 to 137.8 e- (`signoff sim ... hit noise
   --corner tt`). 2 fF more on IN (edited) cost only 0.76 e-, so the wiring
   cannot bring 130 e-.
2. The keep-alive sink and M2 as the margins need them (commit 32c3239):
   151.8 e- (`signoff run signoff/albpixelfront.toml` on the tree of commit
   6f63501; 142.5 to 165.6 e- over the corners against the 180 e- limit).
   On the old channel's netlist, edited: 152.8 e- with the 0.5 um sink and
   xm2 at 0.3 um, 143.6 e- with the old 0.15 um sink, 145.0 e- with the old
   xm2, against 138.0 e- unedited.
3. M2 is the largest source (33 % of the output noise power at tt, its
   channel noise in strong inversion; the sink 12 %, the leakage's shot
   noise 12 %). Halving M2's transconductance at the same current (twice
   its Vov) would take out about a sixth of the power, near 139 e-, but
   doubles the KF swing that moves the baseline with leakage (R8 back over
   3 % at slow_hot) and, with F one diode Vsg over IN, leaves M2 no
   saturation margin at ss, 0 C, 1.08 V (its Vds is 0.19 V there).

So the margins of R8 and R10 were bought with about 14 e- at tt; the row
stays a missed stretch row.

**The calibration found a second operating point at ss, 0 C, 1.32 V.** In
`make crossings` on the final circuit (docs/records/crossings.md, commit
3cb2b77) the hit, tot and two-hit benches passed their opening check there
(baseline settled, pair balanced), then the calibration run, whose operating
point is computed again with VTHR 0.1 V over the baseline, started with the
amplifier output at the supply (1.32 V) and OUT high, so no figure followed.
Not mended in this issue: the crossing is listed in signoff/pending. The
record of commit a61cb88, before this issue's Krummenacher changes and the
threshold search by alter, met every row there.
