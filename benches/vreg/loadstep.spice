* vreg load step: the output's drop when the load steps from 0 to iload in 1 us
.param t_rise = 100u
.param t_none = {t_rise + 1m + 3e3 * cload}

* the last corner puts a time point where the settling check starts
vin vin 0 dc {vdd} pwl(0 0 {t_rise} {vdd} {t_none - 200u} {vdd})
vref vref 0 dc 1.2
xdut vin 0 vref vout vout vreg
* the step, set in the control block
istep vout 0 dc 0 pwl(0 0 1 0)
cout vout esr {cload}
resr esr 0 0.01
.nodeset v(vout)=1.8
* with the default itl1 of 100, op at ff_cold with no load turned to gmin stepping and landed on FB at
* -188 V and VOUT at 5.47 V
.option itl1=5000
* at the default trtol of 7 a run at tt overshot by 48 mV at power-up where finer steps do not
.option trtol=1
.csparam vdd={vdd} iload={iload} t_none={t_none}

.control
set noaskquit
* settled transient at no load
tran 100u $&t_none
let t_before = t_none - 200u
meas tran span_none pp v(vout) from=$&t_before to=$&t_none
meas tran vout_none find v(vout) at=$&t_none
let span_mv = 1e3 * span_none
echo "vout_settled_v = $&vout_none"
echo "span_mv = $&span_mv"
set vout_settled = "$&vout_none"
set span_mv = "$&span_mv"

* the step, from the operating point
alter @vin[pwl] = [ 0 $&vdd 1 $&vdd ]
alter @istep[pwl] = [ 0 0 20u 0 21u $&iload 1 $&iload ]
tran 20n 320u 0 500n
meas tran vout_before find v(vout) at=19.9u
meas tran vout_least min v(vout) from=20u to=320u
meas tran vout_end find v(vout) at=320u
let start_shift_mv = 1000 * abs(vout_before - $vout_settled)
echo "start_shift_mv = $&start_shift_mv"
let droop_mv = 1000 * (vout_before - vout_least)
if $span_mv >= 0.05
  echo "loadstep: VOUT spans $span_mv mV over the last 200 us of the hold, so it has not settled and no droop is read"
  let droop_mv = 1000
end
* the step's transient starts from op, which can step to another solution of the res_xhigh_po body, so VOUT
* before the step must lie within 2 mV of the settled transient's
if start_shift_mv > 2
  echo "loadstep: VOUT before the step lies $&start_shift_mv mV from the settled transient's, so no droop is read"
  let droop_mv = 1000
end
echo "droop_mv = $&droop_mv"
.endc
.end
