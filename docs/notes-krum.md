# Krummenacher layout: design notes

Each entry is a failure met while drawing the Krummenacher block, with its
cause and the fix. Figures name the run that made them.

## Schematic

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

## Layout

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

## Found outside this block

- benches/headroom.sp probes `xtdac.xu1` by name, so since the DAC is drawn
  it gives no figure (`signoff sim signoff/albpixelfront.toml headroom
  --corner tt`); with `--schematic` it runs.
- With `--schematic`, saturation_margin misses on xdisc.xm2a: 0.0286 V at
  tt, 70 C, 1.08 V and -0.0049 V at slow_cold, 70 C, 1.08 V, the same with
  the krum schematic before this work.

## Capacitor-coupled hold (redrawn)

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
1.03 V against 1.14 V at tt) by its wiring and gate load. Not fixed here: the
fix is a circuit change in spice/krum.spice (a weaker or wider sink, or a
larger Ch), which this task may not make.
