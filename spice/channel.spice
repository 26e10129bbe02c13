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

* wire loads between blocks
* Estimates until the channel is drawn whole: the bump wire from the CSA to the
* Krummenacher cell, the CSA output to the discriminator and the DAC array to
* the load nodes. Drawn as MIM caps to VSS only to carry the kit's cap corners.
xwin IN VSS cap_cmim w=2.58u l=2.58u $ 10 fF
xwout csaout VSS cap_cmim w=1.83u l=1.83u $ 5 fF
xwta ta VSS cap_cmim w=1.41u l=1.41u $ 3 fF
xwtb tb VSS cap_cmim w=1.41u l=1.41u $ 3 fF
.ends channel
