* vreg load step: the output's drop when the load steps from 0 to iload in 1 us
.param t_rise = 100u
.param t_none = {t_rise + 1m + 3e3 * cload}
.param t_step = {t_none + 20u}
.param t_end = {t_step + 300u}

vin vin 0 dc {vdd} pwl(0 0 {t_rise} {vdd} {t_none - 200u} {vdd})
vref vref 0 dc 1.2
xdut vin 0 vref vout vout vreg
* the step runs on from the settled no-load hold in the same transient
istep vout 0 dc 0 pwl(0 0 {t_step} 0 {t_step + 1u} {iload})
cout vout esr {cload}
resr esr 0 0.01
* at the default trtol of 7 a run at tt overshot by 48 mV at power-up where finer steps do not
.option trtol=1
.csparam t_none={t_none} t_step={t_step} t_end={t_end}

.control
set noaskquit
* settled no-load hold, then the step; with longer steps the trapezoidal rule overshoots the stand-in's
* settled drop after the step by 0.006 to 0.017 mV
tran 100u $&t_end 0 2u
* the last time point can fall a rounding step short of the stop time, where a measure at that time
* fails, so the values at the end are read at the last point
let last = length(time) - 1
let t_before = t_none - 200u
meas tran span_none pp v(vout) from=$&t_before to=$&t_none
meas tran vout_none find v(vout) at=$&t_none
let span_mv = 1e3 * span_none
echo "vout_settled_v = $&vout_none"
echo "span_mv = $&span_mv"

let t_read = t_step - 100n
meas tran vout_before find v(vout) at=$&t_read
meas tran vout_least min v(vout) from=$&t_step to=$&t_end
let vout_end = v(vout)[last]
echo "vout_end = $&vout_end"
let start_shift_mv = 1000 * abs(vout_before - vout_none)
echo "start_shift_mv = $&start_shift_mv"
let droop_mv = 1000 * (vout_before - vout_least)
if span_mv >= 0.05
  echo "loadstep: VOUT spans $&span_mv mV over the last 200 us of the hold, so it has not settled and no droop is read"
  let droop_mv = 1000
end
* a hold that ends in the protected state or away from regulation has no loop to step
if vout_none < 1.746 | vout_none > 1.854
  echo "loadstep: VOUT settles at $&vout_none V, outside 1.746 to 1.854 V, so no droop is read"
  let droop_mv = 1000
end
if start_shift_mv > 2
  echo "loadstep: VOUT before the step lies $&start_shift_mv mV from the settled hold's, so no droop is read"
  let droop_mv = 1000
end
echo "droop_mv = $&droop_mv"
.endc
.end
