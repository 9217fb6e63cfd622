* vreg regulation: output over input vin_lo to vin_hi at no load and full load, and the input current at no load
.param t_rise = 100u
.param t_none_lo = {t_rise + 1m + 3e3 * cload}
.param t_none_up = {t_none_lo + 20m}
.param t_none_hi = {t_none_up + 2m}
.param t_full_hi = {t_none_hi + 100u + 500u}
.param t_full_down = {t_full_hi + 5m}
.param t_full_lo = {t_full_down + 500u}

vin vin 0 dc 0 pwl(0 0 {t_rise} {vin_lo} {t_none_lo} {vin_lo} {t_none_up} {vin_hi} {t_full_hi} {vin_hi} {t_full_down} {vin_lo})
vref vref 0 dc 1.2
xdut vin 0 vref vout vout vreg
* the load rises only after the no-load holds, so that it meets a regulating output; the flat corners put
* a time point where each settling check starts
vctl ctl 0 dc 0 pwl(0 0 {t_none_lo - 200u} 0 {t_none_hi - 200u} 0 {t_none_hi} 0 {t_none_hi + 100u} 1 {t_full_hi - 200u} 1 {t_full_lo - 200u} 1)
bload vout 0 i = v(vout) * {iload} / 1.8 * v(ctl)
* ammeter for the capacitor's current
vcap vout top dc 0
cout top esr {cload}
resr esr 0 0.01
* at the default trtol of 7 a run at tt overshot by 48 mV at power-up where finer steps do not, and the
* trapezoidal rule rings on the loaded output's fast pole at a hold's long steps
.option trtol=1 method=gear
.csparam vin_lo={vin_lo} vin_hi={vin_hi} vdd={vdd}
.csparam t_none_lo={t_none_lo} t_none_up={t_none_up} t_none_hi={t_none_hi}
.csparam t_full_hi={t_full_hi} t_full_down={t_full_down} t_full_lo={t_full_lo}

.control
set noaskquit
save v(vout) i(vin) i(vcap)
tran 100u $&t_full_lo
* the last time point can fall a rounding step short of the stop time, where a measure at that time
* fails, so the values at the end are read at the last point
let last = length(time) - 1
* input current less the capacitor's
let iin = -i(vin) - i(vcap)

* settling spans
let t_before = t_none_lo - 200u
meas tran span_none_lo pp v(vout) from=$&t_before to=$&t_none_lo
let t_before = t_none_hi - 200u
meas tran span_none_hi pp v(vout) from=$&t_before to=$&t_none_hi
let t_before = t_full_hi - 200u
meas tran span_full_hi pp v(vout) from=$&t_before to=$&t_full_hi
let t_before = t_full_lo - 200u
meas tran span_full_lo pp v(vout) from=$&t_before to=$&t_full_lo

* readings
meas tran at_none_lo find v(vout) at=$&t_none_lo
meas tran up_least min v(vout) from=$&t_none_lo to=$&t_none_up
meas tran up_most max v(vout) from=$&t_none_lo to=$&t_none_up
meas tran at_none_hi find v(vout) at=$&t_none_hi
meas tran at_full_hi find v(vout) at=$&t_full_hi
meas tran down_least min v(vout) from=$&t_full_hi to=$&t_full_down
meas tran down_most max v(vout) from=$&t_full_hi to=$&t_full_down
let at_full_lo = v(vout)[last]
meas tran iin_up max iin from=$&t_none_lo to=$&t_none_up
meas tran iin_none_hi find iin at=$&t_none_hi
compose read values $&at_none_lo $&up_least $&up_most $&at_none_hi $&at_full_hi $&down_least $&down_most $&at_full_lo
let vout_min_v = vecmin(read)
let vout_max_v = vecmax(read)
let iq_ua = 1e6 * iin_up
if iin_none_hi > iin_up
  let iq_ua = 1e6 * iin_none_hi
end

* VOUT at vdd on each ramp
let share = 0
if vin_hi > vin_lo
  let share = (vdd - vin_lo) / (vin_hi - vin_lo)
end
if share < 0
  let share = 0
end
if share > 1
  let share = 1
end
let t_vdd = t_none_lo + share * (t_none_up - t_none_lo)
meas tran at_vdd_none find v(vout) at=$&t_vdd
let t_vdd = t_full_down - share * (t_full_down - t_full_hi)
meas tran at_vdd_full find v(vout) at=$&t_vdd
echo "vout_vdd_none_v = $&at_vdd_none"
echo "vout_vdd_full_v = $&at_vdd_full"

let span_none_lo_mv = 1e3 * span_none_lo
let span_none_hi_mv = 1e3 * span_none_hi
let span_full_hi_mv = 1e3 * span_full_hi
let span_full_lo_mv = 1e3 * span_full_lo
echo "span_none_lo_mv = $&span_none_lo_mv"
echo "span_none_hi_mv = $&span_none_hi_mv"
echo "span_full_hi_mv = $&span_full_hi_mv"
echo "span_full_lo_mv = $&span_full_lo_mv"
compose spans values $&span_none_lo_mv $&span_none_hi_mv $&span_full_hi_mv $&span_full_lo_mv
let span_mv = vecmax(spans)
if span_mv >= 0.05
  echo "regulation: VOUT spans $&span_mv mV over the last 200 us of a hold, so it has not settled"
  let vout_min_v = 0
  let vout_max_v = 10
  let iq_ua = 1e4
end
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
echo "iq_ua = $&iq_ua"
.endc
.end
