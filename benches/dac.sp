* Trim DAC: threshold trip point at each code
.include ../spice/channel.spice
.include fixture.spice

* channel and its 5 fF digital load
xch in out vdd 0 iref vref vthr t3 t2 t1 t0 channel
xload out 0 cap_cmim w=1.83u l=1.83u
.param vdd=1.2
* itl2: at ss, 0 C, 1.32 V the discriminator flips so steeply that a 40 uV
* step near the trip took more than the default 50 Newton iterations, and the
* fallback (gmin and source stepping, then ngspice's transient operating
* point) ran for over 17 minutes without a result; with 200 iterations a
* point the whole bench ran there in 2.5 minutes (design-notes, Crossings).
.options reltol=1e-4 method=gear itl2=200

.include opcheck.spice
.include calibrate.spice

.control
* trip point of VTHR at each code
* Every sweep runs down from the idle side (OUT low), whose operating point
* is the one that the check above proved; a sweep counts only if OUT is low
* at its start and high at its end, the CSA output stays within 1 mV of its
* baseline at every point and the trip lies inside it. Codes 0 and 15 come first, from a
* 2 mV sweep over the baseline's window and a 40 uV sweep over 5 mV about
* its trip. Every other code takes one 40 uV sweep over 0.5 LSB either side
* of the previous code's trip plus one LSB, or the two sweeps of the ends
* where its trip is not inside.
alterparam qv = 0
reset

setplot const
let trips = vector(16)
let found = vector(16)*0
let v_lo = op1.base_op - 0.08
let v_hi = op1.base_op + 0.08
set v_lo_s = "$&v_lo"
set v_hi_s = "$&v_hi"
let k = 0
while k lt 16
  let code = k - 1
  if k eq 0
    let code = 0
  end
  if k eq 1
    let code = 15
  end
  * code on the pins
  * Without a reset the sources take alter: the DC value for the sweep and
  * the same level in the waveform, which the operating point checks against.
  foreach bit 3 2 1 0
    let weight = floor(exp($bit*ln(2)) + 0.5)
    let level = (floor(code/weight) - 2*floor(code/(2*weight)))*2*op1.half
    let wave = @vt{$bit}[pwl]
    let odd = vector(length(wave)) - 2*floor(vector(length(wave))/2)
    let wave = wave*(1 - odd) + level*odd
    alter vt{$bit} dc = $&level
    alter @vt{$bit}[pwl] = wave
  end

  * one sweep about the predicted trip
  let done = 0
  if k gt 1
    let lsb = (trips[15] - trips[0])/15
    let p_hi = trips[code - 1] + lsb + 0.5*abs(lsb)
    let p_lo = trips[code - 1] + lsb - 0.5*abs(lsb)
    set p_hi_s = "$&p_hi"
    set p_lo_s = "$&p_lo"
    dc vthr_src $p_hi_s $p_lo_s -40u
    let last = length(v(out)) - 1
    let sound = v(out)[0] lt op1.half and v(out)[last] gt op1.half
    let sound = sound and vecmax(abs(v(xch.csaout) - op1.base_op)) lt 0.001
    if sound
      meas dc trip when v(out)=op1.half cross=1
      if trip gt $p_lo_s and trip lt $p_hi_s
        let trips[code] = trip
        let found[code] = 1
        let done = 1
      end
    end
  end

  * coarse window about the baseline, then 5 mV about the coarse trip
  if done eq 0
    dc vthr_src $v_hi_s $v_lo_s -2m
    let last = length(v(out)) - 1
    let sound = v(out)[0] lt op1.half and v(out)[last] gt op1.half
    let sound = sound and vecmax(abs(v(xch.csaout) - op1.base_op)) lt 0.001
    if sound
      meas dc trip_coarse when v(out)=op1.half cross=1
      let f_lo = trip_coarse - 0.0025
      let f_hi = trip_coarse + 0.0025
      set f_lo_s = "$&f_lo"
      set f_hi_s = "$&f_hi"
      dc vthr_src $f_hi_s $f_lo_s -40u
      let last = length(v(out)) - 1
      let sound = v(out)[0] lt op1.half and v(out)[last] gt op1.half
      let sound = sound and vecmax(abs(v(xch.csaout) - op1.base_op)) lt 0.001
      if sound
        meas dc trip when v(out)=op1.half cross=1
        if trip gt $f_lo_s and trip lt $f_hi_s
          let trips[code] = trip
          let found[code] = 1
        end
      end
    end
  end
  let k = k + 1
end
print trips

* linearity
if tran1.op_ok and tran2.cal_ok and mean(found) gt 0.99
  let span = trips[15] - trips[0]
  let lsb = span/15
  let steps = trips[1,15] - trips[0,14]
  let dnl = steps/lsb - 1
  print dnl
  let dnl_max_lsb = vecmax(abs(dnl))
  let monotonic = vecmin(steps/lsb) gt 0
  let lsb_mv = abs(lsb)*1e3
  let range_mv = abs(span)/2*1e3
  let range_e = abs(span)/2/tran2.gain_uv_per_e*1e6
  print lsb_mv range_mv monotonic
  print dnl_max_lsb range_e
end
.endc
.end
