* Local bias mirror
.subckt bias IREF VDD VSS VBP VBPB VBNK VBND VBPD VRK VRIN
* reference diode
* Each gate line is the diode of its consumer's unit device. The NMOS mirror
* units copy a diode at 0.33 V into drains near 0.7 V, which adds about 20 %
* at this length; the unit counts of the consumers allow for it.
xn0 IREF IREF VSS VSS sg13_lv_nmos w=1u l=2u $ takes IREF 0.5 uA
* CSA load line
xn1 VBP IREF VSS VSS sg13_lv_nmos w=1u l=2u $ 0.6 uA at its Vds
xp1 VBP VBP VDD VDD sg13_lv_pmos w=1u l=2u $ one CSA load unit
* booster line
xn2 VBPB IREF VSS VSS sg13_lv_nmos w=1u l=2u $ 0.6 uA
xp2 VBPB VBPB VDD VDD sg13_lv_pmos w=4u l=2u $ one booster unit
* Krummenacher tail line
xp3 VBNK VBP VDD VDD sg13_lv_pmos w=1u l=2u $ one load unit, 0.6 uA
xn3 VBNK VBNK VSS VSS sg13_lv_nmos w=1u l=5u m=25 $ 25 tail units, 25 nA each; weak inversion, so a tail drawn from it saturates at 4 UT
* Krummenacher reference, a replica of IN
* The amplifier's input device at the same current density sets IN, so this
* diode follows IN over process and temperature; the resistor lifts the
* reference a fixed drop above it, enough for the baseline to clear the
* output floor and small enough for the return pair's tail to stay under IN.
xp7 VRK VBP VDD VDD sg13_lv_pmos w=1u l=2u $ one load unit, 0.57 uA
xr7 VRK VRIN VSS rhigh w=0.5u l=70u $ 210 kohm: 0.15 V at tt, 0.11 V at ff, 70 C and 0.18 V at ss, 0 C
xn7 VRIN VRIN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ input device's density, 1 uA/um; also sinks the return pair's other half
xc7 VRK VSS cap_cmim w=10u l=10u $ 150 fF: filters the resistor's noise at the pair's gate
* discriminator tail line
xp6 VBND VBP VDD VDD sg13_lv_pmos w=1u l=2u $ one load unit, 0.6 uA
xn6 VBND VBND VSS VSS sg13_lv_nmos w=1u l=2u $ one tail unit of the discriminator
* DAC line
xn5 VBPD VBNK VSS VSS sg13_lv_nmos w=1u l=5u m=5 $ five tail units into the DAC's diode: range +/-1250 e- at tt
.ends bias
