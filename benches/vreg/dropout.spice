* vreg dropout: the output at the row's input vdd, 2.7 V, with the full load
.param t_rise = 100u
.param t_none = {t_rise + 1m + 3e3 * cload}
.param t_full = {t_none + 100u + 500u}

vin vin 0 dc 0 pwl(0 0 {t_rise} {vdd})
vref vref 0 dc 1.2
xdut vin 0 vref vout vout vreg
* the load rises only after the no-load hold, so that it meets a regulating output; the last corner puts a
* time point where the settling check starts
vctl ctl 0 dc 0 pwl(0 0 {t_none} 0 {t_none + 100u} 1 {t_full - 200u} 1)
bload vout 0 i = v(vout) * {iload} / 1.8 * v(ctl)
cout vout esr {cload}
resr esr 0 0.01
* at the default trtol of 7 a run at tt overshot by 48 mV at power-up where finer steps do not, and the
* trapezoidal rule rings on the loaded output's fast pole at a hold's long steps
.option trtol=1 method=gear
.csparam iload={iload} t_full={t_full}

.control
set noaskquit
save v(vout) v(vin)
tran 100u $&t_full
* the last time point can fall a rounding step short of the stop time, where a measure at that time
* fails, so the values at the end are read at the last point
let last = length(time) - 1
let t_before = t_full - 200u
meas tran span_full pp v(vout) from=$&t_before to=$&t_full
let at_full = v(vout)[last]
let vin_full = v(vin)[last]
let vout_v = at_full
let iload_ma = 1e3 * vout_v * iload / 1.8
let span_mv = 1e3 * span_full
echo "vin_v = $&vin_full"
echo "iload_ma = $&iload_ma"
echo "span_mv = $&span_mv"
if span_mv >= 0.05
  echo "dropout: VOUT spans $&span_mv mV over the last 200 us of the hold, so it has not settled"
  let vout_v = 0
end
echo "vout_v = $&vout_v"
.endc
.end
