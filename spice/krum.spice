* Krummenacher leakage-compensating feedback
.subckt krum IN OUT VREF VDD VSS VBNK HOLD
* gate followers
* Matched followers shift both pairs' gates down by one Vgs.
xfa fa VREF VDD VSS sg13_lv_nmos w=3u l=3u $ 9 um2: 1.3 mV offset sigma, which moves the baseline
xfb fb OUT VDD VSS sg13_lv_nmos w=3u l=3u $ matches xfa; moderate inversion, so its gate charge is bootstrapped
* Each follower is drawn as two halves crosswise in two rows, a dummy at
* each end of a row on the source beside it, its gate on VSS: fb drives the
* return pair, and a dummy's gate on fb slowed it enough to ring after a hit.
xfd1 fa VSS fa VSS sg13_lv_nmos w=1.5u l=3u $ dummy, row 1 left
xfd2 fb VSS fb VSS sg13_lv_nmos w=1.5u l=3u $ dummy, row 1 right
xfd3 fb VSS fb VSS sg13_lv_nmos w=1.5u l=3u $ dummy, row 2 left
xfd4 fa VSS fa VSS sg13_lv_nmos w=1.5u l=3u $ dummy, row 2 right
xsa fa VBNK VSS VSS sg13_lv_nmos w=1u l=5u m=5 $ five tail units, 125 nA
xsb fb VBNK VSS VSS sg13_lv_nmos w=1u l=5u m=5 $ matches xsa
* return pair
* Ma and the compensation device meet at F, which a PMOS diode on IN joins
* to IN: F sits one Vsg above IN, so Ma's drain stays well above its tail at
* every corner while its current still reaches IN whole.
* Ma returns its share of Ik into IN once a hit turns the pair over. Mb
* dumps into VDD, so the integrator below never sees the returned charge.
xma f fa tail VSS sg13_lv_nmos w=2u l=1u $ weak inversion at about 12 nA
xmb VDD fb tail VSS sg13_lv_nmos w=1u l=1u $ half of xma: Ma takes about 55 % of Ik at rest, so the linear return (Cf over the pair's gm) slows to about 40 ns against the follower, tail and amplifier lags, which damps the ringing after a hit
xtail tail VBNK VSS VSS sg13_lv_nmos w=0.8u l=5u $ Ik, 0.8 of a tail unit, 21 nA at tt: Ma's share, the return, about 12 nA; 0.7 left 4.8 nA for a 50 mV step at slow_cold
* integrator
* A second pair on the same followers with its own mirror load drives Ckf.
* It balances at any leakage, so the baseline sits at VREF plus the offset of
* this pair and the followers.
xia ia fa itail VSS sg13_lv_nmos w=2u l=2u $ W/L 1: its Vgs keeps xib 53 mV past its bar at fs, 70 C, 1.08 V (8u/2u, at Vgs 0, fell 9 mV short) and xit 93 mV past its own cold; 4 um2, 2.6 mV offset sigma (spread record)
xib kf gb itail VSS sg13_lv_nmos w=2u l=2u $ matches xia; drawn as two 1u fingers, as xia
* Drawn as dummy, A, B, B, A, dummy with shared sources. The dummies sit
* on ia with their gates on the tail, below their sources, so they stay off.
xid1 ia itail ia VSS sg13_lv_nmos w=1u l=2u $ dummy, left end
xid2 ia itail ia VSS sg13_lv_nmos w=1u l=2u $ dummy, right end
xit itail VBNK VSS VSS sg13_lv_nmos w=0.16u l=5u $ 4 nA, the tail unit scaled: KF slews 8 mV/us
* hold during a hit
* Left alone, a hit turns the integrating pair over and discharges KF by its
* whole tail, which holds the baseline low for tens of microseconds after the
* hit. While held, Mb's gate is switched from fb to fa, so the pair stays
* biased and balanced and KF keeps its charge. The hold comes from HOLD (the
* discriminator's output) through a capacitor that a small sink discharges: it
* starts with every hit, ends when HOLD falls, and lapses by itself 1 to
* 6 us into a HOLD that stays high, longer than any hit's time over
* threshold. A DC analysis sees no hold at all.
xsg gb held fa VSS sg13_lv_nmos w=0.15u l=0.13u $ Mb's gate to fa while held
xsf gb heldb fb VSS sg13_lv_nmos w=0.15u l=0.13u $ Mb's gate to fb otherwise
xch hold_ac HOLD cap_cmim w=4u l=4u $ 24 fF: couples HOLD's edges
xti hold_ac VBNK VSS VSS sg13_lv_nmos w=0.15u l=10u $ 2 to 13 nA over the corners, above the tail unit's scale at this width
xip heldb hold_ac VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter
xin heldb hold_ac VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xhp held heldb VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter
xhn held heldb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xla ia ia VDD VDD sg13_lv_pmos w=1u l=8u $ mirror load diode; 8 um2, 0.8 mV offset sigma; narrow, so its Vsg clears 4 UT when hot
xlb kf ia VDD VDD sg13_lv_pmos w=1u l=8u $ matches xla
xckf kf VDD cap_cmim w=20.45u l=15.845u $ 0.5 pF; 324 um2 as 18 x 18 um, shaped to the block
* compensation gate filter
xrf kf kg VSS rhigh w=0.5u l=16.1u b=5 $ 300 kohm: six 16.1 um stripes, 100 um as drawn by the kit's cell
xckg kg VDD cap_cmim w=14.73u l=6.79u $ 150 fF: 3.5 MHz, keeps the integrator's noise off the compensation gate; 100 um2 as 10 x 10 um
* compensation device and the diode into IN
xm2 f kg VDD VDD sg13_lv_pmos w=0.3u l=10u $ W/L 0.03 at 20 to 35 nA, strong inversion: KF moves 30 mV for 10 nA of leakage, and the integrator's gain of about 30 turns that into the baseline's shift; the largest noise source at the CSA output
xpc IN IN f VDD sg13_lv_pmos w=6u l=1u $ diode from F into IN, F at IN plus 0.24 to 0.39 V at 10 nA (headroom bench); two 3 um fingers share F: at 1 um, F sat high enough to leave xm2 7.5 mV short of its saturation bar at ss, 0 C, 1.08 V (headroom bench)
xpb IN VBNK VSS VSS sg13_lv_nmos w=0.5u l=10u $ 9 to 13 nA out of IN over the corners: keeps the diode's 1/gm, and so F's lag, short with no sensor leakage
.ends krum
