# CSA layout: design notes

Each entry is a failure met while drawing the charge-sensitive amplifier,
with its cause and the fix. Figures name the run that made them.

## Schematic

**Two 10 x 10 um capacitors and Cf do not stack in 25 um.** With 0.6 um of
Metal5 around each plate and 1.64 um between top plates, two 10 um squares
and Cf need 26.2 um of height, and each top plate at its own potential
needs a tower beside the supply plate. Fix: xcp and xcb drawn 11.12 x
8.995 um (100.0 um2, the same area) with VDD as their top plate, one
TopMetal1 sheet over both and one tower; each filtered bias net is the
bottom plate of its capacitor and reaches it by a Via4 in the plate's
margin. The schematic lists VDD first (the top plate) and the drawn sizes.

**Bent resistor length.** The resistors are rhigh cells of eight 11.9 um
stripes (b = 7); the schematic gives l = 11.9u, b = 7, which the model
turns into 99.94 um, as in docs/notes-krum.md.

**xm4 as two fingers.** xm4 sits in one PMOS row with a finger of xm5, at
that row's 2 um finger width. The schematic gives ng = 2 (w = 4u as
before). xm5 is drawn as three 4 um fingers and one 2 um finger (14 um),
which LVS merges; its schematic line is unchanged.

## Layout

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

**Gain lost to the capacitor's edge.** The extraction gives 0.27 fF from
IN to FB beside the MIM device itself, about 5 % of Cf; moving the IN tab
off the bottom plate's margin changed it by under 1 %, so it comes from
Cf's own edges. The charge gain falls from 27.44 to 25.92 uV/e- at tt
(24.89 to 23.62 at slow_cold, 30.47 to 28.62 at fast_cold; `signoff sim
signoff/csa.toml csa_gain --corner tt,slow_cold,fast_cold --schematic`
against `signoff run signoff/csa.toml`). Not fixed: the rest of IN's wiring
is 1.4 fF, against the sensor's 80 fF.
