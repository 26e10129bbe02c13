* Charge-sensitive amplifier
.subckt csa IN OUT VDD VSS VBP VBPB FB BO CG
* FB is the output plate of the feedback capacitor and CG the cascode gate.
* The channel ties FB to OUT and CG to BO; they are ports only so that the
* stability bench can open each loop between two nets.
* input device
xm1 n1 IN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ short channel puts IN at 0.42 V (tt); 8 uA in moderate inversion
* regulated cascode
xm2 OUT CG n1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ wide, so its gate leaves the booster source headroom at slow_cold
xm3 BO n1 VSS VSS sg13_lv_nmos w=1u l=2u $ booster; long channel puts n1 at 0.29 V (tt), M1 stays saturated
xm4 BO vbpbf VDD VDD sg13_lv_pmos w=4u l=2u ng=2 $ booster source, one booster unit, 0.6 uA; wide for a low Vdsat at slow_cold
* load
xm5 OUT vbpf VDD VDD sg13_lv_pmos w=14u l=2u ng=7 $ 14 load units, 8 uA; long for a low gm against M1's
* feedback capacitor
xcf IN FB cap_cmim w=1.83u l=1.83u $ 5 fF: about 22 uV per electron at the output
* bias low-pass
* The bias chain's noise reaches the load multiplied by the mirror ratio; with
* the low-pass no bias device is among the ten largest noise sources at the
* output at tt (noise bench).
xrp VBP vbpf VSS rhigh w=0.5u l=11.9u b=7 $ 300 kohm: eight 11.9 um stripes, 100 um with the bends
xcp VDD vbpf cap_cmim w=11.12u l=8.805u $ 148 fF (ngspice, cap_typ), 3.6 MHz with xrp; 97.9 um2 shaped to the block, VDD on top
xrb VBPB vbpbf VSS rhigh w=0.5u l=11.9u b=7 $ 300 kohm, as xrp
xcb VDD vbpbf cap_cmim w=11.12u l=8.805u $ 148 fF, 3.6 MHz with xrb, as xcp
.ends csa
