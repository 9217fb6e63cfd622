* vreg load step: the output's drop when the load steps from 0 to iload in 1 us
* signoff supplies vdd (the corner's input), iload and cload as parameters, and the models, temperature
* and cells. The output capacitor has an ESR of 10 mOhm. The load is a current source that rises from 0
* to iload in 1 us at 20 us. VSENSE is tied to VOUT.
* The transient starts from the operating point at no load, which .nodeset v(vout)=1.8 seeds. VOUT just
* before the step is checked against a DC sweep that raises VIN from 0 V to vdd in 56 steps, each point
* starting from the last: where the two differ by more than 2 mV, the bench prints a droop of 1000 mV,
* so that the row fails rather than reads a wrong start.
* droop_mv is VOUT just before the step less the least VOUT in the 300 us after it. It holds the static
* load regulation as well as the transient dip.

vstep step 0 dc 1
vin vin vinner dc 0
bvin vinner 0 v = v(step) < 1 ? {vdd} * v(step) : {vdd}
vref vref 0 dc 1.2
xdut vin 0 vref vout vout vreg
istep vout 0 dc 0 pulse(0 {iload} 20u 1u 1u 1 2)
cout vout esr {cload}
resr esr 0 0.01
.nodeset v(vout)=1.8

.control
set noaskquit
dc vstep 0 1 0.0178571428571
let vout_sweep = v(vout)[length(v(vout)) - 1]
set vout_sweep = "$&vout_sweep"

tran 20n 320u 0 100n
meas tran vout_before find v(vout) at=19.9u
meas tran vout_least min v(vout) from=20u to=320u
meas tran vout_end find v(vout) at=320u
let start_shift_mv = 1000 * abs(vout_before - $vout_sweep)
echo "start_shift_mv = $&start_shift_mv"
let droop_mv = 1000 * (vout_before - vout_least)
if start_shift_mv > 2
  echo "loadstep: VOUT before the step lies $&start_shift_mv mV from the sweep's, so no droop is read"
  let droop_mv = 1000
end
echo "droop_mv = $&droop_mv"
.endc
.end
