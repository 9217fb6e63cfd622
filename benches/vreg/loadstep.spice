* vreg load step: the output's drop when the load steps from 0 to iload in 1 us
* signoff supplies vdd (the corner's input), iload and cload as parameters, and the models, temperature
* and cells. The output capacitor has an ESR of 10 mOhm, and VSENSE is tied to VOUT.
* A first transient settles the loop at no load as the regulation bench does: VIN rises from 0 V to vdd in
* 100 us and holds. The step's transient then starts from the operating point at no load, which
* .nodeset v(vout)=1.8 seeds, with VIN at vdd and a current load that rises from 0 to iload in 1 us at
* 20 us. Where the first transient has not settled (VOUT spans 0.05 mV or more over the last 200 us of
* its hold), or VOUT just before the step lies more than 2 mV from its end, the bench prints a droop of
* 1000 mV, so that the row fails rather than reads a wrong start.
* droop_mv is VOUT just before the step less the least VOUT in the 300 us after it. It holds the static
* load regulation as well as the transient dip.

.param t_rise = 100u
* the no-load loop slows with cload, to a time constant near 1 ms at 2.2 uF
.param t_none = {t_rise + 1m + 3e3 * cload}

* the last corner puts a time point where the settling check starts
vin vin 0 dc {vdd} pwl(0 0 {t_rise} {vdd} {t_none - 200u} {vdd})
vref vref 0 dc 1.2
xdut vin 0 vref vout vout vreg
istep vout 0 dc 0 pwl(0 0 1 0)
cout vout esr {cload}
resr esr 0 0.01
.nodeset v(vout)=1.8
* up to 5000 Newton steps before op turns to gmin stepping: with the default of 100, op at ff_cold with no load
* stepped to a solution of the res_xhigh_po body with FB at -188 V and VOUT at 5.47 V
.option itl1=5000
* at the default trtol of 7 the step that brings VOUT into regulation at power-up can be too long, and the
* run then shows an overshoot that finer steps do not
.option trtol=1
.csparam vdd={vdd} iload={iload} t_none={t_none}

.control
set noaskquit
* the settled transient at no load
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
if start_shift_mv > 2
  echo "loadstep: VOUT before the step lies $&start_shift_mv mV from the settled transient's, so no droop is read"
  let droop_mv = 1000
end
echo "droop_mv = $&droop_mv"
.endc
.end
