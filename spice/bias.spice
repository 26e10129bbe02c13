* Local bias mirror
.subckt bias IREF VDD VSS VBP VBPB VBNK VBND VBPD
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
* discriminator tail line
xp6 VBND VBP VDD VDD sg13_lv_pmos w=1u l=2u $ one load unit, 0.6 uA
xn6 VBND VBND VSS VSS sg13_lv_nmos w=1u l=2u $ one tail unit of the discriminator
* DAC line
xn5 VBPD VBNK VSS VSS sg13_lv_nmos w=1u l=5u m=5 $ five tail units into the DAC's diode: range +/-1390 e- at tt
.ends bias
