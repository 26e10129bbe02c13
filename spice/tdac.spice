* Trim DAC
.subckt tdac T3 T2 T1 T0 TA TB VDD VSS VBPD
* bias diode
* Four units of the array carry the current of the bias line as a diode, so
* they sit in the same common-centroid array as the sources they set.
xD1 VBPD VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ diode unit
xD2 VBPD VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ diode unit
xD3 VBPD VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ diode unit
xD4 VBPD VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ diode unit
* end dummies
* Drain and source on VDD, gate on the shared poly sheet: the units at the
* ends of the array see the same neighbours as the others.
xDUMMY1 VDD VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ left end
xDUMMY2 VDD VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ right end
* unit sources, 40 nA each
* bit = 1 steers its group to TA
* bit 3, 8 units
xU1 n3 VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ W=0.3 L=10: 2 % sigma(I)/I, small drain charge
xU2 n3 VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ unit
xU3 n3 VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ unit
xU4 n3 VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ unit
xU5 n3 VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ unit
xU6 n3 VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ unit
xU7 n3 VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ unit
xU8 n3 VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ unit
* bit 2, 4 units
xU9 n2 VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ unit
xU10 n2 VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ unit
xU11 n2 VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ unit
xU12 n2 VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ unit
* bit 1, 2 units
xU13 n1 VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ unit
xU14 n1 VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ unit
* bit 0, 1 unit
xU15 n0 VBPD VDD VDD sg13_lv_pmos w=0.3u l=10u $ unit
* switch pairs, gate low = on
xS3A TA b3n n3 VDD sg13_lv_pmos w=0.15u l=0.13u $ least drain charge on TA/TB; triode when on
xS3B TB b3p n3 VDD sg13_lv_pmos w=0.15u l=0.13u $ to TB
xS2A TA b2n n2 VDD sg13_lv_pmos w=0.15u l=0.13u $ to TA
xS2B TB b2p n2 VDD sg13_lv_pmos w=0.15u l=0.13u $ to TB
xS1A TA b1n n1 VDD sg13_lv_pmos w=0.15u l=0.13u $ to TA
xS1B TB b1p n1 VDD sg13_lv_pmos w=0.15u l=0.13u $ to TB
xS0A TA b0n n0 VDD sg13_lv_pmos w=0.15u l=0.13u $ to TA
xS0B TB b0p n0 VDD sg13_lv_pmos w=0.15u l=0.13u $ to TB
* bit inverters, b#n = not T#
xI3P b3n T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static pins: minimum size
xI3N b3n T3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xJ3P b3p b3n VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xJ3N b3p b3n VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xI2P b2n T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xI2N b2n T2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xJ2P b2p b2n VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xJ2N b2p b2n VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xI1P b1n T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xI1N b1n T1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xJ1P b1p b1n VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xJ1N b1p b1n VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xI0P b0n T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xI0N b0n T0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xJ0P b0p b0n VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xJ0N b0p b0n VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
.ends tdac
