* vreg dropout: the output at the row's input vdd, 2.7 V, with the full load
* signoff supplies vdd (the row's input), iload and cload as parameters. One transient settles the loop, as in
* the regulation bench: VIN rises from 0 V to vdd in 100 us and holds at no load, then the load rises to full
* in 100 us and holds. VOUT is read at the end of the last hold, which has settled when VOUT spans less than
* 0.05 mV over its last 200 us; where it has not, the bench prints vout_v = 0. The load is resistive, v(vout)
* times iload / 1.8 V scaled by v(ctl).

.param t_rise = 100u
* the no-load loop slows with cload, to a time constant near 1 ms at 2.2 uF
.param t_none = {t_rise + 1m + 3e3 * cload}
.param t_full = {t_none + 100u + 500u}

vin vin 0 dc 0 pwl(0 0 {t_rise} {vdd})
vref vref 0 dc 1.2
xdut vin 0 vref vout vout vreg
* the last corner puts a time point where the settling check starts
vctl ctl 0 dc 0 pwl(0 0 {t_none} 0 {t_none + 100u} 1 {t_full - 200u} 1)
bload vout 0 i = v(vout) * {iload} / 1.8 * v(ctl)
cout vout esr {cload}
resr esr 0 0.01
* at the default trtol of 7 the step that brings VOUT into regulation at power-up can be too long, and the
* run then shows an overshoot that finer steps do not; at a hold's long steps the trapezoidal rule rings
* on the loaded output's fast pole, which the settling check would read as a span
.option trtol=1 method=gear
.csparam iload={iload} t_full={t_full}

.control
set noaskquit
save v(vout) v(vin)
tran 100u $&t_full
let t_before = t_full - 200u
meas tran span_full pp v(vout) from=$&t_before to=$&t_full
meas tran at_full find v(vout) at=$&t_full
meas tran vin_full find v(vin) at=$&t_full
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
