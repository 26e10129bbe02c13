* Channel idle power
.include ../spice/channel.spice
.include fixture.spice

* channel and its 5 fF digital load
xch in out vdd 0 iref vref vthr t3 t2 t1 t0 channel
xload out 0 cap_cmim w=1.83u l=1.83u
.param vdd=1.2
.options reltol=1e-4 method=gear

.include opcheck.spice

.control
* mean supply current of the idle transient
meas tran supply_a avg i(vdd) from=1u to=3u
meas tran vsup avg v(vdd) from=1u to=3u
if op_ok
  let supply_ua = -supply_a*1e6
  let analog_uw = -supply_a*vsup*1e6
  print supply_ua analog_uw
end
.endc
.end
