# Trim DAC: design notes

Each entry is a failure met while checking and drawing the trim DAC, with its
cause and the fix. Figures name the run that made them. The margin figures
come from an operating-point sweep of the whole channel over all 16 codes (a
design aid outside the project, the same devices and models as
benches/headroom.sp), with the margin defined as in docs/headroom.md: Vds less
4 UT in weak inversion, or less Vdsat + 50 mV in strong inversion.

## Circuit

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

## Layout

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
