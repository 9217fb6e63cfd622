* vreg load step: the output's drop when the load steps from 0 to iload in 1 us
* signoff supplies vdd (the corner's input), iload and cload as parameters, and the models, temperature
* and cells. The output capacitor has an ESR of 10 mOhm. The load is a current source that rises from 0
* to iload in 1 us at 20 us; a resistor of 1 TOhm keeps the unloaded output defined.
* The transient starts from the operating point at no load, which .nodeset v(vout)=1.8 seeds and a DC
* sweep of VIN up from 0 V checks, as in the loop-gain bench: a point that differs by more than 2 mV at
* VOUT prints a droop of 1000 mV, so that the row fails rather than reads a wrong start.
* droop_mv is VOUT just before the step less the least VOUT after it, in the 300 us that follow.

vin vin 0 dc {vdd}
vref vref 0 dc 1.2
xdut vin 0 vref vout vout vreg
rload vout 0 1e12
istep vout 0 dc 0 pulse(0 {iload} 20u 1u 1u 1 2)
cout vout esr {cload}
resr esr 0 0.01
.nodeset v(vout)=1.8
.csparam vdd={vdd}

.control
set noaskquit
dc vin 0 $&vdd 0.05
let vout_sweep = v(vout)[length(v(vout)) - 1]
set vout_sweep = "$&vout_sweep"
op
let vout_op = v(vout)
let op_shift_mv = 1000 * abs(vout_op - $vout_sweep)
echo "vout_op_v = $&vout_op"
echo "op_shift_mv = $&op_shift_mv"
set op_shift_mv = "$&op_shift_mv"

tran 20n 320u 0 100n
meas tran vout_before find v(vout) at=19.9u
meas tran vout_least min v(vout) from=20u to=320u
meas tran vout_end find v(vout) at=320u
let droop_mv = 1000 * (vout_before - vout_least)
if $op_shift_mv > 2
  echo "loadstep: the operating point lies $op_shift_mv mV from the sweep's, so no droop is read"
  let droop_mv = 1000
end
echo "droop_mv = $&droop_mv"
.endc
.end
