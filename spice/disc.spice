* Discriminator
.subckt disc INP INN OUT VDD VSS VBND TA TB
* input pair, two halves a side
* The pair sits in weak inversion (W/L 3.1) so that its Vgs moves little with
* current, which keeps both the tail and the pair saturated for an input common
* mode of 0.55 to 0.70 V at every corner.
xM1A TA INP tail VSS sg13_lv_nmos w=2.2u l=0.7u ng=2 $ 1.54 um2 a half, 3.1 um2 a side: its share of the offset pays for the load's
xM1B TA INP tail VSS sg13_lv_nmos w=2.2u l=0.7u ng=2 $ two fingers share the drain: less charge on TA
xM2A TB INN tail VSS sg13_lv_nmos w=2.2u l=0.7u ng=2 $ matches M1A
xM2B TB INN tail VSS sg13_lv_nmos w=2.2u l=0.7u ng=2 $ matches M1B
xMX1 tail tail tail VSS sg13_lv_nmos w=2.2u l=0.7u ng=2 $ dummy at the row end, all terminals on the tail
xMX2 tail tail tail VSS sg13_lv_nmos w=2.2u l=0.7u ng=2 $ dummy at the other end
* tail bias
* A copy of the VBND diode would carry the tail in moderate inversion, whose
* saturation needs 0.17 to 0.2 V and leaves no room at a 0.45 V input. The
* tail is instead mirrored in weak inversion from an eighth of a VBND unit.
xMS1 feed VBND stack1 VSS sg13_lv_nmos w=1u l=2u $ eight VBND units in series: 75 nA
xMS2 stack1 VBND stack2 VSS sg13_lv_nmos w=1u l=2u $ unit
xMS3 stack2 VBND stack3 VSS sg13_lv_nmos w=1u l=2u $ unit
xMS4 stack3 VBND stack4 VSS sg13_lv_nmos w=1u l=2u $ unit
xMS5 stack4 VBND stack5 VSS sg13_lv_nmos w=1u l=2u $ unit
xMS6 stack5 VBND stack6 VSS sg13_lv_nmos w=1u l=2u $ unit
xMS7 stack6 VBND stack7 VSS sg13_lv_nmos w=1u l=2u $ unit
xMS8 stack7 VBND VSS VSS sg13_lv_nmos w=1u l=2u $ unit
xMB1 feed feed VDD VDD sg13_lv_pmos w=0.5u l=2u $ turns the 75 nA around
xMB2 tailbias feed VDD VDD sg13_lv_pmos w=0.5u l=2u $ 1:1
xMD tailbias tailbias VSS VSS sg13_lv_nmos w=1u l=1u $ one tail finger as a diode
* tail 1.55 uA at tt
xMT1 tail tailbias VSS VSS sg13_lv_nmos w=6u l=1u ng=6 $ 18 fingers in all: weak inversion, saturated from 0.12 V
xMT2 tail tailbias VSS VSS sg13_lv_nmos w=6u l=1u ng=6 $ DIBL adds 20 to 40 % at a 0.3 to 0.45 V tail
xMT3 tail tailbias VSS VSS sg13_lv_nmos w=6u l=1u ng=6 $ 1.25 uA at slow_cold, 1.65 uA at fast_cold
* mirror load, diode on TA
xM3 TA TA VDD VDD sg13_lv_pmos w=0.75u l=0.75u $ 0.56 um2 for matching; Vsg at least 0.3 V at ff, 70 C keeps the DAC units saturated
xM4 TB TA VDD VDD sg13_lv_pmos w=0.75u l=0.75u $ matches M3
* gain stage
xM5 Y TB VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ trips with TB above TA, which keeps the idle TB high for M2's headroom
xM6 Y VBND VSS VSS sg13_lv_nmos w=0.8u l=2u $ 0.65 uA pull-down sets the slew of Y on firing
* clamps on TB, gated by Y
* Both are off at the current balance (no offset, no hysteresis) and keep TB
* within ~0.1 V of its trip level, so neither edge has to slew TB across the rail.
xMFN VDD Y TB VSS sg13_lv_nmos w=0.3u l=0.3u $ idle: sources the TB deficit; L 0.3 lifts idle TB for M2's headroom
xMFP tail Y TB VDD sg13_lv_pmos w=0.15u l=0.13u $ fired: sinks the surplus into the tail, no extra supply current
* level restorer
* Y rests at 0.0-0.6 V when fired (corner dependent), hence no plain inverter here.
xM7 W Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ off while Y idles near VDD
xM8 W Y s8 VSS sg13_lv_nmos w=0.15u l=0.13u $ pulls W down hard as Y rises on release
xM8L s8 VBND VSS VSS sg13_lv_nmos w=1u l=2u $ 0.5 uA limit on the fired-state crossover
* output inverters
xI1P Z W VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ small load on W
xI1N Z W VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xI2P OUT Z VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ drives ~5 fF
xI2N OUT Z VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
.ends disc
