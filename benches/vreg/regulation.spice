* vreg regulation: output over input 2.7 to 5.5 V at no load and full load, and the input current at no load
* signoff supplies vin_lo, vin_hi, iload and cload as parameters, vdd as the corner's own input, and the
* models, temperature and cells. The output at vdd is printed as well, for the datasheet.
* The loads are resistors, 1.8 V / iload at full load and 1 TOhm at none: a current sink would let a state
* with the pass device off carry the full load (Design review of the first plan, Serious, finding 6).
* Each operating point is reached by sweeping VIN up from 0 V in 50 mV steps, each step starting from
* the last, so no guess is needed. While the divider was drawn in res_xhigh_po, operating points reached
* from .nodeset v(vout)=1.8 v(vsense)=1.8 alone settled on solutions far outside the rails (README, Sizing).

vin vin 0 dc 0
vref vref 0 dc 1.2
xdut vin 0 vref vout vout vreg
rload vout 0 1e12
cout vout esr {cload}
resr esr 0 0.01
.csparam vin_lo={vin_lo} vin_hi={vin_hi} iload={iload} vdd={vdd}

.control
set noaskquit
* the range read, with half a step of slack so that the sweep's point at vin_lo is inside it
let from_v = vin_lo - 0.005
let to_v = vin_hi + 0.005
let full_ohm = 1.8 / iload
* the sweep ends half a step past vin_hi, so that its last point is vin_hi itself
let sweep_end = vin_hi + 0.025

* no load: the output and the input current
alter rload = 1e12
dc vin 0 $&sweep_end 0.05
meas dc vmin_none min v(vout) from=$&from_v to=$&to_v
meas dc vmax_none max v(vout) from=$&from_v to=$&to_v
* the source's current flows into its positive node, so the input current is minus i(vin)
meas dc iin_most min i(vin) from=$&from_v to=$&to_v
set vmin_none = "$&vmin_none"
set vmax_none = "$&vmax_none"
set iin_most = "$&iin_most"
meas dc vout_vdd_none_v find v(vout) at=$&vdd

* full load
alter rload = $&full_ohm
dc vin 0 $&sweep_end 0.05
meas dc vmin_full min v(vout) from=$&from_v to=$&to_v
meas dc vmax_full max v(vout) from=$&from_v to=$&to_v
meas dc vout_vdd_full_v find v(vout) at=$&vdd

let vout_min_v = vmin_full
if $vmin_none < vmin_full
  let vout_min_v = $vmin_none
end
let vout_max_v = vmax_full
if $vmax_none > vmax_full
  let vout_max_v = $vmax_none
end
let iq_ua = -1e6 * $iin_most
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
echo "iq_ua = $&iq_ua"
.endc
.end
