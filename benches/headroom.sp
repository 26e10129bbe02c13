* Operating-point headroom of every device
.include ../spice/channel.spice
.include fixture.spice

* channel and its 5 fF digital load
xch in out vdd 0 iref vref vthr t3 t2 t1 t0 channel
xload out 0 cap_cmim w=1.83u l=1.83u
.param vdd=1.2
.options reltol=1e-4 method=gear

.include opcheck.spice

.control
* threshold about 1000 e- above the baseline
let vthr_h = op1.base_op + 0.022
set vthr_s = "$&vthr_h"
alterparam vthr = $vthr_s
reset
op

* nodes of the headroom table
echo "node in = $&op2.v(in)"
echo "node n1 = $&op2.v(xch.xcsa.n1)"
echo "node cascode_gate = $&op2.v(xch.bo)"
echo "node csaout = $&op2.v(xch.csaout)"
echo "node krum_tail = $&op2.v(xch.xkrum.tail)"
echo "node kf = $&op2.v(xch.xkrum.kf)"
echo "node kg = $&op2.v(xch.xkrum.kg)"
echo "node krum_f = $&op2.v(xch.xkrum.f)"
echo "node integrator_tail = $&op2.v(xch.xkrum.itail)"
echo "node follower_a = $&op2.v(xch.xkrum.fa)"
echo "node follower_b = $&op2.v(xch.xkrum.fb)"
echo "node disc_tail = $&op2.v(xch.xdisc.tail)"
echo "node ta = $&op2.v(xch.ta)"
echo "node tb = $&op2.v(xch.tb)"
echo "node dac_msb = $&op2.v(xch.xtdac.n3)"
echo "node dac_lsb = $&op2.v(xch.xtdac.n0)"

* output window of the CSA
setplot op2
let floor = v(xch.xcsa.n1) + abs(@n.xch.xcsa.xm2.nsg13_lv_nmos[vdss])
let ceiling = v(vdd) - abs(@n.xch.xcsa.xm5.nsg13_lv_pmos[vdss])
echo "node output_floor = $&floor"
echo "node output_ceiling = $&ceiling"

* Vds, Vdsat and Vgs - Vth of each device, in volts
foreach dev xcsa.xm1 xcsa.xm2 xcsa.xm3 xkrum.xfa xkrum.xfb xkrum.xsa xkrum.xsb xkrum.xma xkrum.xmb xkrum.xtail xkrum.xia xkrum.xib xkrum.xit xkrum.xpb xdisc.xm1a xdisc.xm2a xdisc.xmt1 xdisc.xm6 xbias.xn1 xbias.xn2 xbias.xn5
  let vds = abs(@n.xch.{$dev}.nsg13_lv_nmos[vds])
  let vdss = abs(@n.xch.{$dev}.nsg13_lv_nmos[vdss])
  let vgt = @n.xch.{$dev}.nsg13_lv_nmos[vgt]
  echo "vds $dev = $&vds"
  echo "vdss $dev = $&vdss"
  echo "vgt $dev = $&vgt"
end
foreach dev xcsa.xm4 xcsa.xm5 xkrum.xla xkrum.xlb xkrum.xm2 xkrum.xpc xdisc.xm3 xdisc.xm4 xtdac.xu1 xtdac.xu15 xbias.xp3 xbias.xp6
  let vds = abs(@n.xch.{$dev}.nsg13_lv_pmos[vds])
  let vdss = abs(@n.xch.{$dev}.nsg13_lv_pmos[vdss])
  let vgt = @n.xch.{$dev}.nsg13_lv_pmos[vgt]
  echo "vds $dev = $&vds"
  echo "vdss $dev = $&vdss"
  echo "vgt $dev = $&vgt"
end
.endc
.end
