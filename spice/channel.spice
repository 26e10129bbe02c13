* Pixel channel
.include bias.spice
.include csa.spice
.include krum.spice
.include disc.spice
.include tdac.spice

.subckt channel IN OUT VDD VSS IREF VREF VTHR T3 T2 T1 T0
xbias IREF VDD VSS vbp vbpb vbnk vbnd vbpd bias
xcsa IN csaout VDD VSS vbp vbpb csaout bo bo csa
xkrum IN csaout VREF VDD VSS vbnk OUT krum
xdisc csaout VTHR OUT VDD VSS vbnd ta tb disc
xtdac T3 T2 T1 T0 ta tb VDD VSS vbpd tdac
.ends channel
