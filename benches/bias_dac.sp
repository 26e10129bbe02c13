* Bias block: the DAC line's current into the DAC's diode
.param vdd=1.2

* supply and reference current
vdd vdd 0 dc {vdd}
iref vdd iref dc 0.5u

* load VBPD with the DAC's diode, four units, through a current probe
vprobe vdd diode 0
xd diode vbpd vbpd diode sg13_lv_pmos w=0.3u l=10u m=4

xb iref vdd 0 vbp vbpb vbnk vbnd vbpd bias
.options reltol=1e-4 method=gear

.control
op
let dac_na = i(vprobe)*1e9
let vbnk_v = v(vbnk)
print dac_na vbnk_v v(vbp) v(vbpb) v(vbnd) v(vbpd)
.endc
.end
