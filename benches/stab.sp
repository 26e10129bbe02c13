* Loop gains of the CSA, its booster and the Krummenacher feedback
.include ../spice/channel.spice
.include fixture.spice
.param vdd=1.2
.param qv=0
.param va_csa=0 ia_csa=0 va_bst=0 ia_bst=0 va_krm=0 ia_krm=0
.options reltol=1e-4

* channel as blocks, each loop opened by a probe
* Each probe is a 0 V source in series with the loop and a 0 A source into
* its forward side, so the operating point is the closed channel's.
xbias iref vdd 0 vbp vbpb vbnk vbnd vbpd bias
xcsa in csaout vdd 0 vbp vbpb fb bo cg csa
xkrum in kin vref vdd 0 vbnk out krum
xdisc csaout vthr out vdd 0 vbnd ta tb disc
xtdac t3 t2 t1 t0 ta tb vdd 0 vbpd tdac

* wiring between the blocks, as the drawn channel's extraction less the
* blocks' own (python3 -m albpixelfront.wiring after make extract on commit
* 4201865): IN 2.8 fF, csaout 6.7, ta 1.35 and tb 1.8, the last two drawn as
* the smallest MIM (2 fF)
xwin in 0 cap_cmim w=1.37u l=1.37u
xwout csaout 0 cap_cmim w=2.11u l=2.11u
xwta ta 0 cap_cmim w=1.15u l=1.15u
xwtb tb 0 cap_cmim w=1.15u l=1.15u
xload out 0 cap_cmim w=1.83u l=1.83u
.nodeset v(in)=0.45 v(csaout)=0.6 v(xkrum.kf)=0.6 v(xkrum.kg)=0.6 v(xkrum.f)=0.75 v(out)=0
vp_csa fb csaout dc 0 ac {va_csa}
ip_csa 0 fb dc 0 ac {ia_csa}
vp_bst cg bo dc 0 ac {va_bst}
ip_bst 0 cg dc 0 ac {ia_bst}
vp_krm kin csaout dc 0 ac {va_krm}
ip_krm 0 kin dc 0 ac {ia_krm}

.control
* the probes alone excite the channel: with the injection source's AC
* magnitude live, each ratio would also hold the channel's response to it
alterparam vinj_ac = 0
reset

* operating point
op
let base_op = v(csaout)
let pair_mv = abs(v(xkrum.fa) - v(xkrum.fb))*1e3
let op_ok = pair_mv lt 20
* print no margin unless the injection source is silent
let probes_only = @vinj[acmag] eq 0
print base_op pair_mv op_ok probes_only

* charge amplifier loop, opened at the feedback capacitor
alterparam va_csa = 1
reset
ac dec 20 100 100g
let tv = -v(csaout)/v(fb)
alterparam va_csa = 0
alterparam ia_csa = 1
reset
ac dec 20 100 100g
let ti = i(vp_csa)/(1 - i(vp_csa))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let t_ph = 180/pi*cph(t)
meas ac csa_f0 when t_db=0 fall=last
meas ac csa_ph find t_ph at=csa_f0
let csa_pm_deg = 180 + csa_ph - 360*floor((csa_ph + 180)/360)
let csa_f0_mhz = csa_f0/1e6
print csa_f0_mhz
if op1.op_ok & op1.probes_only
  print csa_pm_deg
end

* booster loop, opened at the cascode gate
alterparam ia_csa = 0
alterparam va_bst = 1
reset
ac dec 20 100 100g
let tv = -v(bo)/v(cg)
alterparam va_bst = 0
alterparam ia_bst = 1
reset
ac dec 20 100 100g
let ti = i(vp_bst)/(1 - i(vp_bst))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let t_db = db(t)
let t_ph = 180/pi*cph(t)
meas ac boost_f0 when t_db=0 fall=last
meas ac boost_ph find t_ph at=boost_f0
let boost_pm_deg = 180 + boost_ph - 360*floor((boost_ph + 180)/360)
let boost_f0_mhz = boost_f0/1e6
print boost_f0_mhz
if op1.op_ok & op1.probes_only
  print boost_pm_deg
end

* Krummenacher loop, opened at its input from the CSA output
alterparam ia_bst = 0
alterparam va_krm = 1
reset
ac dec 20 100 100g
let tv = -v(csaout)/v(kin)
alterparam va_krm = 0
alterparam ia_krm = 1
reset
ac dec 20 100 100g
let ti = i(vp_krm)/(1 - i(vp_krm))
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let t_db = db(t)
let t_ph = 180/pi*cph(t)
meas ac krum_f0 when t_db=0 fall=last
meas ac krum_ph find t_ph at=krum_f0
let krum_pm_deg = 180 + krum_ph - 360*floor((krum_ph + 180)/360)
let krum_f0_khz = krum_f0/1e3
print krum_f0_khz
if op1.op_ok & op1.probes_only
  print krum_pm_deg
end
.endc
.end
