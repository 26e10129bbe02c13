* Local bias mirror
.subckt bias IREF VDD VSS VBP VBPB VBNK VBPK VBND VBPD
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
xp2 VBPB VBPB VDD VDD sg13_lv_pmos w=2u l=2u $ one booster unit
* Krummenacher tail line
xp3 VBNK VBP VDD VDD sg13_lv_pmos w=1u l=2u $ one load unit, 0.6 uA
xn3 VBNK VBNK VSS VSS sg13_lv_nmos w=0.5u l=5u m=25 $ 25 tail units, 25 nA each
* Krummenacher reference line
xn4 VBPK VBNK VSS VSS sg13_lv_nmos w=0.5u l=5u m=4 $ four tail units; its high Vds adds about 30 %
xp4 VBPK VBPK VDD VDD sg13_lv_pmos w=0.5u l=5u m=10 $ ten reference units, 13 nA each
* discriminator tail line
xp6 VBND VBP VDD VDD sg13_lv_pmos w=1u l=2u $ one load unit, 0.6 uA
xn6 VBND VBND VSS VSS sg13_lv_nmos w=1u l=2u $ one tail unit of the discriminator
* DAC line
xn5 VBPD VBNK VSS VSS sg13_lv_nmos w=0.5u l=5u m=5 $ five tail units into the DAC's diode: range +/-1250 e- at tt
.ends bias
