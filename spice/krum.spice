* Krummenacher leakage-compensating feedback
.subckt krum IN OUT VREF VDD VSS VBNK VRIN
* gate followers
* Matched followers shift both pairs' gates down by one Vgs, so the return
* pair's tail sits under IN. VREF comes from the bias block's replica of IN,
* so the tail tracks IN over process and temperature.
xfa fa VREF VDD VSS sg13_lv_nmos w=1u l=8u $ 8 um2: 1.4 mV offset sigma, which moves the baseline
xfb fb OUT VDD VSS sg13_lv_nmos w=1u l=8u $ matches xfa; moderate inversion, so its gate charge is bootstrapped
xsa fa VBNK VSS VSS sg13_lv_nmos w=1u l=5u m=5 $ five tail units, 125 nA
xsb fb VBNK VSS VSS sg13_lv_nmos w=1u l=5u m=5 $ matches xsa
* return pair
* Ma returns its share of Ik into IN once a hit turns the pair over. Mb
* dumps into the bias block's replica of IN, so both drains sit at the same
* level and the pair splits Ik evenly; the integrator below never sees the
* returned charge.
xma IN fa tail VSS sg13_lv_nmos w=2u l=1u $ weak inversion at about 12 nA
xmb VRIN fb tail VSS sg13_lv_nmos w=2u l=1u $ matches xma; its offset sets the return current, not the baseline
xtail tail VBNK VSS VSS sg13_lv_nmos w=1u l=5u $ Ik, one tail unit, 25 nA at tt
* integrator
* A second pair on the same followers with its own mirror load drives Ckf.
* It balances at any leakage, so the baseline sits at VREF plus the offset of
* this pair and the followers.
xia ia fa itail VSS sg13_lv_nmos w=8u l=2u $ 16 um2: 1 mV offset sigma; wide, so its tail clears the tail source
xib kf fb itail VSS sg13_lv_nmos w=8u l=2u $ matches xia
* During a hit the pair discharges KF by its whole tail, which lowers the
* baseline after the hit; the tail is as small as start-up at slow_cold allows.
xit itail VBNK VSS VSS sg13_lv_nmos w=0.16u l=5u $ 4 nA, the tail unit scaled: KF slews 8 mV/us
xla ia ia VDD VDD sg13_lv_pmos w=1u l=8u $ mirror load diode; 8 um2, 0.8 mV offset sigma; narrow, so its Vsg clears 4 UT when hot
xlb kf ia VDD VDD sg13_lv_pmos w=1u l=8u $ matches xla
xckf kf VDD cap_cmim w=18u l=18u $ 0.5 pF
* compensation gate filter
xrf kf kg VSS rhigh w=0.5u l=100u $ 300 kohm
xckg kg VDD cap_cmim w=10u l=10u $ 150 fF: 3.5 MHz, keeps the integrator's noise off the compensation gate
* compensation device
xm2 IN kg VDD VDD sg13_lv_pmos w=0.15u l=10u $ W/L 0.015 at 12 to 23 nA: strong inversion, so its noise stays under shot noise
.ends krum
